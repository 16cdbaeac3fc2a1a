Jitter bench: supply network phasors at the ripple frequency
* ----------------------------------------------------------------------------
* jitter_network.sp  Supply network phasors at the ripple frequency
* ----------------------------------------------------------------------------
* The die voltage and the inductor's current per volt of source, in real and
* imaginary parts. jitter.py reads the network's R, L and C from them, the
* source amplitude that puts 35 mVpp on the die, and the start phase and die
* voltage of the network's steady state. The inductor carries the source's
* current.
.include model_nets.spice
.include jitter_network_stimulus.spice

Vsup vsrc 0 DC {vdd} AC 1
Xsup vsrc vddl 0 supply_net

.control
ac lin 1 $&ripple_freq $&ripple_freq
let die_real = real(v(vddl))
let die_imag = imag(v(vddl))
let current_real = real(-i(vsup))
let current_imag = imag(-i(vsup))
print die_real
print die_imag
print current_real
print current_imag
echo jitter_network_done
.endc
.end

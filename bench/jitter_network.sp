Jitter bench: supply network gain at the ripple frequency
* ----------------------------------------------------------------------------
* jitter_network.sp  Supply network gain at the ripple frequency
* ----------------------------------------------------------------------------
.include model_nets.spice
.include jitter_network_stimulus.spice

Vsup vsrc 0 DC {vdd} AC 1
Xsup vsrc vddl 0 supply_net

.control
ac lin 1 $&ripple_freq $&ripple_freq
let network_gain = mag(v(vddl))
print network_gain
echo jitter_network_done
.endc
.end

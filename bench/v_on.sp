v_on  Gate voltage at which one switch carries half of its cell's tail
* ----------------------------------------------------------------------------
* v_on.sp  Switch-on gate voltage of one weight-8 DAC cell
* ----------------------------------------------------------------------------
.include v_on_netlists.spice
.include v_on_stimulus.spice

* ---------------------------------------------------------------- supplies and bias
* vgate is the own supply of the measured switch's driver, and the sweep
* moves it alone. Vmeter reads the current into the outn pad.
Vdd    vdd    0     {vdd}
Vbench vbench 0     {vdd}
Vgate  vgate  0     {vdd}
Vmeter vdd    padn  0
Iref   vbench iref  100u
Xbias  iref   vbias vdd 0 dac_bias
.nodeset v(iref)=0.3

* ---------------------------------------------------------------- switch drivers
* The measured driver has both inputs on its own supply, so its output
* follows the sweep. The other seven have one input low and hold their
* switches off from the die supply.
Xdrive_sn0 vgate vgate sn0 vgate 0 pulse_and logic=8 stack=8 drive=8
Xdrive_sn1 vdd   0     sn1 vdd   0 pulse_and logic=8 stack=8 drive=8
Xdrive_sn2 vdd   0     sn2 vdd   0 pulse_and logic=8 stack=8 drive=8
Xdrive_sn3 vdd   0     sn3 vdd   0 pulse_and logic=8 stack=8 drive=8
Xdrive_sp0 vdd   0     sp0 vdd   0 pulse_and logic=8 stack=8 drive=8
Xdrive_sp1 vdd   0     sp1 vdd   0 pulse_and logic=8 stack=8 drive=8
Xdrive_sp2 vdd   0     sp2 vdd   0 pulse_and logic=8 stack=8 drive=8
Xdrive_sp3 vdd   0     sp3 vdd   0 pulse_and logic=8 stack=8 drive=8

* ---------------------------------------------------------------- cell and pads
Xdac  sp0 sp1 sp2 sp3 sn0 sn1 sn2 sn3 outp outn vbias 0 dac_cell weight=8
Xpadp outp vdd  0 term_pad
Xpadn outn padn 0 term_pad

* ---------------------------------------------------------------- wire load
Cwire_iref  iref  0 'cwire*cspread'
Cwire_vbias vbias 0 'cwire*cspread'
Cwire_sn0   sn0   0 'cwire*cspread'
Cwire_sn1   sn1   0 'cwire*cspread'
Cwire_sn2   sn2   0 'cwire*cspread'
Cwire_sn3   sn3   0 'cwire*cspread'
Cwire_sp0   sp0   0 'cwire*cspread'
Cwire_sp1   sp1   0 'cwire*cspread'
Cwire_sp2   sp2   0 'cwire*cspread'
Cwire_sp3   sp3   0 'cwire*cspread'
Cwire_outp  outp  0 'cwire*cspread'
Cwire_outn  outn  0 'cwire*cspread'

* ---------------------------------------------------------------- sweep
.dc Vgate 0 {sweep_stop} {sweep_step}

.control
set wr_singlescale
set wr_vecnames
run
let gate = v(sn0)
let current = i(vmeter)
wrdata v_on.dat gate current
echo v_on_done
.endc
.end

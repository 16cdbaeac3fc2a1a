Jitter bench: window edges at the switch gates under die supply ripple
* ----------------------------------------------------------------------------
* jitter.sp  Window edges at the switch gates under die supply ripple
* ----------------------------------------------------------------------------
* jitter.py writes the stimulus, with the ripple amplitude at the source, the
* corrector code and the run length, and runs the deck twice: with ripple and
* without. The source's amplitude is the die's over the supply network's gain
* at the ripple frequency (jitter_network.sp), which its LC resonance raises
* by about 10 %.
.include model_nets.spice
.include window_copy.sp
.include jitter_stimulus.spice

* ---------------------------------------------------------------- supplies
Vbench vbench 0 {vdd}
Vsup   vsrc   0 SIN({vdd} {source_amp} {ripple_freq})
Xsup   vsrc   vddl 0 supply_net

* ---------------------------------------------------------------- clock path and windows
Xcopy phin0 phin1 phin2 phin3 sn0 sn1 sn2 sn3 c0 c1 c2 c3 c4 c5 c6 vddl vbench 0 window_copy

* ---------------------------------------------------------------- run
* Gmin stepping is skipped, as on the other clock decks. The kit inverters at
* the sources abort some runs at a largest step of 2 ps, and jitter.py runs
* those again at 1 ps.
.options noinit noopiter gminsteps=0
.save v(sn0) v(sn1) v(sn2) v(sn3) v(vddl)
+ v(xcopy.ckin0) v(xcopy.ckin1) v(xcopy.ckin2) v(xcopy.ckin3)
.tran 1p {stop} 0 {max_step}

.control
set wr_singlescale
set wr_vecnames
run
wrdata jitter.dat sn0 sn1 sn2 sn3 vddl xcopy.ckin0 xcopy.ckin1 xcopy.ckin2 xcopy.ckin3
echo jitter_done
.endc
.end

model_ripple  window edges against die supply
* ----------------------------------------------------------------------------
* model_ripple.sp  Window edges at the switch gates against die supply
* ----------------------------------------------------------------------------
.include model_nets.spice

.include window_copy.sp

* ---------------------------------------------------------------- supplies
* Two copies run side by side, their die supplies a ripple's peak-to-peak
* apart, from the same bench phases.
Vbench vbench 0 {vdd}
Vlow   vlow   0 {vdd - ripple_amp}
Vhigh  vhigh  0 {vdd + ripple_amp}

.include model_ripple_stimulus.spice

.options noinit noopiter gminsteps=0
.control
set wr_singlescale
set wr_vecnames
tran 1p 640p 0 1p
wrdata model_ripple.dat all
echo model_ripple_done
.endc
.end

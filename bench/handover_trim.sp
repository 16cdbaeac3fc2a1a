handover trim bench
* ----------------------------------------------------------------------------
* handover_trim.sp  Phase high time of the handover bench's clocks
* ----------------------------------------------------------------------------
* The phase path and slice of handover.sp without the channel, whose phase
* high time trims the sources of the handover run.
.include handover_netlists.spice
.include handover_trim_stimulus.spice

* ---------------------------------------------------------------- phases
Xdrv0  0 vdd phin0 raw0 INVx4_ASAP7_75t_R
Xdrv1  0 vdd phin1 raw1 INVx4_ASAP7_75t_R
Xdrv2  0 vdd phin2 raw2 INVx4_ASAP7_75t_R
Xdrv3  0 vdd phin3 raw3 INVx4_ASAP7_75t_R
Xbuf0  raw0 ph0 vdd 0 clk_buf
Xbuf1  raw1 ph1 vdd 0 clk_buf
Xbuf2  raw2 ph2 vdd 0 clk_buf
Xbuf3  raw3 ph3 vdd 0 clk_buf
Xdrvs  0 vdd phin3 rawsel INVx4_ASAP7_75t_R
Xbufs  rawsel cksel vdd 0 clk_buf

Fslices0    ph0 0 Vsense0 5
Fslices1    ph1 0 Vsense1 5
Fslices2    ph2 0 Vsense2 5
Fslices3    ph3 0 Vsense3 5
Fslices_sel cksel 0 Vsense_sel 5

Cwire_ph0   ph0 0 'cwire*cspread'
Cwire_ph1   ph1 0 'cwire*cspread'
Cwire_ph2   ph2 0 'cwire*cspread'
Cwire_ph3   ph3 0 'cwire*cspread'
Cwire_cksel cksel 0 'cwire*cspread'
Cwire_vbias vbias 0 'cwire*cspread'

* ---------------------------------------------------------------- slice
Vsense0    ph0 slice0 0
Vsense1    ph1 slice1 0
Vsense2    ph2 slice2 0
Vsense3    ph3 slice3 0
Vsense_sel cksel slicesel 0
Xslice     slice0 slice1 slice2 slice3 slicesel vdd vdd vdd vdd vbias txp txn vdd 0 slice weight=8
Iref  vdd iref 100u
Xbias iref vbias vdd 0 dac_bias
Xpadp txp vdd 0 term_pad
Xpadn txn vdd 0 term_pad

* ---------------------------------------------------------------- run
.save v(ph0) v(ph1) v(ph2) v(ph3)
.tran 1p 1.1n
.control
set wr_singlescale
set wr_vecnames
run
let phase0 = v(ph0)
let phase1 = v(ph1)
let phase2 = v(ph2)
let phase3 = v(ph3)
wrdata handover_trim.dat phase0 phase1 phase2 phase3
echo handover_trim_done
.endc
.end

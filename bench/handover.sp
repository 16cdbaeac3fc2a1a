handover bench
* ----------------------------------------------------------------------------
* handover.sp  Weight-8 slice at code 31 through pads and channel
* ----------------------------------------------------------------------------
.include handover_netlists.spice
.include handover_stimulus.spice

* ---------------------------------------------------------------- phases
* Each phase passes a kit inverter and a phase buffer, as clk_buf drives the
* slices in the lane. The sources' high time is trimmed so that the phases
* are high for half a cycle at the slice, as the corrector sets them.
Xdrv0  0 vdd phin0 raw0 INVx4_ASAP7_75t_R
Xdrv1  0 vdd phin1 raw1 INVx4_ASAP7_75t_R
Xdrv2  0 vdd phin2 raw2 INVx4_ASAP7_75t_R
Xdrv3  0 vdd phin3 raw3 INVx4_ASAP7_75t_R
Xbuf0  raw0 ph0 vdd 0 clk_buf
Xbuf1  raw1 ph1 vdd 0 clk_buf
Xbuf2  raw2 ph2 vdd 0 clk_buf
Xbuf3  raw3 ph3 vdd 0 clk_buf

* first retime on phase 3 (psel 3)
Xdrvs  0 vdd phin3 rawsel INVx4_ASAP7_75t_R
Xbufs  rawsel cksel vdd 0 clk_buf

* the other five slices, drawing five times the slice's clock current
Fslices0    ph0 0 Vsense0 5
Fslices1    ph1 0 Vsense1 5
Fslices2    ph2 0 Vsense2 5
Fslices3    ph3 0 Vsense3 5
Fslices_sel cksel 0 Vsense_sel 5

* wire load of the lane's own nets
Cwire_ph0   ph0 0 'cwire*cspread'
Cwire_ph1   ph1 0 'cwire*cspread'
Cwire_ph2   ph2 0 'cwire*cspread'
Cwire_ph3   ph3 0 'cwire*cspread'
Cwire_cksel cksel 0 'cwire*cspread'
Cwire_vbias vbias 0 'cwire*cspread'

* ---------------------------------------------------------------- slice
* Every lane carries a 1, so each window steers the tail to txn.
Vsense0    ph0 slice0 0
Vsense1    ph1 slice1 0
Vsense2    ph2 slice2 0
Vsense3    ph3 slice3 0
Vsense_sel cksel slicesel 0
Xslice     slice0 slice1 slice2 slice3 slicesel vdd vdd vdd vdd vbias txp txn vdd 0 slice weight=8

Iref  vdd iref 100u
Xbias iref vbias vdd 0 dac_bias

* ---------------------------------------------------------------- rest of code 31
* The other 23 units of code 31 switch on copies of the weight-8 cell's
* gates, so the pads carry the whole code and its handovers while the
* pulse generators drive only their own cell.
Egp0  restp0 0 xslice.sp0 0 1
Egp1  restp1 0 xslice.sp1 0 1
Egp2  restp2 0 xslice.sp2 0 1
Egp3  restp3 0 xslice.sp3 0 1
Egn0  restn0 0 xslice.sn0 0 1
Egn1  restn1 0 xslice.sn1 0 1
Egn2  restn2 0 xslice.sn2 0 1
Egn3  restn3 0 xslice.sn3 0 1
Xrest restp0 restp1 restp2 restp3 restn0 restn1 restn2 restn3 txp txn vbias 0 dac_cell weight=23

* ---------------------------------------------------------------- pads and channel
Xpadp txp vdd 0 term_pad
Xpadn txn vdd 0 term_pad
Xch   txp txn rxp rxn 0 channel
Cfp   rxp 0 150f
Cfn   rxn 0 150f
Rfar  rxp rxn 100

* ---------------------------------------------------------------- run
.save v(txp) v(txn) v(xslice.sn0) v(xslice.sn1) v(xslice.sn2) v(xslice.sn3)
+ v(xslice.xdac.tail) v(ph0) v(ph1) v(ph2) v(ph3)
+ i(vsense0) i(vsense1) i(vsense2) i(vsense3)
.tran 1p 1.5n
.control
set wr_singlescale
set wr_vecnames
run
let near = v(txp) - v(txn)
let gate0 = v(xslice.sn0)
let gate1 = v(xslice.sn1)
let gate2 = v(xslice.sn2)
let gate3 = v(xslice.sn3)
let tail = v(xslice.xdac.tail)
let phase0 = v(ph0)
let phase1 = v(ph1)
let phase2 = v(ph2)
let phase3 = v(ph3)
let sense0 = i(vsense0)
let sense1 = i(vsense1)
let sense2 = i(vsense2)
let sense3 = i(vsense3)
wrdata handover.dat near gate0 gate1 gate2 gate3 tail phase0 phase1 phase2 phase3 sense0 sense1 sense2 sense3
echo handover_done
.endc
.end

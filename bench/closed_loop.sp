closed_loop  duty loops of tx_logic around the transistor clock path
* ----------------------------------------------------------------------------
* closed_loop.sp  Duty loops of tx_logic around the transistor clock path
* ----------------------------------------------------------------------------
.include closed_loop_netlists.spice
.include closed_loop_stimulus.spice

* ---------------------------------------------------------------- supplies
Vdd    vdd    0 {vdd}
Vbench vbench 0 {vdd}

* ---------------------------------------------------------------- bias
Iref  vbench iref 100u
Xbias iref vbias vdd 0 dac_bias
Cwire_vbias vbias 0 'cwire*cspread'

* ---------------------------------------------------------------- bench phases
Xdrive0 0 vbench phin0 ckin0 INVx4_ASAP7_75t_R
Xdrive1 0 vbench phin1 ckin1 INVx4_ASAP7_75t_R
Xdrive2 0 vbench phin2 ckin2 INVx4_ASAP7_75t_R
Xdrive3 0 vbench phin3 ckin3 INVx4_ASAP7_75t_R

* ---------------------------------------------------------------- clock path
* psel at its reset value 3. The slices are their clock load on each phase
* and on the retime select.
Xclocks ckin0 ckin1 ckin2 ckin3
+ dcc0_0 dcc0_1 dcc0_2 dcc0_3 dcc0_4 dcc0_5 dcc0_6
+ dcc1_0 dcc1_1 dcc1_2 dcc1_3 dcc1_4 dcc1_5 dcc1_6
+ dcc2_0 dcc2_1 dcc2_2 dcc2_3 dcc2_4 dcc2_5 dcc2_6
+ dcc3_0 dcc3_1 dcc3_2 dcc3_3 dcc3_4 dcc3_5 dcc3_6
+ vdd vdd ph0 ph1 ph2 ph3 cksel ck_logic vbias vdd 0 clock_path
Cphase0 ph0      0 {phase_load}
Cphase1 ph1      0 {phase_load}
Cphase2 ph2      0 {phase_load}
Cphase3 ph3      0 {phase_load}
Cselect cksel    0 {select_load}
Clogic  ck_logic 0 2f

* ---------------------------------------------------------------- duty sense
Xsense0 ph0 sense_p0 sense_n0 vdd 0 duty_sense
Xsense1 ph1 sense_p1 sense_n1 vdd 0 duty_sense
Xsense2 ph2 sense_p2 sense_n2 vdd 0 duty_sense
Xsense3 ph3 sense_p3 sense_n3 vdd 0 duty_sense

* ---------------------------------------------------------------- comparators
Xcmp0 sense_p0 sense_n0 cmp_clk chop cmp0 vdd 0 strongarm
Xcmp1 sense_p1 sense_n1 cmp_clk chop cmp1 vdd 0 strongarm
Xcmp2 sense_p2 sense_n2 cmp_clk chop cmp2 vdd 0 strongarm
Xcmp3 sense_p3 sense_n3 cmp_clk chop cmp3 vdd 0 strongarm

* The logic's cmp_clk and chop arrive through kit inverters, so their
* bridges drive the complement.
Xdrive_clock 0 vdd cmp_clk_b cmp_clk INVx2_ASAP7_75t_R
Xdrive_chop  0 vdd chop_b    chop    INVx2_ASAP7_75t_R

* ---------------------------------------------------------------- logic
* Each bus lists its most significant bit first, as the wrapper's
* concatenations do.
acapture [cmp3 cmp2 cmp1 cmp0 ck_logic] [d_cmp3 d_cmp2 d_cmp1 d_cmp0 d_clk] capture
alogic   [d_cmp3 d_cmp2 d_cmp1 d_cmp0 d_clk]
+ [d_fail d_done d_chop d_cmp_clk
+  d_dcc3_6 d_dcc3_5 d_dcc3_4 d_dcc3_3 d_dcc3_2 d_dcc3_1 d_dcc3_0
+  d_dcc2_6 d_dcc2_5 d_dcc2_4 d_dcc2_3 d_dcc2_2 d_dcc2_1 d_dcc2_0
+  d_dcc1_6 d_dcc1_5 d_dcc1_4 d_dcc1_3 d_dcc1_2 d_dcc1_1 d_dcc1_0
+  d_dcc0_6 d_dcc0_5 d_dcc0_4 d_dcc0_3 d_dcc0_2 d_dcc0_1 d_dcc0_0] logic
acodes   [d_dcc3_6 d_dcc3_5 d_dcc3_4 d_dcc3_3 d_dcc3_2 d_dcc3_1 d_dcc3_0
+         d_dcc2_6 d_dcc2_5 d_dcc2_4 d_dcc2_3 d_dcc2_2 d_dcc2_1 d_dcc2_0
+         d_dcc1_6 d_dcc1_5 d_dcc1_4 d_dcc1_3 d_dcc1_2 d_dcc1_1 d_dcc1_0
+         d_dcc0_6 d_dcc0_5 d_dcc0_4 d_dcc0_3 d_dcc0_2 d_dcc0_1 d_dcc0_0]
+        [dcc3_6 dcc3_5 dcc3_4 dcc3_3 dcc3_2 dcc3_1 dcc3_0
+         dcc2_6 dcc2_5 dcc2_4 dcc2_3 dcc2_2 dcc2_1 dcc2_0
+         dcc1_6 dcc1_5 dcc1_4 dcc1_3 dcc1_2 dcc1_1 dcc1_0
+         dcc0_6 dcc0_5 dcc0_4 dcc0_3 dcc0_2 dcc0_1 dcc0_0] drive
astrobe  [d_cmp_clk d_chop] [cmp_clk_b chop_b] drive_inverted
astatus  [d_done d_fail] [done fail] drive

* The logic's outputs change 20 ps after its clock edge, and each bridge
* gives a 20 ps edge.
.model capture        adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model logic          d_cosim(simulation="ivlng" sim_args=["closed_loop_logic.vvp"] delay=20p)
.model drive          dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.model drive_inverted dac_bridge(out_low={vdd} out_high=0 t_rise=20p t_fall=20p)

.options klu noinit noopiter gminsteps=0
.tran 10p 564n 0 2p
.save v(ph0) v(ph1) v(ph2) v(ph3)
+ v(sense_p0) v(sense_n0) v(sense_p1) v(sense_n1)
+ v(sense_p2) v(sense_n2) v(sense_p3) v(sense_n3)

* ---------------------------------------------------------------- analysis
* The sense is written on a 10 ps grid, the phases in full for the last
* cycles only, where the loaded codes hold.
.control
set norefvalue
set wr_singlescale
set wr_vecnames
run
let diff0 = v(sense_p0) - v(sense_n0)
let diff1 = v(sense_p1) - v(sense_n1)
let diff2 = v(sense_p2) - v(sense_n2)
let diff3 = v(sense_p3) - v(sense_n3)
linearize diff0 diff1 diff2 diff3
wrdata closed_loop_sense.dat diff0 diff1 diff2 diff3
setplot tran1
let tail = time ge 550n
let first = length(time) - mean(tail) * length(time)
let last = length(time) - 1
let tail_time = time[$&first,$&last]
let tail0 = v(ph0)[$&first,$&last]
let tail1 = v(ph1)[$&first,$&last]
let tail2 = v(ph2)[$&first,$&last]
let tail3 = v(ph3)[$&first,$&last]
setplot new
let time = tran1.tail_time
let ph0 = tran1.tail0
let ph1 = tran1.tail1
let ph2 = tran1.tail2
let ph3 = tran1.tail3
setscale time
wrdata closed_loop_phases.dat ph0 ph1 ph2 ph3
echo closed_loop_done
.endc
.end

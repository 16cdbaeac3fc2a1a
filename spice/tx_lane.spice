* ----------------------------------------------------------------------------
* tx_lane.spice  PAM4 transmit lane, retimer to pads
* ----------------------------------------------------------------------------
* d[4s+i] is slice s, lane i. Slices 0 to 2 are the binary bits (weights 1, 2
* and 4) and slices 3 to 5 the unary bits (weight 8 each).
*
* Four supply pins, one a domain, tied together at the die: vdda feeds the
* terminations and the DAC bias, so it carries the DAC current, vdds the
* retimers, pulse generators and switch drivers of the slices, vddc the clock
* path with its correctors, and vddm the duty sense and the comparators.

.subckt tx_lane vdda vdds vddc vddm vss ck0 ck90 ck180 ck270
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11
+ d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23
+ psel0 psel1
+ dcc0_0 dcc0_1 dcc0_2 dcc0_3 dcc0_4 dcc0_5 dcc0_6
+ dcc1_0 dcc1_1 dcc1_2 dcc1_3 dcc1_4 dcc1_5 dcc1_6
+ dcc2_0 dcc2_1 dcc2_2 dcc2_3 dcc2_4 dcc2_5 dcc2_6
+ dcc3_0 dcc3_1 dcc3_2 dcc3_3 dcc3_4 dcc3_5 dcc3_6
+ cmp_clk chop cmp0 cmp1 cmp2 cmp3 ck_logic iref txp txn

* ---------------------------------------------------------------- clocks
Xclocks ck0 ck90 ck180 ck270
+ dcc0_0 dcc0_1 dcc0_2 dcc0_3 dcc0_4 dcc0_5 dcc0_6
+ dcc1_0 dcc1_1 dcc1_2 dcc1_3 dcc1_4 dcc1_5 dcc1_6
+ dcc2_0 dcc2_1 dcc2_2 dcc2_3 dcc2_4 dcc2_5 dcc2_6
+ dcc3_0 dcc3_1 dcc3_2 dcc3_3 dcc3_4 dcc3_5 dcc3_6
+ psel0 psel1 ph0 ph1 ph2 ph3 cksel ck_logic vbias vddc vss clock_path

* ---------------------------------------------------------------- bias
Xbias iref vbias vdda vss dac_bias

* ---------------------------------------------------------------- windows
Xwin0 ph0 ph3 win0 vdds vss pulse_and logic=3.5 stack=4.375 drive=14
Xwin1 ph1 ph0 win1 vdds vss pulse_and logic=3.5 stack=4.375 drive=14
Xwin2 ph2 ph1 win2 vdds vss pulse_and logic=3.5 stack=4.375 drive=14
Xwin3 ph3 ph2 win3 vdds vss pulse_and logic=3.5 stack=4.375 drive=14

* ---------------------------------------------------------------- slices
Xslice0 ph0 ph1 ph2 ph3 win0 win1 win2 win3 cksel d0 d1 d2 d3 vbias txp txn vdds vss slice weight=1
Xslice1 ph0 ph1 ph2 ph3 win0 win1 win2 win3 cksel d4 d5 d6 d7 vbias txp txn vdds vss slice weight=2
Xslice2 ph0 ph1 ph2 ph3 win0 win1 win2 win3 cksel d8 d9 d10 d11 vbias txp txn vdds vss slice weight=4
Xslice3 ph0 ph1 ph2 ph3 win0 win1 win2 win3 cksel d12 d13 d14 d15 vbias txp txn vdds vss slice weight=8
Xslice4 ph0 ph1 ph2 ph3 win0 win1 win2 win3 cksel d16 d17 d18 d19 vbias txp txn vdds vss slice weight=8
Xslice5 ph0 ph1 ph2 ph3 win0 win1 win2 win3 cksel d20 d21 d22 d23 vbias txp txn vdds vss slice weight=8

* ---------------------------------------------------------------- duty sense
* Each corrected phase is sensed where the slices see it.
Xsense0 ph0 sense_p0 sense_n0 vddm vss duty_sense
Xsense1 ph1 sense_p1 sense_n1 vddm vss duty_sense
Xsense2 ph2 sense_p2 sense_n2 vddm vss duty_sense
Xsense3 ph3 sense_p3 sense_n3 vddm vss duty_sense

* ---------------------------------------------------------------- comparators
Xcmp0 sense_p0 sense_n0 cmp_clk chop cmp0 vddm vss strongarm
Xcmp1 sense_p1 sense_n1 cmp_clk chop cmp1 vddm vss strongarm
Xcmp2 sense_p2 sense_n2 cmp_clk chop cmp2 vddm vss strongarm
Xcmp3 sense_p3 sense_n3 cmp_clk chop cmp3 vddm vss strongarm

* ---------------------------------------------------------------- pads
Xpadp txp vdda vss term_pad
Xpadn txn vdda vss term_pad
.ends tx_lane

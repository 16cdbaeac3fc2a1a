* ----------------------------------------------------------------------------
* window_copy.sp  Clock path and the lane's windows on one supply
* ----------------------------------------------------------------------------
* The clock path, the four window gates and the switch drivers and DAC cells
* of all six slices, with data 1 on every lane, so that each sn gate carries
* its lane's window. The ports give the first weight-8 slice's sn gates. The
* six slices' retimes are capacitors on the phases.
.subckt window_copy phin0 phin1 phin2 phin3 sn0 sn1 sn2 sn3 c0 c1 c2 c3 c4 c5 c6 vdd vbench vss
* bench phase drivers
Xdrive0 vss vbench phin0 ckin0 INVx4_ASAP7_75t_R
Xdrive1 vss vbench phin1 ckin1 INVx4_ASAP7_75t_R
Xdrive2 vss vbench phin2 ckin2 INVx4_ASAP7_75t_R
Xdrive3 vss vbench phin3 ckin3 INVx4_ASAP7_75t_R

* clock path
Xclocks ckin0 ckin1 ckin2 ckin3
+ c0 c1 c2 c3 c4 c5 c6
+ c0 c1 c2 c3 c4 c5 c6
+ c0 c1 c2 c3 c4 c5 c6
+ c0 c1 c2 c3 c4 c5 c6
+ vdd vdd ph0 ph1 ph2 ph3 cksel cklogic vbias vdd vss clock_path
Cphase0 ph0     vss {phase_load}
Cphase1 ph1     vss {phase_load}
Cphase2 ph2     vss {phase_load}
Cphase3 ph3     vss {phase_load}
Cselect cksel   vss {select_load}
Clogic  cklogic vss 2f

* window gates
Xwin0 ph0 ph3 win0 vdd vss pulse_and logic=3.5 stack=4.375 drive=14
Xwin1 ph1 ph0 win1 vdd vss pulse_and logic=3.5 stack=4.375 drive=14
Xwin2 ph2 ph1 win2 vdd vss pulse_and logic=3.5 stack=4.375 drive=14
Xwin3 ph3 ph2 win3 vdd vss pulse_and logic=3.5 stack=4.375 drive=14

* switch drivers of the six slices, scaled with their cell's weight
Xgatet0_0 win0 vdd sn0_0 vdd vss pulse_and logic=1 stack=1 drive=1
Xgatec0_0 win0 vss sp0_0 vdd vss pulse_and logic=1 stack=1 drive=1
Xgatet0_1 win1 vdd sn0_1 vdd vss pulse_and logic=1 stack=1 drive=1
Xgatec0_1 win1 vss sp0_1 vdd vss pulse_and logic=1 stack=1 drive=1
Xgatet0_2 win2 vdd sn0_2 vdd vss pulse_and logic=1 stack=1 drive=1
Xgatec0_2 win2 vss sp0_2 vdd vss pulse_and logic=1 stack=1 drive=1
Xgatet0_3 win3 vdd sn0_3 vdd vss pulse_and logic=1 stack=1 drive=1
Xgatec0_3 win3 vss sp0_3 vdd vss pulse_and logic=1 stack=1 drive=1
Xgatet1_0 win0 vdd sn1_0 vdd vss pulse_and logic=2 stack=2 drive=2
Xgatec1_0 win0 vss sp1_0 vdd vss pulse_and logic=2 stack=2 drive=2
Xgatet1_1 win1 vdd sn1_1 vdd vss pulse_and logic=2 stack=2 drive=2
Xgatec1_1 win1 vss sp1_1 vdd vss pulse_and logic=2 stack=2 drive=2
Xgatet1_2 win2 vdd sn1_2 vdd vss pulse_and logic=2 stack=2 drive=2
Xgatec1_2 win2 vss sp1_2 vdd vss pulse_and logic=2 stack=2 drive=2
Xgatet1_3 win3 vdd sn1_3 vdd vss pulse_and logic=2 stack=2 drive=2
Xgatec1_3 win3 vss sp1_3 vdd vss pulse_and logic=2 stack=2 drive=2
Xgatet2_0 win0 vdd sn2_0 vdd vss pulse_and logic=4 stack=4 drive=4
Xgatec2_0 win0 vss sp2_0 vdd vss pulse_and logic=4 stack=4 drive=4
Xgatet2_1 win1 vdd sn2_1 vdd vss pulse_and logic=4 stack=4 drive=4
Xgatec2_1 win1 vss sp2_1 vdd vss pulse_and logic=4 stack=4 drive=4
Xgatet2_2 win2 vdd sn2_2 vdd vss pulse_and logic=4 stack=4 drive=4
Xgatec2_2 win2 vss sp2_2 vdd vss pulse_and logic=4 stack=4 drive=4
Xgatet2_3 win3 vdd sn2_3 vdd vss pulse_and logic=4 stack=4 drive=4
Xgatec2_3 win3 vss sp2_3 vdd vss pulse_and logic=4 stack=4 drive=4
Xgatet3_0 win0 vdd sn0 vdd vss pulse_and logic=8 stack=8 drive=8
Xgatec3_0 win0 vss sp3_0 vdd vss pulse_and logic=8 stack=8 drive=8
Xgatet3_1 win1 vdd sn1 vdd vss pulse_and logic=8 stack=8 drive=8
Xgatec3_1 win1 vss sp3_1 vdd vss pulse_and logic=8 stack=8 drive=8
Xgatet3_2 win2 vdd sn2 vdd vss pulse_and logic=8 stack=8 drive=8
Xgatec3_2 win2 vss sp3_2 vdd vss pulse_and logic=8 stack=8 drive=8
Xgatet3_3 win3 vdd sn3 vdd vss pulse_and logic=8 stack=8 drive=8
Xgatec3_3 win3 vss sp3_3 vdd vss pulse_and logic=8 stack=8 drive=8
Xgatet4_0 win0 vdd sn4_0 vdd vss pulse_and logic=8 stack=8 drive=8
Xgatec4_0 win0 vss sp4_0 vdd vss pulse_and logic=8 stack=8 drive=8
Xgatet4_1 win1 vdd sn4_1 vdd vss pulse_and logic=8 stack=8 drive=8
Xgatec4_1 win1 vss sp4_1 vdd vss pulse_and logic=8 stack=8 drive=8
Xgatet4_2 win2 vdd sn4_2 vdd vss pulse_and logic=8 stack=8 drive=8
Xgatec4_2 win2 vss sp4_2 vdd vss pulse_and logic=8 stack=8 drive=8
Xgatet4_3 win3 vdd sn4_3 vdd vss pulse_and logic=8 stack=8 drive=8
Xgatec4_3 win3 vss sp4_3 vdd vss pulse_and logic=8 stack=8 drive=8
Xgatet5_0 win0 vdd sn5_0 vdd vss pulse_and logic=8 stack=8 drive=8
Xgatec5_0 win0 vss sp5_0 vdd vss pulse_and logic=8 stack=8 drive=8
Xgatet5_1 win1 vdd sn5_1 vdd vss pulse_and logic=8 stack=8 drive=8
Xgatec5_1 win1 vss sp5_1 vdd vss pulse_and logic=8 stack=8 drive=8
Xgatet5_2 win2 vdd sn5_2 vdd vss pulse_and logic=8 stack=8 drive=8
Xgatec5_2 win2 vss sp5_2 vdd vss pulse_and logic=8 stack=8 drive=8
Xgatet5_3 win3 vdd sn5_3 vdd vss pulse_and logic=8 stack=8 drive=8
Xgatec5_3 win3 vss sp5_3 vdd vss pulse_and logic=8 stack=8 drive=8

* DAC cells, bias and pads
Iref  vbench iref 100u
Xbias iref vbias vdd vss dac_bias
Xdac0 sp0_0 sp0_1 sp0_2 sp0_3 sn0_0 sn0_1 sn0_2 sn0_3 outp outn vbias vss dac_cell weight=1
Xdac1 sp1_0 sp1_1 sp1_2 sp1_3 sn1_0 sn1_1 sn1_2 sn1_3 outp outn vbias vss dac_cell weight=2
Xdac2 sp2_0 sp2_1 sp2_2 sp2_3 sn2_0 sn2_1 sn2_2 sn2_3 outp outn vbias vss dac_cell weight=4
Xdac3 sp3_0 sp3_1 sp3_2 sp3_3 sn0 sn1 sn2 sn3 outp outn vbias vss dac_cell weight=8
Xdac4 sp4_0 sp4_1 sp4_2 sp4_3 sn4_0 sn4_1 sn4_2 sn4_3 outp outn vbias vss dac_cell weight=8
Xdac5 sp5_0 sp5_1 sp5_2 sp5_3 sn5_0 sn5_1 sn5_2 sn5_3 outp outn vbias vss dac_cell weight=8
Xpadp outp vdd vss term_pad
Xpadn outn vdd vss term_pad
* The channel stands as its 50 ohm a pin to a floating node, as in
* model_step.sp, so that the pads carry the lane's code-31 current.
Rchp  outp tcm 50
Rchn  outn tcm 50

* wire load of the copy's own nets
Cwire_ckin0 ckin0 vss 'cwire*cspread'
Cwire_ckin1 ckin1 vss 'cwire*cspread'
Cwire_ckin2 ckin2 vss 'cwire*cspread'
Cwire_ckin3 ckin3 vss 'cwire*cspread'
Cwire_ph0 ph0 vss 'cwire*cspread'
Cwire_ph1 ph1 vss 'cwire*cspread'
Cwire_ph2 ph2 vss 'cwire*cspread'
Cwire_ph3 ph3 vss 'cwire*cspread'
Cwire_vbias vbias vss 'cwire*cspread'
Cwire_outp outp vss 'cwire*cspread'
Cwire_outn outn vss 'cwire*cspread'
Cwire_tcm tcm vss 'cwire*cspread'
Cwire_win0 win0 vss 'cwire*cspread'
Cwire_win1 win1 vss 'cwire*cspread'
Cwire_win2 win2 vss 'cwire*cspread'
Cwire_win3 win3 vss 'cwire*cspread'
Cwire_sn0_0 sn0_0 vss 'cwire*cspread'
Cwire_sp0_0 sp0_0 vss 'cwire*cspread'
Cwire_sn0_1 sn0_1 vss 'cwire*cspread'
Cwire_sp0_1 sp0_1 vss 'cwire*cspread'
Cwire_sn0_2 sn0_2 vss 'cwire*cspread'
Cwire_sp0_2 sp0_2 vss 'cwire*cspread'
Cwire_sn0_3 sn0_3 vss 'cwire*cspread'
Cwire_sp0_3 sp0_3 vss 'cwire*cspread'
Cwire_sn1_0 sn1_0 vss 'cwire*cspread'
Cwire_sp1_0 sp1_0 vss 'cwire*cspread'
Cwire_sn1_1 sn1_1 vss 'cwire*cspread'
Cwire_sp1_1 sp1_1 vss 'cwire*cspread'
Cwire_sn1_2 sn1_2 vss 'cwire*cspread'
Cwire_sp1_2 sp1_2 vss 'cwire*cspread'
Cwire_sn1_3 sn1_3 vss 'cwire*cspread'
Cwire_sp1_3 sp1_3 vss 'cwire*cspread'
Cwire_sn2_0 sn2_0 vss 'cwire*cspread'
Cwire_sp2_0 sp2_0 vss 'cwire*cspread'
Cwire_sn2_1 sn2_1 vss 'cwire*cspread'
Cwire_sp2_1 sp2_1 vss 'cwire*cspread'
Cwire_sn2_2 sn2_2 vss 'cwire*cspread'
Cwire_sp2_2 sp2_2 vss 'cwire*cspread'
Cwire_sn2_3 sn2_3 vss 'cwire*cspread'
Cwire_sp2_3 sp2_3 vss 'cwire*cspread'
Cwire_sn0 sn0 vss 'cwire*cspread'
Cwire_sp3_0 sp3_0 vss 'cwire*cspread'
Cwire_sn1 sn1 vss 'cwire*cspread'
Cwire_sp3_1 sp3_1 vss 'cwire*cspread'
Cwire_sn2 sn2 vss 'cwire*cspread'
Cwire_sp3_2 sp3_2 vss 'cwire*cspread'
Cwire_sn3 sn3 vss 'cwire*cspread'
Cwire_sp3_3 sp3_3 vss 'cwire*cspread'
Cwire_sn4_0 sn4_0 vss 'cwire*cspread'
Cwire_sp4_0 sp4_0 vss 'cwire*cspread'
Cwire_sn4_1 sn4_1 vss 'cwire*cspread'
Cwire_sp4_1 sp4_1 vss 'cwire*cspread'
Cwire_sn4_2 sn4_2 vss 'cwire*cspread'
Cwire_sp4_2 sp4_2 vss 'cwire*cspread'
Cwire_sn4_3 sn4_3 vss 'cwire*cspread'
Cwire_sp4_3 sp4_3 vss 'cwire*cspread'
Cwire_sn5_0 sn5_0 vss 'cwire*cspread'
Cwire_sp5_0 sp5_0 vss 'cwire*cspread'
Cwire_sn5_1 sn5_1 vss 'cwire*cspread'
Cwire_sp5_1 sp5_1 vss 'cwire*cspread'
Cwire_sn5_2 sn5_2 vss 'cwire*cspread'
Cwire_sp5_2 sp5_2 vss 'cwire*cspread'
Cwire_sn5_3 sn5_3 vss 'cwire*cspread'
Cwire_sp5_3 sp5_3 vss 'cwire*cspread'
.ends window_copy

* ----------------------------------------------------------------------------
* window_copy.sp  Clock path and one slice's windows on one supply
* ----------------------------------------------------------------------------
* The clock path and the pulse generators of one weight-8 slice, with data 1
* on every lane, so that each sn gate carries its lane's window. The other
* five slices and the retimes of this one are capacitors on the phases.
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

* pulse generators
Xwint0  ph0 ph3 wint0 vdd vss pulse_and
Xwinc0  ph0 ph3 winc0 vdd vss pulse_and
Xgatet0 wint0 vdd sn0 vdd vss pulse_and
Xgatec0 winc0 vss sp0 vdd vss pulse_and
Xwint1  ph1 ph0 wint1 vdd vss pulse_and
Xwinc1  ph1 ph0 winc1 vdd vss pulse_and
Xgatet1 wint1 vdd sn1 vdd vss pulse_and
Xgatec1 winc1 vss sp1 vdd vss pulse_and
Xwint2  ph2 ph1 wint2 vdd vss pulse_and
Xwinc2  ph2 ph1 winc2 vdd vss pulse_and
Xgatet2 wint2 vdd sn2 vdd vss pulse_and
Xgatec2 winc2 vss sp2 vdd vss pulse_and
Xwint3  ph3 ph2 wint3 vdd vss pulse_and
Xwinc3  ph3 ph2 winc3 vdd vss pulse_and
Xgatet3 wint3 vdd sn3 vdd vss pulse_and
Xgatec3 winc3 vss sp3 vdd vss pulse_and

* DAC cell, bias and pads
Iref  vbench iref 100u
Xbias iref vbias vdd vss dac_bias
Xdac  sp0 sp1 sp2 sp3 sn0 sn1 sn2 sn3 outp outn vbias vss dac_cell weight=8
Xpadp outp vdd vss term_pad
Xpadn outn vdd vss term_pad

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
Cwire_wint0 wint0 vss 'cwire*cspread'
Cwire_winc0 winc0 vss 'cwire*cspread'
Cwire_sn0 sn0 vss 'cwire*cspread'
Cwire_sp0 sp0 vss 'cwire*cspread'
Cwire_wint1 wint1 vss 'cwire*cspread'
Cwire_winc1 winc1 vss 'cwire*cspread'
Cwire_sn1 sn1 vss 'cwire*cspread'
Cwire_sp1 sp1 vss 'cwire*cspread'
Cwire_wint2 wint2 vss 'cwire*cspread'
Cwire_winc2 winc2 vss 'cwire*cspread'
Cwire_sn2 sn2 vss 'cwire*cspread'
Cwire_sp2 sp2 vss 'cwire*cspread'
Cwire_wint3 wint3 vss 'cwire*cspread'
Cwire_winc3 winc3 vss 'cwire*cspread'
Cwire_sn3 sn3 vss 'cwire*cspread'
Cwire_sp3 sp3 vss 'cwire*cspread'
.ends window_copy

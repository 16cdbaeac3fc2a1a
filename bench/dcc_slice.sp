* ----------------------------------------------------------------------------
* dcc_slice.sp  Pulse generators of one slice, data 1 on every lane
* ----------------------------------------------------------------------------
* The slice's window and gate ANDs as slice.spice holds them. Both data
* inputs of every lane are held at 1, so the sn and sp gates of a lane pulse
* in every cycle and each of the slice's eight windows is read once a cycle.
.subckt dcc_slice ck0 ck1 ck2 ck3 sn0 sn1 sn2 sn3 sp0 sp1 sp2 sp3 vdd vss

* ---------------------------------------------------------------- lane 0
Xwint0  ck0 ck3 wint0 vdd vss pulse_and
Xwinc0  ck0 ck3 winc0 vdd vss pulse_and
Xgatet0 wint0 vdd sn0 vdd vss pulse_and
Xgatec0 winc0 vdd sp0 vdd vss pulse_and

* ---------------------------------------------------------------- lane 1
Xwint1  ck1 ck0 wint1 vdd vss pulse_and
Xwinc1  ck1 ck0 winc1 vdd vss pulse_and
Xgatet1 wint1 vdd sn1 vdd vss pulse_and
Xgatec1 winc1 vdd sp1 vdd vss pulse_and

* ---------------------------------------------------------------- lane 2
Xwint2  ck2 ck1 wint2 vdd vss pulse_and
Xwinc2  ck2 ck1 winc2 vdd vss pulse_and
Xgatet2 wint2 vdd sn2 vdd vss pulse_and
Xgatec2 winc2 vdd sp2 vdd vss pulse_and

* ---------------------------------------------------------------- lane 3
Xwint3  ck3 ck2 wint3 vdd vss pulse_and
Xwinc3  ck3 ck2 winc3 vdd vss pulse_and
Xgatet3 wint3 vdd sn3 vdd vss pulse_and
Xgatec3 winc3 vdd sp3 vdd vss pulse_and

* ---------------------------------------------------------------- wire load
Cwire_wint0 wint0 vss 'cwire*cspread'
Cwire_winc0 winc0 vss 'cwire*cspread'
Cwire_wint1 wint1 vss 'cwire*cspread'
Cwire_winc1 winc1 vss 'cwire*cspread'
Cwire_wint2 wint2 vss 'cwire*cspread'
Cwire_winc2 winc2 vss 'cwire*cspread'
Cwire_wint3 wint3 vss 'cwire*cspread'
Cwire_winc3 winc3 vss 'cwire*cspread'
.ends dcc_slice

* ----------------------------------------------------------------------------
* dcc_slice.sp  Window gates and one slice's switch drivers, data 1
* ----------------------------------------------------------------------------
* The slice's gate ANDs as slice.spice holds them, scaled with the cell's
* weight, on the lane's four windows. Both data inputs of every lane are
* held at 1, so the sn and sp gates of a lane pulse in every cycle and each
* of the slice's eight windows is read once a cycle.
.subckt dcc_slice win0 win1 win2 win3 sn0 sn1 sn2 sn3 sp0 sp1 sp2 sp3 vdd vss weight=1

* ---------------------------------------------------------------- lane 0
Xgatet0 win0 vdd sn0 vdd vss pulse_and logic={weight} stack={weight} drive={weight}
Xgatec0 win0 vdd sp0 vdd vss pulse_and logic={weight} stack={weight} drive={weight}

* ---------------------------------------------------------------- lane 1
Xgatet1 win1 vdd sn1 vdd vss pulse_and logic={weight} stack={weight} drive={weight}
Xgatec1 win1 vdd sp1 vdd vss pulse_and logic={weight} stack={weight} drive={weight}

* ---------------------------------------------------------------- lane 2
Xgatet2 win2 vdd sn2 vdd vss pulse_and logic={weight} stack={weight} drive={weight}
Xgatec2 win2 vdd sp2 vdd vss pulse_and logic={weight} stack={weight} drive={weight}

* ---------------------------------------------------------------- lane 3
Xgatet3 win3 vdd sn3 vdd vss pulse_and logic={weight} stack={weight} drive={weight}
Xgatec3 win3 vdd sp3 vdd vss pulse_and logic={weight} stack={weight} drive={weight}
.ends dcc_slice

* ---------------------------------------------------------------- windows
* The lane's four window gates as tx_lane holds them, one a lane for all six
* slices.
.subckt dcc_windows ph0 ph1 ph2 ph3 win0 win1 win2 win3 vdd vss
Xwin0 ph0 ph3 win0 vdd vss pulse_and logic=3.5 stack=4.375 drive=14
Xwin1 ph1 ph0 win1 vdd vss pulse_and logic=3.5 stack=4.375 drive=14
Xwin2 ph2 ph1 win2 vdd vss pulse_and logic=3.5 stack=4.375 drive=14
Xwin3 ph3 ph2 win3 vdd vss pulse_and logic=3.5 stack=4.375 drive=14

Cwire_win0 win0 vss 'cwire*cspread'
Cwire_win1 win1 vss 'cwire*cspread'
Cwire_win2 win2 vss 'cwire*cspread'
Cwire_win3 win3 vss 'cwire*cspread'
.ends dcc_windows

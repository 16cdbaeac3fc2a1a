* ----------------------------------------------------------------------------
* slice.spice  Retimers, pulse generators and DAC cell of one bit
* ----------------------------------------------------------------------------
* Lane i is sampled on cksel, retimed on phase i+2 and sent in the window of
* phase i AND phase i+3. A data bit of 1 steers the tail to outn, so a
* full-scale code gives V(outp) > V(outn).

.subckt slice ck0 ck1 ck2 ck3 win0 win1 win2 win3 cksel d0 d1 d2 d3 vbias outp outn vdd vss weight=1

* ---------------------------------------------------------------- lane 0
Xfirst0  d0 cksel q0 qb0 vdd vss tspc_dff
Xtrue0   q0 ck2 dt0 dtb0 vdd vss tspc_dff
Xcomp0   qb0 ck2 dc0 dcb0 vdd vss tspc_dff
Xgatet0  win0 dt0 sn0 vdd vss pulse_and logic={weight} stack={weight} drive={weight}
Xgatec0  win0 dc0 sp0 vdd vss pulse_and logic={weight} stack={weight} drive={weight}

* ---------------------------------------------------------------- lane 1
Xfirst1  d1 cksel q1 qb1 vdd vss tspc_dff
Xtrue1   q1 ck3 dt1 dtb1 vdd vss tspc_dff
Xcomp1   qb1 ck3 dc1 dcb1 vdd vss tspc_dff
Xgatet1  win1 dt1 sn1 vdd vss pulse_and logic={weight} stack={weight} drive={weight}
Xgatec1  win1 dc1 sp1 vdd vss pulse_and logic={weight} stack={weight} drive={weight}

* ---------------------------------------------------------------- lane 2
Xfirst2  d2 cksel q2 qb2 vdd vss tspc_dff
Xtrue2   q2 ck0 dt2 dtb2 vdd vss tspc_dff
Xcomp2   qb2 ck0 dc2 dcb2 vdd vss tspc_dff
Xgatet2  win2 dt2 sn2 vdd vss pulse_and logic={weight} stack={weight} drive={weight}
Xgatec2  win2 dc2 sp2 vdd vss pulse_and logic={weight} stack={weight} drive={weight}

* ---------------------------------------------------------------- lane 3
Xfirst3  d3 cksel q3 qb3 vdd vss tspc_dff
Xtrue3   q3 ck1 dt3 dtb3 vdd vss tspc_dff
Xcomp3   qb3 ck1 dc3 dcb3 vdd vss tspc_dff
Xgatet3  win3 dt3 sn3 vdd vss pulse_and logic={weight} stack={weight} drive={weight}
Xgatec3  win3 dc3 sp3 vdd vss pulse_and logic={weight} stack={weight} drive={weight}

* ---------------------------------------------------------------- DAC cell
Xdac sp0 sp1 sp2 sp3 sn0 sn1 sn2 sn3 outp outn vbias vss dac_cell weight={weight}
.ends slice

* ----------------------------------------------------------------------------
* slice.spice  Retimers, pulse generators and DAC cell of one bit
* ----------------------------------------------------------------------------
* Lane i is sampled on cksel, retimed on phase i+2 and sent in the window of
* phase i AND phase i+3. A data bit of 1 steers the tail to outn, so a
* full-scale code gives V(outp) > V(outn).

.subckt slice ck0 ck1 ck2 ck3 cksel d0 d1 d2 d3 vbias outp outn vdd vss weight=1

* ---------------------------------------------------------------- lane 0
Xfirst0  d0 cksel q0 qb0 vdd vss tspc_dff
Xtrue0   q0 ck2 dt0 dtb0 vdd vss tspc_dff
Xcomp0   qb0 ck2 dc0 dcb0 vdd vss tspc_dff
Xwint0   ck0 ck3 wint0 vdd vss pulse_and
Xwinc0   ck0 ck3 winc0 vdd vss pulse_and
Xgatet0  wint0 dt0 sn0 vdd vss pulse_and
Xgatec0  winc0 dc0 sp0 vdd vss pulse_and

* ---------------------------------------------------------------- lane 1
Xfirst1  d1 cksel q1 qb1 vdd vss tspc_dff
Xtrue1   q1 ck3 dt1 dtb1 vdd vss tspc_dff
Xcomp1   qb1 ck3 dc1 dcb1 vdd vss tspc_dff
Xwint1   ck1 ck0 wint1 vdd vss pulse_and
Xwinc1   ck1 ck0 winc1 vdd vss pulse_and
Xgatet1  wint1 dt1 sn1 vdd vss pulse_and
Xgatec1  winc1 dc1 sp1 vdd vss pulse_and

* ---------------------------------------------------------------- lane 2
Xfirst2  d2 cksel q2 qb2 vdd vss tspc_dff
Xtrue2   q2 ck0 dt2 dtb2 vdd vss tspc_dff
Xcomp2   qb2 ck0 dc2 dcb2 vdd vss tspc_dff
Xwint2   ck2 ck1 wint2 vdd vss pulse_and
Xwinc2   ck2 ck1 winc2 vdd vss pulse_and
Xgatet2  wint2 dt2 sn2 vdd vss pulse_and
Xgatec2  winc2 dc2 sp2 vdd vss pulse_and

* ---------------------------------------------------------------- lane 3
Xfirst3  d3 cksel q3 qb3 vdd vss tspc_dff
Xtrue3   q3 ck1 dt3 dtb3 vdd vss tspc_dff
Xcomp3   qb3 ck1 dc3 dcb3 vdd vss tspc_dff
Xwint3   ck3 ck2 wint3 vdd vss pulse_and
Xwinc3   ck3 ck2 winc3 vdd vss pulse_and
Xgatet3  wint3 dt3 sn3 vdd vss pulse_and
Xgatec3  winc3 dc3 sp3 vdd vss pulse_and

* ---------------------------------------------------------------- DAC cell
Xdac sp0 sp1 sp2 sp3 sn0 sn1 sn2 sn3 outp outn vbias vss dac_cell weight={weight}
.ends slice

dcc windows: the 48 switch-gate windows of one mismatch seed
* ----------------------------------------------------------------------------
* dcc_windows.sp  Switch-gate windows of one seed at the loaded codes
* ----------------------------------------------------------------------------
* dcc.py writes the seed's part (clocks, pulses and senses, with
* the seed's threshold offsets) and the stimulus: the ideal input phases, the
* corrector codes, the retimes' clock load and the run length.
.include dcc_nets.spice
.include dcc_windows_part.spice
.include dcc_windows_stimulus.spice

* ---------------------------------------------------------------- supplies
Vdd    vdd    0 {vdd}
Vbench vbench 0 {vdd}

* ---------------------------------------------------------------- clock path
Xclocks ckin0 ckin1 ckin2 ckin3
+ c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c0_6
+ c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6
+ c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6
+ c3_0 c3_1 c3_2 c3_3 c3_4 c3_5 c3_6
+ vdd vdd ph0 ph1 ph2 ph3 cksel cklogic vbias vdd 0 clocks

* The retimes are capacitors: per phase the complementary retimes of six
* slices, on the retime select the first retimes of six slices.
Cflops0 ph0     0 {flop_load}
Cflops1 ph1     0 {flop_load}
Cflops2 ph2     0 {flop_load}
Cflops3 ph3     0 {flop_load}
Cselect cksel   0 {select_load}
Clogic  cklogic 0 2f

* ---------------------------------------------------------------- duty senses
Xsenses ph0 ph1 ph2 ph3 sense_p0 sense_p1 sense_p2 sense_p3
+ sense_n0 sense_n1 sense_n2 sense_n3 vdd 0 senses

* ---------------------------------------------------------------- pulse generators
Xpulses ph0 ph1 ph2 ph3
+ sn0_0 sn0_1 sn0_2 sn0_3 sp0_0 sp0_1 sp0_2 sp0_3
+ sn1_0 sn1_1 sn1_2 sn1_3 sp1_0 sp1_1 sp1_2 sp1_3
+ sn2_0 sn2_1 sn2_2 sn2_3 sp2_0 sp2_1 sp2_2 sp2_3
+ sn3_0 sn3_1 sn3_2 sn3_3 sp3_0 sp3_1 sp3_2 sp3_3
+ sn4_0 sn4_1 sn4_2 sn4_3 sp4_0 sp4_1 sp4_2 sp4_3
+ sn5_0 sn5_1 sn5_2 sn5_3 sp5_0 sp5_1 sp5_2 sp5_3
+ vdd 0 pulses

* ---------------------------------------------------------------- DAC cells, bias and pads
* The switch gates load the pulse generators as in the lane. Both gates of a
* pair pulse together, so each cell splits its tail between them.
Iref  vbench iref 100u
Xbias iref vbias vdd 0 dac_bias
Xdac0 sp0_0 sp0_1 sp0_2 sp0_3 sn0_0 sn0_1 sn0_2 sn0_3 outp outn vbias 0 dac_cell weight={weight0}
Xdac1 sp1_0 sp1_1 sp1_2 sp1_3 sn1_0 sn1_1 sn1_2 sn1_3 outp outn vbias 0 dac_cell weight={weight1}
Xdac2 sp2_0 sp2_1 sp2_2 sp2_3 sn2_0 sn2_1 sn2_2 sn2_3 outp outn vbias 0 dac_cell weight={weight2}
Xdac3 sp3_0 sp3_1 sp3_2 sp3_3 sn3_0 sn3_1 sn3_2 sn3_3 outp outn vbias 0 dac_cell weight={weight3}
Xdac4 sp4_0 sp4_1 sp4_2 sp4_3 sn4_0 sn4_1 sn4_2 sn4_3 outp outn vbias 0 dac_cell weight={weight4}
Xdac5 sp5_0 sp5_1 sp5_2 sp5_3 sn5_0 sn5_1 sn5_2 sn5_3 outp outn vbias 0 dac_cell weight={weight5}
Xpadp outp vdd 0 term_pad
Xpadn outn vdd 0 term_pad

* ---------------------------------------------------------------- wire load
Cwire_ckin0 ckin0 0 'cwire*cspread'
Cwire_ckin1 ckin1 0 'cwire*cspread'
Cwire_ckin2 ckin2 0 'cwire*cspread'
Cwire_ckin3 ckin3 0 'cwire*cspread'
Cwire_ph0 ph0 0 'cwire*cspread'
Cwire_ph1 ph1 0 'cwire*cspread'
Cwire_ph2 ph2 0 'cwire*cspread'
Cwire_ph3 ph3 0 'cwire*cspread'
Cwire_sense_p0 sense_p0 0 'cwire*cspread'
Cwire_sense_n0 sense_n0 0 'cwire*cspread'
Cwire_sense_p1 sense_p1 0 'cwire*cspread'
Cwire_sense_n1 sense_n1 0 'cwire*cspread'
Cwire_sense_p2 sense_p2 0 'cwire*cspread'
Cwire_sense_n2 sense_n2 0 'cwire*cspread'
Cwire_sense_p3 sense_p3 0 'cwire*cspread'
Cwire_sense_n3 sense_n3 0 'cwire*cspread'
Cwire_cksel cksel 0 'cwire*cspread'
Cwire_vbias vbias 0 'cwire*cspread'
Cwire_sn0_0 sn0_0 0 'cwire*cspread'
Cwire_sp0_0 sp0_0 0 'cwire*cspread'
Cwire_sn0_1 sn0_1 0 'cwire*cspread'
Cwire_sp0_1 sp0_1 0 'cwire*cspread'
Cwire_sn0_2 sn0_2 0 'cwire*cspread'
Cwire_sp0_2 sp0_2 0 'cwire*cspread'
Cwire_sn0_3 sn0_3 0 'cwire*cspread'
Cwire_sp0_3 sp0_3 0 'cwire*cspread'
Cwire_sn1_0 sn1_0 0 'cwire*cspread'
Cwire_sp1_0 sp1_0 0 'cwire*cspread'
Cwire_sn1_1 sn1_1 0 'cwire*cspread'
Cwire_sp1_1 sp1_1 0 'cwire*cspread'
Cwire_sn1_2 sn1_2 0 'cwire*cspread'
Cwire_sp1_2 sp1_2 0 'cwire*cspread'
Cwire_sn1_3 sn1_3 0 'cwire*cspread'
Cwire_sp1_3 sp1_3 0 'cwire*cspread'
Cwire_sn2_0 sn2_0 0 'cwire*cspread'
Cwire_sp2_0 sp2_0 0 'cwire*cspread'
Cwire_sn2_1 sn2_1 0 'cwire*cspread'
Cwire_sp2_1 sp2_1 0 'cwire*cspread'
Cwire_sn2_2 sn2_2 0 'cwire*cspread'
Cwire_sp2_2 sp2_2 0 'cwire*cspread'
Cwire_sn2_3 sn2_3 0 'cwire*cspread'
Cwire_sp2_3 sp2_3 0 'cwire*cspread'
Cwire_sn3_0 sn3_0 0 'cwire*cspread'
Cwire_sp3_0 sp3_0 0 'cwire*cspread'
Cwire_sn3_1 sn3_1 0 'cwire*cspread'
Cwire_sp3_1 sp3_1 0 'cwire*cspread'
Cwire_sn3_2 sn3_2 0 'cwire*cspread'
Cwire_sp3_2 sp3_2 0 'cwire*cspread'
Cwire_sn3_3 sn3_3 0 'cwire*cspread'
Cwire_sp3_3 sp3_3 0 'cwire*cspread'
Cwire_sn4_0 sn4_0 0 'cwire*cspread'
Cwire_sp4_0 sp4_0 0 'cwire*cspread'
Cwire_sn4_1 sn4_1 0 'cwire*cspread'
Cwire_sp4_1 sp4_1 0 'cwire*cspread'
Cwire_sn4_2 sn4_2 0 'cwire*cspread'
Cwire_sp4_2 sp4_2 0 'cwire*cspread'
Cwire_sn4_3 sn4_3 0 'cwire*cspread'
Cwire_sp4_3 sp4_3 0 'cwire*cspread'
Cwire_sn5_0 sn5_0 0 'cwire*cspread'
Cwire_sp5_0 sp5_0 0 'cwire*cspread'
Cwire_sn5_1 sn5_1 0 'cwire*cspread'
Cwire_sp5_1 sp5_1 0 'cwire*cspread'
Cwire_sn5_2 sn5_2 0 'cwire*cspread'
Cwire_sp5_2 sp5_2 0 'cwire*cspread'
Cwire_sn5_3 sn5_3 0 'cwire*cspread'
Cwire_sp5_3 sp5_3 0 'cwire*cspread'

* ---------------------------------------------------------------- run
* The sources are ideal, so the largest step is 2 ps (3 ps moves a window
* by 0.6 ps against a 1 ps run, 2 ps by 0.2 ps). Gmin stepping is skipped,
* as on the other clock decks.
.options noinit noopiter gminsteps=0
.save v(ph0) v(ph1) v(ph2) v(ph3) v(sn0_0) v(sp0_0) v(sn0_1) v(sp0_1)
+ v(sn0_2) v(sp0_2) v(sn0_3) v(sp0_3) v(sn1_0) v(sp1_0) v(sn1_1) v(sp1_1)
+ v(sn1_2) v(sp1_2) v(sn1_3) v(sp1_3) v(sn2_0) v(sp2_0) v(sn2_1) v(sp2_1)
+ v(sn2_2) v(sp2_2) v(sn2_3) v(sp2_3) v(sn3_0) v(sp3_0) v(sn3_1) v(sp3_1)
+ v(sn3_2) v(sp3_2) v(sn3_3) v(sp3_3) v(sn4_0) v(sp4_0) v(sn4_1) v(sp4_1)
+ v(sn4_2) v(sp4_2) v(sn4_3) v(sp4_3) v(sn5_0) v(sp5_0) v(sn5_1) v(sp5_1)
+ v(sn5_2) v(sp5_2) v(sn5_3) v(sp5_3)
.tran 1p {stop} 0 {max_step}

.control
set wr_singlescale
set wr_vecnames
run
wrdata dcc_windows.dat ph0 ph1 ph2 ph3 sn0_0 sp0_0 sn0_1 sp0_1
+ sn0_2 sp0_2 sn0_3 sp0_3 sn1_0 sp1_0 sn1_1 sp1_1
+ sn1_2 sp1_2 sn1_3 sp1_3 sn2_0 sp2_0 sn2_1 sp2_1
+ sn2_2 sp2_2 sn2_3 sp2_3 sn3_0 sp3_0 sn3_1 sp3_1
+ sn3_2 sp3_2 sn3_3 sp3_3 sn4_0 sp4_0 sn4_1 sp4_1
+ sn4_2 sp4_2 sn4_3 sp4_3 sn5_0 sp5_0 sn5_1 sp5_1
+ sn5_2 sp5_2 sn5_3 sp5_3
echo dcc_windows_done
.endc
.end

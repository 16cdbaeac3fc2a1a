Jitter bench: switch-gate edges of the whole lane under die supply ripple
* ----------------------------------------------------------------------------
* jitter.sp  Switch-gate edges of the whole lane under die supply ripple
* ----------------------------------------------------------------------------
* Two copies of the lane (jitter_lane.sp), each on its own supply network and
* meter, share the phase sources and so one time grid: the steady copy on a
* source without ripple, the rippled copy on a source whose 200 MHz ripple
* puts 35 mVpp on its die. The run covers one ripple period after a short
* settle, and both copies start in their network's steady state: the die
* node is held at its start voltage through the operating point, where the
* inductor is a short, so the inductor starts at (Vsrc(0) - die start) / R,
* which is the lane's mean current plus the ripple current's extremum. The
* ripple's start phase puts that extremum at t = 0, where the inductor's
* voltage is 0 and the DC solution is the steady state. jitter.py writes the
* stimulus (start values, phases, corrector code, psel and the retimes'
* states through the operating point) and the nodesets.
.include model_nets.spice
.include jitter_lane.sp
.include jitter_stimulus.spice
.include jitter_nodesets.spice

* ---------------------------------------------------------------- supplies
Vbench        vbench        0 {vdd}
Vsup_steady   vsrc_steady   0 {vdd}
Xsup_steady   vsrc_steady   die_steady 0 supply_net
Vmeter_steady die_steady    lane_steady 0
Vsup_rippled  vsrc_rippled  0 SIN({vdd} {source_amp} {ripple_freq} 0 0 {source_phase})
Xsup_rippled  vsrc_rippled  die_rippled 0 supply_net
Vmeter_rippled die_rippled  lane_rippled 0
.ic v(die_steady)={die_start_steady} v(die_rippled)={die_start_rippled}

* ---------------------------------------------------------------- lanes
Vdata    din 0 0
Xsteady  lane_steady  vbench phin0 phin1 phin2 phin3 din c0 c1 c2 c3 c4 c5 c6 psel0 psel1
+ jitter_lane
Xrippled lane_rippled vbench phin0 phin1 phin2 phin3 din c0 c1 c2 c3 c4 c5 c6 psel0 psel1
+ jitter_lane

* ---------------------------------------------------------------- run
* KLU, as in the lane's transient. The nodesets, from jitter_op.sp, let plain
* Newton iteration find the operating point; Gmin stepping is skipped, as on
* the other clock decks, and rshunt gives every node a DC path. After an abort
* at the largest step jitter.py runs the deck again at a smaller one.
.options klu noinit gminsteps=0 rshunt=1e12
* steady copy
.save v(die_steady) v(xsteady.xlane.xslice0.sn0) v(xsteady.xlane.xslice0.sn1) v(xsteady.xlane.xslice0.sn2)
+ v(xsteady.xlane.xslice0.sn3) v(xsteady.xlane.xslice1.sn0) v(xsteady.xlane.xslice1.sn1) v(xsteady.xlane.xslice1.sn2)
+ v(xsteady.xlane.xslice1.sn3) v(xsteady.xlane.xslice2.sn0) v(xsteady.xlane.xslice2.sn1) v(xsteady.xlane.xslice2.sn2)
+ v(xsteady.xlane.xslice2.sn3) v(xsteady.xlane.xslice3.sn0) v(xsteady.xlane.xslice3.sn1) v(xsteady.xlane.xslice3.sn2)
+ v(xsteady.xlane.xslice3.sn3) v(xsteady.xlane.xslice4.sn0) v(xsteady.xlane.xslice4.sn1) v(xsteady.xlane.xslice4.sn2)
+ v(xsteady.xlane.xslice4.sn3) v(xsteady.xlane.xslice5.sn0) v(xsteady.xlane.xslice5.sn1) v(xsteady.xlane.xslice5.sn2)
+ v(xsteady.xlane.xslice5.sn3) v(xsteady.ck0) v(xsteady.ck90) v(xsteady.ck180)
+ v(xsteady.ck270)
* rippled copy
.save v(die_rippled) v(xrippled.xlane.xslice0.sn0) v(xrippled.xlane.xslice0.sn1) v(xrippled.xlane.xslice0.sn2)
+ v(xrippled.xlane.xslice0.sn3) v(xrippled.xlane.xslice1.sn0) v(xrippled.xlane.xslice1.sn1) v(xrippled.xlane.xslice1.sn2)
+ v(xrippled.xlane.xslice1.sn3) v(xrippled.xlane.xslice2.sn0) v(xrippled.xlane.xslice2.sn1) v(xrippled.xlane.xslice2.sn2)
+ v(xrippled.xlane.xslice2.sn3) v(xrippled.xlane.xslice3.sn0) v(xrippled.xlane.xslice3.sn1) v(xrippled.xlane.xslice3.sn2)
+ v(xrippled.xlane.xslice3.sn3) v(xrippled.xlane.xslice4.sn0) v(xrippled.xlane.xslice4.sn1) v(xrippled.xlane.xslice4.sn2)
+ v(xrippled.xlane.xslice4.sn3) v(xrippled.xlane.xslice5.sn0) v(xrippled.xlane.xslice5.sn1) v(xrippled.xlane.xslice5.sn2)
+ v(xrippled.xlane.xslice5.sn3) v(xrippled.ck0) v(xrippled.ck90) v(xrippled.ck180)
+ v(xrippled.ck270)
.save i(vmeter_steady) i(vmeter_rippled)
.tran 1p {stop} 0 {max_step}

.control
set wr_singlescale
set wr_vecnames
run
let current_steady = i(vmeter_steady)
let current_rippled = i(vmeter_rippled)
wrdata jitter.dat
+ die_steady current_steady xsteady.xlane.xslice0.sn0 xsteady.xlane.xslice0.sn1
+ xsteady.xlane.xslice0.sn2 xsteady.xlane.xslice0.sn3 xsteady.xlane.xslice1.sn0 xsteady.xlane.xslice1.sn1
+ xsteady.xlane.xslice1.sn2 xsteady.xlane.xslice1.sn3 xsteady.xlane.xslice2.sn0 xsteady.xlane.xslice2.sn1
+ xsteady.xlane.xslice2.sn2 xsteady.xlane.xslice2.sn3 xsteady.xlane.xslice3.sn0 xsteady.xlane.xslice3.sn1
+ xsteady.xlane.xslice3.sn2 xsteady.xlane.xslice3.sn3 xsteady.xlane.xslice4.sn0 xsteady.xlane.xslice4.sn1
+ xsteady.xlane.xslice4.sn2 xsteady.xlane.xslice4.sn3 xsteady.xlane.xslice5.sn0 xsteady.xlane.xslice5.sn1
+ xsteady.xlane.xslice5.sn2 xsteady.xlane.xslice5.sn3 xsteady.ck0 xsteady.ck90
+ xsteady.ck180 xsteady.ck270
+ die_rippled current_rippled xrippled.xlane.xslice0.sn0 xrippled.xlane.xslice0.sn1
+ xrippled.xlane.xslice0.sn2 xrippled.xlane.xslice0.sn3 xrippled.xlane.xslice1.sn0 xrippled.xlane.xslice1.sn1
+ xrippled.xlane.xslice1.sn2 xrippled.xlane.xslice1.sn3 xrippled.xlane.xslice2.sn0 xrippled.xlane.xslice2.sn1
+ xrippled.xlane.xslice2.sn2 xrippled.xlane.xslice2.sn3 xrippled.xlane.xslice3.sn0 xrippled.xlane.xslice3.sn1
+ xrippled.xlane.xslice3.sn2 xrippled.xlane.xslice3.sn3 xrippled.xlane.xslice4.sn0 xrippled.xlane.xslice4.sn1
+ xrippled.xlane.xslice4.sn2 xrippled.xlane.xslice4.sn3 xrippled.xlane.xslice5.sn0 xrippled.xlane.xslice5.sn1
+ xrippled.xlane.xslice5.sn2 xrippled.xlane.xslice5.sn3 xrippled.ck0 xrippled.ck90
+ xrippled.ck180 xrippled.ck270
echo jitter_done
.endc
.end

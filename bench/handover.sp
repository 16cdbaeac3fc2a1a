Handover bench: near-end dip of the whole lane at code 31
* ----------------------------------------------------------------------------
* handover.sp  Near-end dip of the whole lane at code 31
* ----------------------------------------------------------------------------
* One copy of the jitter bench's lane (jitter_lane.sp) on the supply network
* without ripple. The die node is held at the network's steady state through
* the operating point, as in jitter.sp, so the inductor starts at the lane's
* mean current. handover.py writes the stimulus (die start, phases, corrector
* code, psel and the retimes' held states) and the nodesets.
.include model_nets.spice
.include jitter_lane.sp
.include handover_stimulus.spice
.include handover_nodesets.spice

* ---------------------------------------------------------------- supplies
Vbench  vbench  0    {vdd}
Vsup    vsrc    0    {vdd}
Xsup    vsrc    die  0  supply_net
Vmeter  die     lane 0
.ic v(die)={die_start}

* ---------------------------------------------------------------- lane
Vdata     din 0 0
Xhandover lane vbench phin0 phin1 phin2 phin3 din c0 c1 c2 c3 c4 c5 c6 psel0 psel1
+ jitter_lane

* ---------------------------------------------------------------- run
* As in jitter.sp. After an abort at the largest step handover.py runs the
* deck again at a smaller one.
.options klu noinit gminsteps=0 rshunt=1e12
.save v(die) i(vmeter) v(xhandover.txp) v(xhandover.txn)
.save v(xhandover.xlane.xslice0.sn0) v(xhandover.xlane.xslice0.sn1) v(xhandover.xlane.xslice0.sn2)
+ v(xhandover.xlane.xslice0.sn3) v(xhandover.xlane.xslice1.sn0) v(xhandover.xlane.xslice1.sn1)
+ v(xhandover.xlane.xslice1.sn2) v(xhandover.xlane.xslice1.sn3) v(xhandover.xlane.xslice2.sn0)
+ v(xhandover.xlane.xslice2.sn1) v(xhandover.xlane.xslice2.sn2) v(xhandover.xlane.xslice2.sn3)
+ v(xhandover.xlane.xslice3.sn0) v(xhandover.xlane.xslice3.sn1) v(xhandover.xlane.xslice3.sn2)
+ v(xhandover.xlane.xslice3.sn3) v(xhandover.xlane.xslice4.sn0) v(xhandover.xlane.xslice4.sn1)
+ v(xhandover.xlane.xslice4.sn2) v(xhandover.xlane.xslice4.sn3) v(xhandover.xlane.xslice5.sn0)
+ v(xhandover.xlane.xslice5.sn1) v(xhandover.xlane.xslice5.sn2) v(xhandover.xlane.xslice5.sn3)
.save v(xhandover.xlane.xslice0.xdac.tail) v(xhandover.xlane.xslice1.xdac.tail)
+ v(xhandover.xlane.xslice2.xdac.tail) v(xhandover.xlane.xslice3.xdac.tail)
+ v(xhandover.xlane.xslice4.xdac.tail) v(xhandover.xlane.xslice5.xdac.tail)
.save v(xhandover.xlane.ph0) v(xhandover.xlane.ph1) v(xhandover.xlane.ph2) v(xhandover.xlane.ph3)
.tran 1p {stop} 0 {max_step}

.control
set wr_singlescale
set wr_vecnames
run
let near = v(xhandover.txp) - v(xhandover.txn)
let current = i(vmeter)
wrdata handover.dat
+ near die current xhandover.xlane.xslice0.sn0 xhandover.xlane.xslice0.sn1 xhandover.xlane.xslice0.sn2
+ xhandover.xlane.xslice0.sn3 xhandover.xlane.xslice1.sn0 xhandover.xlane.xslice1.sn1
+ xhandover.xlane.xslice1.sn2 xhandover.xlane.xslice1.sn3 xhandover.xlane.xslice2.sn0
+ xhandover.xlane.xslice2.sn1 xhandover.xlane.xslice2.sn2 xhandover.xlane.xslice2.sn3
+ xhandover.xlane.xslice3.sn0 xhandover.xlane.xslice3.sn1 xhandover.xlane.xslice3.sn2
+ xhandover.xlane.xslice3.sn3 xhandover.xlane.xslice4.sn0 xhandover.xlane.xslice4.sn1
+ xhandover.xlane.xslice4.sn2 xhandover.xlane.xslice4.sn3 xhandover.xlane.xslice5.sn0
+ xhandover.xlane.xslice5.sn1 xhandover.xlane.xslice5.sn2 xhandover.xlane.xslice5.sn3
+ xhandover.xlane.xslice0.xdac.tail xhandover.xlane.xslice1.xdac.tail
+ xhandover.xlane.xslice2.xdac.tail xhandover.xlane.xslice3.xdac.tail
+ xhandover.xlane.xslice4.xdac.tail xhandover.xlane.xslice5.xdac.tail
+ xhandover.xlane.ph0 xhandover.xlane.ph1 xhandover.xlane.ph2 xhandover.xlane.ph3
echo handover_done
.endc
.end

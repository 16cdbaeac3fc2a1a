Jitter bench: the lane's mean supply current without ripple
* ----------------------------------------------------------------------------
* jitter_start.sp  The lane's mean supply current, for the steady start
* ----------------------------------------------------------------------------
* One copy of the lane on the supply network with no ripple, for two clock
* cycles. jitter.py reads the lane's current through the meter, averaged over
* the last whole cycle, and starts both runs of jitter.sp from the network's
* steady state at that current. The stimulus holds the phases, the corrector
* code, psel and the retimes' states through the operating point, and the
* nodesets the solution of jitter_op.sp.
.include model_nets.spice
.include jitter_lane.sp
.include jitter_start_stimulus.spice
.include jitter_start_nodesets.spice

* ---------------------------------------------------------------- supplies
Vbench  vbench 0 {vdd}
Vsup    vsrc   0 {vdd}
Xsup    vsrc   die 0 supply_net
Vmeter  die    lane 0

* ---------------------------------------------------------------- lane
Vdata   din 0 0
Xstart  lane vbench phin0 phin1 phin2 phin3 din c0 c1 c2 c3 c4 c5 c6 psel0 psel1 jitter_lane

* ---------------------------------------------------------------- run
* As in jitter.sp. The current's mean over a whole cycle does not need the
* edges' timing, so this run takes a larger step (jitter.py: 5 ps, then 2 ps).
.options klu noinit gminsteps=0 rshunt=1e12
.save v(die) i(vmeter)
.tran 1p {stop} 0 {max_step}

.control
set wr_singlescale
set wr_vecnames
run
let lane_current = i(vmeter)
wrdata jitter_start.dat die lane_current
echo jitter_start_done
.endc
.end

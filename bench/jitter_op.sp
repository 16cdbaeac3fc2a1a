Jitter bench: the lane's operating point
* ----------------------------------------------------------------------------
* jitter_op.sp  The lane's operating point, for the later runs' nodesets
* ----------------------------------------------------------------------------
* One copy of the lane as in jitter_start.sp, solved by source stepping with
* the retimes held. jitter.py gives every node of the lane this solution as a
* nodeset in jitter_start.sp and jitter.sp, whose operating points then
* converge without source stepping, which took up to 110 CPU seconds with
* the two copies of jitter.sp. A nodeset only starts the solution, so each
* run still solves its own operating point.
.include model_nets.spice
.include jitter_lane.sp
.include jitter_start_stimulus.spice

* ---------------------------------------------------------------- supplies
Vbench  vbench 0 {vdd}
Vsup    vsrc   0 {vdd}
Xsup    vsrc   die 0 supply_net
Vmeter  die    lane 0

* ---------------------------------------------------------------- lane
Vdata   din 0 0
Xstart  lane vbench phin0 phin1 phin2 phin3 din c0 c1 c2 c3 c4 c5 c6 psel0 psel1 jitter_lane

* ---------------------------------------------------------------- run
* Plain Newton iteration meets singular matrices from the zero start, and
* Gmin stepping is skipped, as on the other clock decks.
.options klu noinit noopiter gminsteps=0 rshunt=1e12
.tran 1p 1p

.control
set filetype=ascii
run
write jitter_op.raw
echo jitter_op_done
.endc
.end

model_load  clock load of six slices on one corrected phase
* ----------------------------------------------------------------------------
* model_load.sp  Clock load of six slices on one corrected phase
* ----------------------------------------------------------------------------
.include model_nets.spice
.include model_load_stimulus.spice

* ---------------------------------------------------------------- supplies
Vdd    vdd    0 {vdd}
Vbench vbench 0 {vdd}

* ---------------------------------------------------------------- phase
Xdrive 0 vbench phin raw INVx4_ASAP7_75t_R
Xbuf   raw ck vdd 0 clk_buf
Vgates ck gates 0
Vflops ck flops 0
Cwire_raw raw 0 'cwire*cspread'
Cwire_ck  ck  0 'cwire*cspread'

* ---------------------------------------------------------------- window gates
* Per slice the phase drives the a pins of its own lane's two window gates,
* whose b phase is high at that edge, and the b pins of the next lane's,
* whose a phase is low.
Xa0  gates vdd ya0 vdd 0 pulse_and
Xa1  gates vdd ya1 vdd 0 pulse_and
Xa2  gates vdd ya2 vdd 0 pulse_and
Xa3  gates vdd ya3 vdd 0 pulse_and
Xa4  gates vdd ya4 vdd 0 pulse_and
Xa5  gates vdd ya5 vdd 0 pulse_and
Xa6  gates vdd ya6 vdd 0 pulse_and
Xa7  gates vdd ya7 vdd 0 pulse_and
Xa8  gates vdd ya8 vdd 0 pulse_and
Xa9  gates vdd ya9 vdd 0 pulse_and
Xa10 gates vdd ya10 vdd 0 pulse_and
Xa11 gates vdd ya11 vdd 0 pulse_and
Xb0  0 gates yb0 vdd 0 pulse_and
Xb1  0 gates yb1 vdd 0 pulse_and
Xb2  0 gates yb2 vdd 0 pulse_and
Xb3  0 gates yb3 vdd 0 pulse_and
Xb4  0 gates yb4 vdd 0 pulse_and
Xb5  0 gates yb5 vdd 0 pulse_and
Xb6  0 gates yb6 vdd 0 pulse_and
Xb7  0 gates yb7 vdd 0 pulse_and
Xb8  0 gates yb8 vdd 0 pulse_and
Xb9  0 gates yb9 vdd 0 pulse_and
Xb10 0 gates yb10 vdd 0 pulse_and
Xb11 0 gates yb11 vdd 0 pulse_and

* ---------------------------------------------------------------- complementary retimes
* Two flip-flops per slice, one holding the true bit and one its complement
Xf0  vdd flops q0 qb0 vdd 0 tspc_dff
Xf1  0   flops q1 qb1 vdd 0 tspc_dff
Xf2  vdd flops q2 qb2 vdd 0 tspc_dff
Xf3  0   flops q3 qb3 vdd 0 tspc_dff
Xf4  vdd flops q4 qb4 vdd 0 tspc_dff
Xf5  0   flops q5 qb5 vdd 0 tspc_dff
Xf6  vdd flops q6 qb6 vdd 0 tspc_dff
Xf7  0   flops q7 qb7 vdd 0 tspc_dff
Xf8  vdd flops q8 qb8 vdd 0 tspc_dff
Xf9  0   flops q9 qb9 vdd 0 tspc_dff
Xf10 vdd flops q10 qb10 vdd 0 tspc_dff
Xf11 0   flops q11 qb11 vdd 0 tspc_dff

.save i(vgates) i(vflops) v(ck)
.options noinit noopiter gminsteps=0
.control
set wr_singlescale
set wr_vecnames
tran 1p 400p 0 1p
let gates = i(vgates)
let flops = i(vflops)
let clock = v(ck)
wrdata model_load.dat gates flops clock
echo model_load_done
.endc
.end

model_load  clock load of the windows and six slices on one corrected phase
* ----------------------------------------------------------------------------
* model_load.sp  Clock load of windows and retimes on one phase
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
* The phase drives the a pin of its own lane's window gate, whose b phase is
* high at that edge, and the b pin of the next lane's, whose a phase is low.
* Each window feeds the switch drivers of all six slices.
Xa gates vdd ya vdd 0 pulse_and logic=3.5 stack=4.375 drive=14
Xb 0 gates yb vdd 0 pulse_and logic=3.5 stack=4.375 drive=14
Cwire_ya ya 0 'cwire*cspread'
Cwire_yb yb 0 'cwire*cspread'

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

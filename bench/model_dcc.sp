model_dcc  corrector high time against code
* ----------------------------------------------------------------------------
* model_dcc.sp  Corrector high time against code, four phases a set
* ----------------------------------------------------------------------------
.include model_nets.spice

* ---------------------------------------------------------------- supplies
Vdd    vdd    0 {vdd}
Vbench vbench 0 {vdd}

* ---------------------------------------------------------------- bias
* One DAC tail bias for every set, whose own dcc_bias mirrors it.
Iref  vbench iref 100u
Xbias iref vbias vdd 0 dac_bias
Cwire_vbias vbias 0 'cwire*cspread'

* ---------------------------------------------------------------- one set
* A clock path with its own four kit drivers, each phase loaded by six
* slices and the retime select by their first retimes. The four inputs
* switch together, because the phase is measured against its own code 0 and
* one cycle of the slowest code then bounds the run.
.subckt corrector_set phin out0 out1 out2 out3
+ c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c0_6 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6
+ c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 c3_0 c3_1 c3_2 c3_3 c3_4 c3_5 c3_6
+ vbias vdd vbench vss
Xdrive0 vss vbench phin in0 INVx4_ASAP7_75t_R
Xdrive1 vss vbench phin in1 INVx4_ASAP7_75t_R
Xdrive2 vss vbench phin in2 INVx4_ASAP7_75t_R
Xdrive3 vss vbench phin in3 INVx4_ASAP7_75t_R
Xpath in0 in1 in2 in3
+ c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c0_6
+ c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6
+ c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6
+ c3_0 c3_1 c3_2 c3_3 c3_4 c3_5 c3_6
+ vdd vdd out0 out1 out2 out3 cksel cklogic vbias vdd vss clock_path
Cphase0 out0   vss {phase_load}
Cphase1 out1   vss {phase_load}
Cphase2 out2   vss {phase_load}
Cphase3 out3   vss {phase_load}
Cselect cksel  vss {select_load}
Clogic  cklogic vss 2f
Cwire_in0 in0 vss 'cwire*cspread'
Cwire_in1 in1 vss 'cwire*cspread'
Cwire_in2 in2 vss 'cwire*cspread'
Cwire_in3 in3 vss 'cwire*cspread'
Cwire_out0 out0 vss 'cwire*cspread'
Cwire_out1 out1 vss 'cwire*cspread'
Cwire_out2 out2 vss 'cwire*cspread'
Cwire_out3 out3 vss 'cwire*cspread'
Cwire_cksel cksel vss 'cwire*cspread'
.ends corrector_set

* ---------------------------------------------------------------- sets and sources
.include model_dcc_stimulus.spice

.options noinit noopiter gminsteps=0
.control
set wr_singlescale
set wr_vecnames
tran 1p 480p 0 1.5p
wrdata model_dcc.dat all
echo model_dcc_done
.endc
.end

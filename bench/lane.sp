Lane bench: PRBS7 in PAM4 through the transistor lane, pads and channel
* ----------------------------------------------------------------------------
* lane.sp  Transistor lane through pads and channel
* ----------------------------------------------------------------------------
* lane.py writes the three includes into the run folder before each run.
* lane_state.spice holds the operating point of a default-solver run.
.include lane_netlists.spice
.include lane_stimulus.spice
.include lane_state.spice

* ---------------------------------------------------------------- supplies
Vsup     vsrc    0     {vdd}
Xsup     vsrc    vddl  0  supply_net
Vbench   vbench  0     {vdd}
Iref     vbench  iref  100u

* The lane's four supply pins meet at the die node, each through a meter.
Vmeter_dac    vddl  vdda  0
Vmeter_slice  vddl  vdds  0
Vmeter_clock  vddl  vddc  0
Vmeter_sense  vddl  vddm  0

* ---------------------------------------------------------------- phases
* The sources are inverted, because each drives its net through a kit inverter.
Xdrv_ph0  0 vbench phin0 ck0   INVx4_ASAP7_75t_R
Xdrv_ph1  0 vbench phin1 ck90  INVx4_ASAP7_75t_R
Xdrv_ph2  0 vbench phin2 ck180 INVx4_ASAP7_75t_R
Xdrv_ph3  0 vbench phin3 ck270 INVx4_ASAP7_75t_R
Cwire_ck0 ck0 0 'cwire*cspread'
Cwire_ck90 ck90 0 'cwire*cspread'
Cwire_ck180 ck180 0 'cwire*cspread'
Cwire_ck270 ck270 0 'cwire*cspread'

* ---------------------------------------------------------------- data
Xdrv_d0   0 vbench din0  d0  INVx2_ASAP7_75t_R
Xdrv_d1   0 vbench din1  d1  INVx2_ASAP7_75t_R
Xdrv_d2   0 vbench din2  d2  INVx2_ASAP7_75t_R
Xdrv_d3   0 vbench din3  d3  INVx2_ASAP7_75t_R
Xdrv_d4   0 vbench din4  d4  INVx2_ASAP7_75t_R
Xdrv_d5   0 vbench din5  d5  INVx2_ASAP7_75t_R
Xdrv_d6   0 vbench din6  d6  INVx2_ASAP7_75t_R
Xdrv_d7   0 vbench din7  d7  INVx2_ASAP7_75t_R
Xdrv_d8   0 vbench din8  d8  INVx2_ASAP7_75t_R
Xdrv_d9   0 vbench din9  d9  INVx2_ASAP7_75t_R
Xdrv_d10  0 vbench din10 d10 INVx2_ASAP7_75t_R
Xdrv_d11  0 vbench din11 d11 INVx2_ASAP7_75t_R
Xdrv_d12  0 vbench din12 d12 INVx2_ASAP7_75t_R
Xdrv_d13  0 vbench din13 d13 INVx2_ASAP7_75t_R
Xdrv_d14  0 vbench din14 d14 INVx2_ASAP7_75t_R
Xdrv_d15  0 vbench din15 d15 INVx2_ASAP7_75t_R
Xdrv_d16  0 vbench din16 d16 INVx2_ASAP7_75t_R
Xdrv_d17  0 vbench din17 d17 INVx2_ASAP7_75t_R
Xdrv_d18  0 vbench din18 d18 INVx2_ASAP7_75t_R
Xdrv_d19  0 vbench din19 d19 INVx2_ASAP7_75t_R
Xdrv_d20  0 vbench din20 d20 INVx2_ASAP7_75t_R
Xdrv_d21  0 vbench din21 d21 INVx2_ASAP7_75t_R
Xdrv_d22  0 vbench din22 d22 INVx2_ASAP7_75t_R
Xdrv_d23  0 vbench din23 d23 INVx2_ASAP7_75t_R

* routing from the logic's outputs
Cwire_d0 d0 0 'cwire*cspread'
Cwire_d1 d1 0 'cwire*cspread'
Cwire_d2 d2 0 'cwire*cspread'
Cwire_d3 d3 0 'cwire*cspread'
Cwire_d4 d4 0 'cwire*cspread'
Cwire_d5 d5 0 'cwire*cspread'
Cwire_d6 d6 0 'cwire*cspread'
Cwire_d7 d7 0 'cwire*cspread'
Cwire_d8 d8 0 'cwire*cspread'
Cwire_d9 d9 0 'cwire*cspread'
Cwire_d10 d10 0 'cwire*cspread'
Cwire_d11 d11 0 'cwire*cspread'
Cwire_d12 d12 0 'cwire*cspread'
Cwire_d13 d13 0 'cwire*cspread'
Cwire_d14 d14 0 'cwire*cspread'
Cwire_d15 d15 0 'cwire*cspread'
Cwire_d16 d16 0 'cwire*cspread'
Cwire_d17 d17 0 'cwire*cspread'
Cwire_d18 d18 0 'cwire*cspread'
Cwire_d19 d19 0 'cwire*cspread'
Cwire_d20 d20 0 'cwire*cspread'
Cwire_d21 d21 0 'cwire*cspread'
Cwire_d22 d22 0 'cwire*cspread'
Cwire_d23 d23 0 'cwire*cspread'

* ---------------------------------------------------------------- logic outputs and inputs
* The logic sits on the die supply, so psel, the corrector codes, cmp_clk and
* chop leave it through kit inverters there, and the sources of psel and the
* codes are inverted. It leaves cmp_clk and chop low once bring-up is done,
* and each cmp output ends on a logic input.
Xdrv_psel0   0 vddl pselin0 psel0   INVx2_ASAP7_75t_R
Xdrv_psel1   0 vddl pselin1 psel1   INVx2_ASAP7_75t_R
Xdrv_dcc0_0 0 vddl dccin0_0 dcc0_0 INVx2_ASAP7_75t_R
Xdrv_dcc0_1 0 vddl dccin0_1 dcc0_1 INVx2_ASAP7_75t_R
Xdrv_dcc0_2 0 vddl dccin0_2 dcc0_2 INVx2_ASAP7_75t_R
Xdrv_dcc0_3 0 vddl dccin0_3 dcc0_3 INVx2_ASAP7_75t_R
Xdrv_dcc0_4 0 vddl dccin0_4 dcc0_4 INVx2_ASAP7_75t_R
Xdrv_dcc0_5 0 vddl dccin0_5 dcc0_5 INVx2_ASAP7_75t_R
Xdrv_dcc0_6 0 vddl dccin0_6 dcc0_6 INVx2_ASAP7_75t_R
Xdrv_dcc1_0 0 vddl dccin1_0 dcc1_0 INVx2_ASAP7_75t_R
Xdrv_dcc1_1 0 vddl dccin1_1 dcc1_1 INVx2_ASAP7_75t_R
Xdrv_dcc1_2 0 vddl dccin1_2 dcc1_2 INVx2_ASAP7_75t_R
Xdrv_dcc1_3 0 vddl dccin1_3 dcc1_3 INVx2_ASAP7_75t_R
Xdrv_dcc1_4 0 vddl dccin1_4 dcc1_4 INVx2_ASAP7_75t_R
Xdrv_dcc1_5 0 vddl dccin1_5 dcc1_5 INVx2_ASAP7_75t_R
Xdrv_dcc1_6 0 vddl dccin1_6 dcc1_6 INVx2_ASAP7_75t_R
Xdrv_dcc2_0 0 vddl dccin2_0 dcc2_0 INVx2_ASAP7_75t_R
Xdrv_dcc2_1 0 vddl dccin2_1 dcc2_1 INVx2_ASAP7_75t_R
Xdrv_dcc2_2 0 vddl dccin2_2 dcc2_2 INVx2_ASAP7_75t_R
Xdrv_dcc2_3 0 vddl dccin2_3 dcc2_3 INVx2_ASAP7_75t_R
Xdrv_dcc2_4 0 vddl dccin2_4 dcc2_4 INVx2_ASAP7_75t_R
Xdrv_dcc2_5 0 vddl dccin2_5 dcc2_5 INVx2_ASAP7_75t_R
Xdrv_dcc2_6 0 vddl dccin2_6 dcc2_6 INVx2_ASAP7_75t_R
Xdrv_dcc3_0 0 vddl dccin3_0 dcc3_0 INVx2_ASAP7_75t_R
Xdrv_dcc3_1 0 vddl dccin3_1 dcc3_1 INVx2_ASAP7_75t_R
Xdrv_dcc3_2 0 vddl dccin3_2 dcc3_2 INVx2_ASAP7_75t_R
Xdrv_dcc3_3 0 vddl dccin3_3 dcc3_3 INVx2_ASAP7_75t_R
Xdrv_dcc3_4 0 vddl dccin3_4 dcc3_4 INVx2_ASAP7_75t_R
Xdrv_dcc3_5 0 vddl dccin3_5 dcc3_5 INVx2_ASAP7_75t_R
Xdrv_dcc3_6 0 vddl dccin3_6 dcc3_6 INVx2_ASAP7_75t_R
Xdrv_cmp_clk 0 vddl vbench  cmp_clk INVx2_ASAP7_75t_R
Xdrv_chop    0 vddl vbench  chop    INVx2_ASAP7_75t_R
Xin_cmp0     0 vddl cmp0    cmpq0   INVx2_ASAP7_75t_R
Xin_cmp1     0 vddl cmp1    cmpq1   INVx2_ASAP7_75t_R
Xin_cmp2     0 vddl cmp2    cmpq2   INVx2_ASAP7_75t_R
Xin_cmp3     0 vddl cmp3    cmpq3   INVx2_ASAP7_75t_R
Cwire_psel0   psel0   0 'cwire*cspread'
Cwire_psel1   psel1   0 'cwire*cspread'
Cwire_dcc0_0 dcc0_0 0 'cwire*cspread'
Cwire_dcc0_1 dcc0_1 0 'cwire*cspread'
Cwire_dcc0_2 dcc0_2 0 'cwire*cspread'
Cwire_dcc0_3 dcc0_3 0 'cwire*cspread'
Cwire_dcc0_4 dcc0_4 0 'cwire*cspread'
Cwire_dcc0_5 dcc0_5 0 'cwire*cspread'
Cwire_dcc0_6 dcc0_6 0 'cwire*cspread'
Cwire_dcc1_0 dcc1_0 0 'cwire*cspread'
Cwire_dcc1_1 dcc1_1 0 'cwire*cspread'
Cwire_dcc1_2 dcc1_2 0 'cwire*cspread'
Cwire_dcc1_3 dcc1_3 0 'cwire*cspread'
Cwire_dcc1_4 dcc1_4 0 'cwire*cspread'
Cwire_dcc1_5 dcc1_5 0 'cwire*cspread'
Cwire_dcc1_6 dcc1_6 0 'cwire*cspread'
Cwire_dcc2_0 dcc2_0 0 'cwire*cspread'
Cwire_dcc2_1 dcc2_1 0 'cwire*cspread'
Cwire_dcc2_2 dcc2_2 0 'cwire*cspread'
Cwire_dcc2_3 dcc2_3 0 'cwire*cspread'
Cwire_dcc2_4 dcc2_4 0 'cwire*cspread'
Cwire_dcc2_5 dcc2_5 0 'cwire*cspread'
Cwire_dcc2_6 dcc2_6 0 'cwire*cspread'
Cwire_dcc3_0 dcc3_0 0 'cwire*cspread'
Cwire_dcc3_1 dcc3_1 0 'cwire*cspread'
Cwire_dcc3_2 dcc3_2 0 'cwire*cspread'
Cwire_dcc3_3 dcc3_3 0 'cwire*cspread'
Cwire_dcc3_4 dcc3_4 0 'cwire*cspread'
Cwire_dcc3_5 dcc3_5 0 'cwire*cspread'
Cwire_dcc3_6 dcc3_6 0 'cwire*cspread'
Cwire_cmp_clk cmp_clk 0 'cwire*cspread'
Cwire_chop    chop    0 'cwire*cspread'
Cwire_cmp0    cmp0    0 'cwire*cspread'
Cwire_cmp1    cmp1    0 'cwire*cspread'
Cwire_cmp2    cmp2    0 'cwire*cspread'
Cwire_cmp3    cmp3    0 'cwire*cspread'
Cck_logic ck_logic 0 2f

* ---------------------------------------------------------------- lane, channel and far end
Xlane vdda vdds vddc vddm 0 ck0 ck90 ck180 ck270
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23
+ psel0 psel1
+ dcc0_0 dcc0_1 dcc0_2 dcc0_3 dcc0_4 dcc0_5 dcc0_6
+ dcc1_0 dcc1_1 dcc1_2 dcc1_3 dcc1_4 dcc1_5 dcc1_6
+ dcc2_0 dcc2_1 dcc2_2 dcc2_3 dcc2_4 dcc2_5 dcc2_6
+ dcc3_0 dcc3_1 dcc3_2 dcc3_3 dcc3_4 dcc3_5 dcc3_6
+ cmp_clk chop cmp0 cmp1 cmp2 cmp3 ck_logic iref txp txn tx_lane
Xch   txp txn rxp rxn 0 channel
Cfp   rxp 0 150f
Cfn   rxn 0 150f
Rfar  rxp rxn 100

* ---------------------------------------------------------------- operating point
* The second retime is bistable with the clocks at rest, and source stepping
* loses a nodeset, so lane 0's retimed data is held by .ic through the
* operating point. It holds code 16, the mean level of the data, so the DAC
* current flows from t = 0 and the channel starts near its mean.
.ic v(xlane.xslice0.dt0)=0 v(xlane.xslice0.dtb0)={vdd} v(xlane.xslice0.dc0)={vdd} v(xlane.xslice0.dcb0)=0
.ic v(xlane.xslice1.dt0)=0 v(xlane.xslice1.dtb0)={vdd} v(xlane.xslice1.dc0)={vdd} v(xlane.xslice1.dcb0)=0
.ic v(xlane.xslice2.dt0)=0 v(xlane.xslice2.dtb0)={vdd} v(xlane.xslice2.dc0)={vdd} v(xlane.xslice2.dcb0)=0
.ic v(xlane.xslice3.dt0)={vdd} v(xlane.xslice3.dtb0)=0 v(xlane.xslice3.dc0)=0 v(xlane.xslice3.dcb0)={vdd}
.ic v(xlane.xslice4.dt0)={vdd} v(xlane.xslice4.dtb0)=0 v(xlane.xslice4.dc0)=0 v(xlane.xslice4.dcb0)={vdd}
.ic v(xlane.xslice5.dt0)=0 v(xlane.xslice5.dtb0)={vdd} v(xlane.xslice5.dc0)={vdd} v(xlane.xslice5.dcb0)=0

* ---------------------------------------------------------------- run
* KLU meets singular matrices in every operating-point method on this lane,
* so lane.py first runs this deck to t = 0 with the default solver and holds
* the result by .ic. Gmin stepping fails there at every corner before source
* stepping finds the operating point, so it is skipped, and at ss source
* stepping needs 1 Tohm from every node to ground.
.options klu gminsteps=0 rshunt=1e12 reltol=2e-3
.save v(rxp) v(rxn) v(vddl) i(vsup)
+ v(ck_logic) v(xlane.cksel)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11)
+ v(d12) v(d13) v(d14) v(d15) v(d16) v(d17) v(d18) v(d19) v(d20) v(d21) v(d22) v(d23)
+ i(vmeter_dac) i(vmeter_slice) i(vmeter_clock) i(vmeter_sense)
+ v(xlane.xslice0.sp0) v(xlane.xslice0.sn0) v(xlane.xslice0.sp1) v(xlane.xslice0.sn1)
+ v(xlane.xslice0.sp2) v(xlane.xslice0.sn2) v(xlane.xslice0.sp3) v(xlane.xslice0.sn3)
+ v(xlane.xslice1.sp0) v(xlane.xslice1.sn0) v(xlane.xslice1.sp1) v(xlane.xslice1.sn1)
+ v(xlane.xslice1.sp2) v(xlane.xslice1.sn2) v(xlane.xslice1.sp3) v(xlane.xslice1.sn3)
+ v(xlane.xslice2.sp0) v(xlane.xslice2.sn0) v(xlane.xslice2.sp1) v(xlane.xslice2.sn1)
+ v(xlane.xslice2.sp2) v(xlane.xslice2.sn2) v(xlane.xslice2.sp3) v(xlane.xslice2.sn3)
+ v(xlane.xslice3.sp0) v(xlane.xslice3.sn0) v(xlane.xslice3.sp1) v(xlane.xslice3.sn1)
+ v(xlane.xslice3.sp2) v(xlane.xslice3.sn2) v(xlane.xslice3.sp3) v(xlane.xslice3.sn3)
+ v(xlane.xslice4.sp0) v(xlane.xslice4.sn0) v(xlane.xslice4.sp1) v(xlane.xslice4.sn1)
+ v(xlane.xslice4.sp2) v(xlane.xslice4.sn2) v(xlane.xslice4.sp3) v(xlane.xslice4.sn3)
+ v(xlane.xslice5.sp0) v(xlane.xslice5.sn0) v(xlane.xslice5.sp1) v(xlane.xslice5.sn1)
+ v(xlane.xslice5.sp2) v(xlane.xslice5.sn2) v(xlane.xslice5.sp3) v(xlane.xslice5.sn3)
* Above a 2.5 ps step KLU meets singular matrices and the run aborts. The
* stop leaves 167 compared symbols after lane.py's skip.
.tran 1p 25.2n 0 2.5p

.control
set wr_singlescale
set wr_vecnames
run
let rx = v(rxp) - v(rxn)
let supply = -i(vsup)
let vdie = v(vddl)
let dac = i(vmeter_dac)
let slices = i(vmeter_slice)
let clock = i(vmeter_clock)
let sense = i(vmeter_sense)
wrdata lane.dat rx supply vdie dac slices clock sense ck_logic xlane.cksel
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11
+ d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23
+ xlane.xslice0.sp0 xlane.xslice0.sn0 xlane.xslice0.sp1 xlane.xslice0.sn1
+ xlane.xslice0.sp2 xlane.xslice0.sn2 xlane.xslice0.sp3 xlane.xslice0.sn3
+ xlane.xslice1.sp0 xlane.xslice1.sn0 xlane.xslice1.sp1 xlane.xslice1.sn1
+ xlane.xslice1.sp2 xlane.xslice1.sn2 xlane.xslice1.sp3 xlane.xslice1.sn3
+ xlane.xslice2.sp0 xlane.xslice2.sn0 xlane.xslice2.sp1 xlane.xslice2.sn1
+ xlane.xslice2.sp2 xlane.xslice2.sn2 xlane.xslice2.sp3 xlane.xslice2.sn3
+ xlane.xslice3.sp0 xlane.xslice3.sn0 xlane.xslice3.sp1 xlane.xslice3.sn1
+ xlane.xslice3.sp2 xlane.xslice3.sn2 xlane.xslice3.sp3 xlane.xslice3.sn3
+ xlane.xslice4.sp0 xlane.xslice4.sn0 xlane.xslice4.sp1 xlane.xslice4.sn1
+ xlane.xslice4.sp2 xlane.xslice4.sn2 xlane.xslice4.sp3 xlane.xslice4.sn3
+ xlane.xslice5.sp0 xlane.xslice5.sn0 xlane.xslice5.sp1 xlane.xslice5.sn1
+ xlane.xslice5.sp2 xlane.xslice5.sn2 xlane.xslice5.sp3 xlane.xslice5.sn3
echo lane_run_done
.endc
.end

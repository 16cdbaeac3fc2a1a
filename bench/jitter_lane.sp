* ----------------------------------------------------------------------------
* jitter_lane.sp  The whole lane at code 31, with its bench drivers and pins
* ----------------------------------------------------------------------------
* tx_lane as the lane bench instantiates it: the four phases from kit clock
* inverters and the 24 data inputs from kit data inverters, all on the bench
* supply, iref from the bench supply, and the loop pins held as the logic
* leaves them after bring-up. Every data input is 1, so each of the 24 sn
* gates carries its lane's window in every cycle and all six slices load the
* corrected phases. The corrector code, psel, cmp_clk and chop come from the
* logic, which sits on the die supply, so they pass kit inverters on that
* supply: a code switch's gate then follows the ripple as it does on the
* chip. All four pins of the lane take one supply, the die node behind the
* deck's meter, and the pads drive the channel into the far-end pads and
* load. jitter.sp runs two copies, jitter_start.sp and handover.sp one.
.subckt jitter_lane vlane vbench phin0 phin1 phin2 phin3 din
+ cin0 cin1 cin2 cin3 cin4 cin5 cin6 pselin0 pselin1

* ---------------------------------------------------------------- phases
* The sources are inverted, because each drives its net through a kit inverter.
Xdrv_ph0  0 vbench phin0 ck0   INVx4_ASAP7_75t_R
Xdrv_ph1  0 vbench phin1 ck90  INVx4_ASAP7_75t_R
Xdrv_ph2  0 vbench phin2 ck180 INVx4_ASAP7_75t_R
Xdrv_ph3  0 vbench phin3 ck270 INVx4_ASAP7_75t_R

* ---------------------------------------------------------------- data, all 1
Xdrv_d0   0 vbench din d0  INVx2_ASAP7_75t_R
Xdrv_d1   0 vbench din d1  INVx2_ASAP7_75t_R
Xdrv_d2   0 vbench din d2  INVx2_ASAP7_75t_R
Xdrv_d3   0 vbench din d3  INVx2_ASAP7_75t_R
Xdrv_d4   0 vbench din d4  INVx2_ASAP7_75t_R
Xdrv_d5   0 vbench din d5  INVx2_ASAP7_75t_R
Xdrv_d6   0 vbench din d6  INVx2_ASAP7_75t_R
Xdrv_d7   0 vbench din d7  INVx2_ASAP7_75t_R
Xdrv_d8   0 vbench din d8  INVx2_ASAP7_75t_R
Xdrv_d9   0 vbench din d9  INVx2_ASAP7_75t_R
Xdrv_d10  0 vbench din d10 INVx2_ASAP7_75t_R
Xdrv_d11  0 vbench din d11 INVx2_ASAP7_75t_R
Xdrv_d12  0 vbench din d12 INVx2_ASAP7_75t_R
Xdrv_d13  0 vbench din d13 INVx2_ASAP7_75t_R
Xdrv_d14  0 vbench din d14 INVx2_ASAP7_75t_R
Xdrv_d15  0 vbench din d15 INVx2_ASAP7_75t_R
Xdrv_d16  0 vbench din d16 INVx2_ASAP7_75t_R
Xdrv_d17  0 vbench din d17 INVx2_ASAP7_75t_R
Xdrv_d18  0 vbench din d18 INVx2_ASAP7_75t_R
Xdrv_d19  0 vbench din d19 INVx2_ASAP7_75t_R
Xdrv_d20  0 vbench din d20 INVx2_ASAP7_75t_R
Xdrv_d21  0 vbench din d21 INVx2_ASAP7_75t_R
Xdrv_d22  0 vbench din d22 INVx2_ASAP7_75t_R
Xdrv_d23  0 vbench din d23 INVx2_ASAP7_75t_R

* ---------------------------------------------------------------- code and psel, inverted
Xdrv_c0    0 vlane cin0    c0    INVx2_ASAP7_75t_R
Xdrv_c1    0 vlane cin1    c1    INVx2_ASAP7_75t_R
Xdrv_c2    0 vlane cin2    c2    INVx2_ASAP7_75t_R
Xdrv_c3    0 vlane cin3    c3    INVx2_ASAP7_75t_R
Xdrv_c4    0 vlane cin4    c4    INVx2_ASAP7_75t_R
Xdrv_c5    0 vlane cin5    c5    INVx2_ASAP7_75t_R
Xdrv_c6    0 vlane cin6    c6    INVx2_ASAP7_75t_R
Xdrv_psel0 0 vlane pselin0 psel0 INVx2_ASAP7_75t_R
Xdrv_psel1 0 vlane pselin1 psel1 INVx2_ASAP7_75t_R

* ---------------------------------------------------------------- bias and loop pins
* The logic leaves cmp_clk and chop low once bring-up is done.
Iref         vbench   iref  100u
Xdrv_cmp_clk 0 vlane vbench cmp_clk INVx2_ASAP7_75t_R
Xdrv_chop    0 vlane vbench chop    INVx2_ASAP7_75t_R
Rcmp0    cmp0     0  1meg
Rcmp1    cmp1     0  1meg
Rcmp2    cmp2     0  1meg
Rcmp3    cmp3     0  1meg
Cck_logic ck_logic 0 2f

* ---------------------------------------------------------------- lane
* Every phase takes the same corrector code.
Xlane vlane vlane vlane vlane 0 ck0 ck90 ck180 ck270
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23
+ psel0 psel1
+ c0 c1 c2 c3 c4 c5 c6
+ c0 c1 c2 c3 c4 c5 c6
+ c0 c1 c2 c3 c4 c5 c6
+ c0 c1 c2 c3 c4 c5 c6
+ cmp_clk chop cmp0 cmp1 cmp2 cmp3 ck_logic iref txp txn tx_lane

* ---------------------------------------------------------------- channel and far end
Xch   txp txn rxp rxn 0 channel
Cfp   rxp 0 150f
Cfn   rxn 0 150f
Rfar  rxp rxn 100

* ---------------------------------------------------------------- wire load
* The channel's far end is off-die and carries none.
Cwire_ck0      ck0      0 'cwire*cspread'
Cwire_ck90     ck90     0 'cwire*cspread'
Cwire_ck180    ck180    0 'cwire*cspread'
Cwire_ck270    ck270    0 'cwire*cspread'
Cwire_d0       d0       0 'cwire*cspread'
Cwire_d1       d1       0 'cwire*cspread'
Cwire_d2       d2       0 'cwire*cspread'
Cwire_d3       d3       0 'cwire*cspread'
Cwire_d4       d4       0 'cwire*cspread'
Cwire_d5       d5       0 'cwire*cspread'
Cwire_d6       d6       0 'cwire*cspread'
Cwire_d7       d7       0 'cwire*cspread'
Cwire_d8       d8       0 'cwire*cspread'
Cwire_d9       d9       0 'cwire*cspread'
Cwire_d10      d10      0 'cwire*cspread'
Cwire_d11      d11      0 'cwire*cspread'
Cwire_d12      d12      0 'cwire*cspread'
Cwire_d13      d13      0 'cwire*cspread'
Cwire_d14      d14      0 'cwire*cspread'
Cwire_d15      d15      0 'cwire*cspread'
Cwire_d16      d16      0 'cwire*cspread'
Cwire_d17      d17      0 'cwire*cspread'
Cwire_d18      d18      0 'cwire*cspread'
Cwire_d19      d19      0 'cwire*cspread'
Cwire_d20      d20      0 'cwire*cspread'
Cwire_d21      d21      0 'cwire*cspread'
Cwire_d22      d22      0 'cwire*cspread'
Cwire_d23      d23      0 'cwire*cspread'
Cwire_c0       c0       0 'cwire*cspread'
Cwire_c1       c1       0 'cwire*cspread'
Cwire_c2       c2       0 'cwire*cspread'
Cwire_c3       c3       0 'cwire*cspread'
Cwire_c4       c4       0 'cwire*cspread'
Cwire_c5       c5       0 'cwire*cspread'
Cwire_c6       c6       0 'cwire*cspread'
Cwire_psel0    psel0    0 'cwire*cspread'
Cwire_psel1    psel1    0 'cwire*cspread'
Cwire_iref     iref     0 'cwire*cspread'
Cwire_cmp_clk  cmp_clk  0 'cwire*cspread'
Cwire_chop     chop     0 'cwire*cspread'
Cwire_cmp0     cmp0     0 'cwire*cspread'
Cwire_cmp1     cmp1     0 'cwire*cspread'
Cwire_cmp2     cmp2     0 'cwire*cspread'
Cwire_cmp3     cmp3     0 'cwire*cspread'
Cwire_ck_logic ck_logic 0 'cwire*cspread'
Cwire_txp      txp      0 'cwire*cspread'
Cwire_txn      txn      0 'cwire*cspread'
.ends jitter_lane

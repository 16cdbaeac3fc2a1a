* ----------------------------------------------------------------------------
* clock_path.spice  Four corrected phases, retime select and logic clock
* ----------------------------------------------------------------------------

.subckt clock_path ckin0 ckin1 ckin2 ckin3
+ dcc0_0 dcc0_1 dcc0_2 dcc0_3 dcc0_4 dcc0_5 dcc0_6
+ dcc1_0 dcc1_1 dcc1_2 dcc1_3 dcc1_4 dcc1_5 dcc1_6
+ dcc2_0 dcc2_1 dcc2_2 dcc2_3 dcc2_4 dcc2_5 dcc2_6
+ dcc3_0 dcc3_1 dcc3_2 dcc3_3 dcc3_4 dcc3_5 dcc3_6
+ psel0 psel1 ck0 ck1 ck2 ck3 cksel ck_logic vbias vdd vss

* ---------------------------------------------------------------- correctors
* The ramp sources of all four take their gate from one bias, mirrored from
* the DAC's tail bias.
Xrampbias vbias vbp vdd vss dcc_bias
Xdcc0 ckin0 raw0 dcc0_0 dcc0_1 dcc0_2 dcc0_3 dcc0_4 dcc0_5 dcc0_6 vbp vdd vss dcc_buf
Xdcc1 ckin1 raw1 dcc1_0 dcc1_1 dcc1_2 dcc1_3 dcc1_4 dcc1_5 dcc1_6 vbp vdd vss dcc_buf
Xdcc2 ckin2 raw2 dcc2_0 dcc2_1 dcc2_2 dcc2_3 dcc2_4 dcc2_5 dcc2_6 vbp vdd vss dcc_buf
Xdcc3 ckin3 raw3 dcc3_0 dcc3_1 dcc3_2 dcc3_3 dcc3_4 dcc3_5 dcc3_6 vbp vdd vss dcc_buf

* ---------------------------------------------------------------- slice phases
Xbuf0 raw0 ck0 vdd vss clk_buf
Xbuf1 raw1 ck1 vdd vss clk_buf
Xbuf2 raw2 ck2 vdd vss clk_buf
Xbuf3 raw3 ck3 vdd vss clk_buf

* ---------------------------------------------------------------- first retime clock
* The multiplexer takes the raw phase, so the selected clock is late only by
* the multiplexer against the slice phases.
Xmux  raw0 raw1 raw2 raw3 psel0 psel1 selraw vdd vss clk_mux4
Xbufs selraw cksel vdd vss clk_buf

* ---------------------------------------------------------------- logic clock
* raw1 to raw3 carry a dummy buffer each, so all four correctors see the
* same load as raw0 with the logic clock buffer on it.
Xbufl raw0 ck_logic vdd vss clk_buf
Xdum1 raw1 dummy1 vdd vss clk_buf
Xdum2 raw2 dummy2 vdd vss clk_buf
Xdum3 raw3 dummy3 vdd vss clk_buf
.ends clock_path

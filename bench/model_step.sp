model_step  DAC code step into its pads and the channel's impedance
* ----------------------------------------------------------------------------
* model_step.sp  DAC code step into its pads and the channel's impedance
* ----------------------------------------------------------------------------
.include model_nets.spice
.include model_step_stimulus.spice

* ---------------------------------------------------------------- supplies and bias
Vdd    vdd    0 {vdd}
Vbench vbench 0 {vdd}
Iref   vbench iref 100u
Xbias  iref vbias vdd 0 dac_bias
Cwire_vbias vbias 0 'cwire*cspread'

* ---------------------------------------------------------------- switch gates
* Lane 0 steps from code 0 to 31 and lanes 1 to 3 stay off. Each switch gate
* is driven by a pulse_and scaled with its cell's weight, as in the slice,
* fed from a kit inverter.
Xdone0  0 vbench inone  done0  INVx2_ASAP7_75t_R
Xdzero0 0 vbench inzero dzero0 INVx2_ASAP7_75t_R
Xgn0 vdd done0  sn0 vdd 0 pulse_and logic=1 stack=1 drive=1
Xgp0 vdd dzero0 sp0 vdd 0 pulse_and logic=1 stack=1 drive=1
Xdone1  0 vbench inone  done1  INVx2_ASAP7_75t_R
Xdzero1 0 vbench inzero dzero1 INVx2_ASAP7_75t_R
Xgn1 vdd done1  sn1 vdd 0 pulse_and logic=2 stack=2 drive=2
Xgp1 vdd dzero1 sp1 vdd 0 pulse_and logic=2 stack=2 drive=2
Xdone2  0 vbench inone  done2  INVx2_ASAP7_75t_R
Xdzero2 0 vbench inzero dzero2 INVx2_ASAP7_75t_R
Xgn2 vdd done2  sn2 vdd 0 pulse_and logic=4 stack=4 drive=4
Xgp2 vdd dzero2 sp2 vdd 0 pulse_and logic=4 stack=4 drive=4
Xdone3  0 vbench inone  done3  INVx2_ASAP7_75t_R
Xdzero3 0 vbench inzero dzero3 INVx2_ASAP7_75t_R
Xgn3 vdd done3  sn3 vdd 0 pulse_and logic=8 stack=8 drive=8
Xgp3 vdd dzero3 sp3 vdd 0 pulse_and logic=8 stack=8 drive=8
Xdone4  0 vbench inone  done4  INVx2_ASAP7_75t_R
Xdzero4 0 vbench inzero dzero4 INVx2_ASAP7_75t_R
Xgn4 vdd done4  sn4 vdd 0 pulse_and logic=8 stack=8 drive=8
Xgp4 vdd dzero4 sp4 vdd 0 pulse_and logic=8 stack=8 drive=8
Xdone5  0 vbench inone  done5  INVx2_ASAP7_75t_R
Xdzero5 0 vbench inzero dzero5 INVx2_ASAP7_75t_R
Xgn5 vdd done5  sn5 vdd 0 pulse_and logic=8 stack=8 drive=8
Xgp5 vdd dzero5 sp5 vdd 0 pulse_and logic=8 stack=8 drive=8

Cwire_sn0 sn0 0 'cwire*cspread'
Cwire_sp0 sp0 0 'cwire*cspread'
Cwire_sn1 sn1 0 'cwire*cspread'
Cwire_sp1 sp1 0 'cwire*cspread'
Cwire_sn2 sn2 0 'cwire*cspread'
Cwire_sp2 sp2 0 'cwire*cspread'
Cwire_sn3 sn3 0 'cwire*cspread'
Cwire_sp3 sp3 0 'cwire*cspread'
Cwire_sn4 sn4 0 'cwire*cspread'
Cwire_sp4 sp4 0 'cwire*cspread'
Cwire_sn5 sn5 0 'cwire*cspread'
Cwire_sp5 sp5 0 'cwire*cspread'

* ---------------------------------------------------------------- cells, pads and channel impedance
Xdac0 sp0 0 0 0 sn0 0 0 0 txp txn vbias 0 dac_cell weight=1
Xdac1 sp1 0 0 0 sn1 0 0 0 txp txn vbias 0 dac_cell weight=2
Xdac2 sp2 0 0 0 sn2 0 0 0 txp txn vbias 0 dac_cell weight=4
Xdac3 sp3 0 0 0 sn3 0 0 0 txp txn vbias 0 dac_cell weight=8
Xdac4 sp4 0 0 0 sn4 0 0 0 txp txn vbias 0 dac_cell weight=8
Xdac5 sp5 0 0 0 sn5 0 0 0 txp txn vbias 0 dac_cell weight=8
Xpadp txp vdd 0 term_pad
Xpadn txn vdd 0 term_pad
* The channel is left out and stood in for by its 50 ohm a pin, taken to a
* floating node so that the pads alone set the common mode, as the channel's
* open far end does at DC. bench/model_channel.sp gives the far end.
Rchp  txp tcm 50
Rchn  txn tcm 50
Cwire_tcm tcm 0 'cwire*cspread'

.save v(txp) v(txn) v(sn0) v(sn1) v(sn2) v(sn3) v(sn4) v(sn5)
.options noinit noopiter gminsteps=0
.control
set wr_singlescale
set wr_vecnames
tran 1p 1.1n 0 1p
let near = v(txp) - v(txn)
let gate0 = v(sn0)
let gate1 = v(sn1)
let gate2 = v(sn2)
let gate3 = v(sn3)
let gate4 = v(sn4)
let gate5 = v(sn5)
wrdata model_step.dat near gate0 gate1 gate2 gate3 gate4 gate5
echo model_step_done
.endc
.end

model_dac  DAC levels and current against supply ripple
* ----------------------------------------------------------------------------
* model_dac.sp  DAC levels and current against supply ripple
* ----------------------------------------------------------------------------
.include model_nets.spice
.include model_dac_stimulus.spice

* ---------------------------------------------------------------- supplies and bias
* The die supply carries the ripple in the transient and its mean in the
* operating points. The reference comes from the bench supply.
Vdd    vdd    0 SIN({vdd} {ripple_amp} {ripple_freq})
Vbench vbench 0 {vdd}
Iref   vbench iref 100u
Xbias  iref vbias vdd 0 dac_bias
Cwire_vbias vbias 0 'cwire*cspread'

* ---------------------------------------------------------------- code
* Lane 0 carries the code and lanes 1 to 3 are off. Each switch gate is held
* at the die supply or at ground, as a pulse_and output would hold it.
Vcode code 0 0
Bsn0 sn0 0 V = v(vdd) * (floor(v(code)/1 + 0.01) - 2*floor(v(code)/2 + 0.01))
Bsp0 sp0 0 V = v(vdd) * (1 - (floor(v(code)/1 + 0.01) - 2*floor(v(code)/2 + 0.01)))
Bsn1 sn1 0 V = v(vdd) * (floor(v(code)/2 + 0.01) - 2*floor(v(code)/4 + 0.01))
Bsp1 sp1 0 V = v(vdd) * (1 - (floor(v(code)/2 + 0.01) - 2*floor(v(code)/4 + 0.01)))
Bsn2 sn2 0 V = v(vdd) * (floor(v(code)/4 + 0.01) - 2*floor(v(code)/8 + 0.01))
Bsp2 sp2 0 V = v(vdd) * (1 - (floor(v(code)/4 + 0.01) - 2*floor(v(code)/8 + 0.01)))
Bsn3 sn3 0 V = v(vdd) * (v(code) > 7.5 ? 1 : 0)
Bsp3 sp3 0 V = v(vdd) * (1 - (v(code) > 7.5 ? 1 : 0))
Bsn4 sn4 0 V = v(vdd) * (v(code) > 15.5 ? 1 : 0)
Bsp4 sp4 0 V = v(vdd) * (1 - (v(code) > 15.5 ? 1 : 0))
Bsn5 sn5 0 V = v(vdd) * (v(code) > 23.5 ? 1 : 0)
Bsp5 sp5 0 V = v(vdd) * (1 - (v(code) > 23.5 ? 1 : 0))

* ---------------------------------------------------------------- cells, pads and channel
Xdac0 sp0 0 0 0 sn0 0 0 0 txp txn vbias 0 dac_cell weight=1
Xdac1 sp1 0 0 0 sn1 0 0 0 txp txn vbias 0 dac_cell weight=2
Xdac2 sp2 0 0 0 sn2 0 0 0 txp txn vbias 0 dac_cell weight=4
Xdac3 sp3 0 0 0 sn3 0 0 0 txp txn vbias 0 dac_cell weight=8
Xdac4 sp4 0 0 0 sn4 0 0 0 txp txn vbias 0 dac_cell weight=8
Xdac5 sp5 0 0 0 sn5 0 0 0 txp txn vbias 0 dac_cell weight=8
Xpadp txp vdd 0 term_pad
Xpadn txn vdd 0 term_pad
Xch   txp txn rxp rxn 0 channel
Cfp   rxp 0 150f
Cfn   rxn 0 150f
Rfar  rxp rxn 100

.options noinit noopiter gminsteps=0
.control
set wr_singlescale
set wr_vecnames
dc vcode 0 31 1
let near = v(txp) - v(txn)
let far = v(rxp) - v(rxn)
wrdata model_dac_levels.dat near far
alter vcode dc = 31
tran 20p 20n 0 20p
let near = v(txp) - v(txn)
let supply = v(vdd)
wrdata model_dac_ripple.dat near supply
echo model_dac_done
.endc
.end

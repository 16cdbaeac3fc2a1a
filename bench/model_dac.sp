model_dac  DAC levels and current against supply ripple
* ----------------------------------------------------------------------------
* model_dac.sp  DAC levels and current against supply ripple
* ----------------------------------------------------------------------------
.include model_nets.spice
.include model_dac_stimulus.spice
.param code=0

* ---------------------------------------------------------------- supplies and bias
* The die supply carries the ripple in the transient and its mean in the
* operating points. The reference comes from the bench supply.
Vdd    vdd    0 SIN({vdd} {ripple_amp} {ripple_freq})
Vbench vbench 0 {vdd}
Iref   vbench iref 100u
Xbias  iref vbias vdd 0 dac_bias
Cwire_vbias vbias 0 'cwire*cspread'
.nodeset v(iref)=0.3

* ---------------------------------------------------------------- switch gates
* Lane 0 carries the code and lanes 1 to 3 are off. The slices' own pulse
* generators on the die supply drive the gates, so a high gate follows the
* ripple.
Xgates sp0 sn0 sp1 sn1 sp2 sn2 sp3 sn3 sp4 sn4 sp5 sn5 vbench vdd dac_gates code={code}

* ---------------------------------------------------------------- cells, pads and channel impedance
Xdac0 sp0 0 0 0 sn0 0 0 0 txp txn vbias 0 dac_cell weight=1
Xdac1 sp1 0 0 0 sn1 0 0 0 txp txn vbias 0 dac_cell weight=2
Xdac2 sp2 0 0 0 sn2 0 0 0 txp txn vbias 0 dac_cell weight=4
Xdac3 sp3 0 0 0 sn3 0 0 0 txp txn vbias 0 dac_cell weight=8
Xdac4 sp4 0 0 0 sn4 0 0 0 txp txn vbias 0 dac_cell weight=8
Xdac5 sp5 0 0 0 sn5 0 0 0 txp txn vbias 0 dac_cell weight=8
Xpadp txp vdd 0 term_pad
Xpadn txn vdd 0 term_pad
* The channel's 50 ohm a pin to a floating node stands in for the channel,
* as in the step run.
Rchp  txp tcm 50
Rchn  txn tcm 50
Cwire_tcm tcm 0 'cwire*cspread'

* ---------------------------------------------------------------- run
* One operating point a code, each on a circuit built again at that code so
* that the nodesets of dac_gates follow its bits. The transient holds code 31.
.options noinit
.control
set wr_singlescale
set wr_vecnames
let code = 0
let near_levels = vector(32)
while code < 32
  alterparam code = $&code
  reset
  op
  let near_levels[code] = v(txp) - v(txn)
  destroy
  let code = code + 1
end
setplot new
let dac_code = vector(32)
let near = const.near_levels
setscale near dac_code
wrdata model_dac_levels.dat near

alterparam code = 31
reset
tran 20p 20n 0 20p
let near = v(txp) - v(txn)
let supply = v(vdd)
wrdata model_dac_ripple.dat near supply
echo model_dac_done
.endc
.end

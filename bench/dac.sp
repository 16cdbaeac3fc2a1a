DAC bench: near-end level of every code, one mismatch seed a run
* ----------------------------------------------------------------------------
* dac.sp  Near-end DAC levels of codes 0 to 31, FFE off
* ----------------------------------------------------------------------------
* dac.py writes both includes into the run folder before each seed. The
* stimulus holds dac_seed, the lane's DAC bias and six cells flattened with
* the seed's threshold offsets.
.include dac_netlists.spice
.include dac_stimulus.spice
.param code=0

* ---------------------------------------------------------------- supply
Vsrc  vsrc  0  {vdd}
Xsup  vsrc  vdd 0 supply_net
Iref  vsrc  iref 100u

* ---------------------------------------------------------------- DAC at the code
* The DAC as tx_lane holds it, with its pads, the channel and the far-end
* load of the lane bench. The slices' own pulse generators on the die supply
* drive lane 0's switch gates, and the gates of lanes 1 to 3 are tied low
* inside dac_seed. The reference node starts near its level, as the gate
* nets do in dac_gates.
Xgates sp0 sn0 sp1 sn1 sp2 sn2 sp3 sn3 sp4 sn4 sp5 sn5 vsrc vdd dac_gates code={code}
Xdac   sp0 sn0 sp1 sn1 sp2 sn2 sp3 sn3 sp4 sn4 sp5 sn5 iref txp txn vdd dac_seed
Xpadp  txp vdd 0 term_pad
Xpadn  txn vdd 0 term_pad
Xch    txp txn rxp rxn 0 channel
Cfp    rxp 0 150f
Cfn    rxn 0 150f
Rfar   rxp rxn 100
.nodeset v(iref)=0.3

* ---------------------------------------------------------------- codes 0 to 31
* One operating point a code. The circuit is built again at each code, so
* that the nodesets follow its bits.
.save v(txp) v(txn)
.control
let code = 0
while code < 32
  alterparam code = $&code
  reset
  op
  set name = level$&code
  let $name = v(txp) - v(txn)
  print $name
  destroy
  let code = code + 1
end
echo dac_done
.endc
.end

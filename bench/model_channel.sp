model_channel  Channel step from an ideal differential source
* ----------------------------------------------------------------------------
* model_channel.sp  Channel step from an ideal differential source
* ----------------------------------------------------------------------------
.include model_nets.spice
.include model_channel_stimulus.spice

* ---------------------------------------------------------------- channel and far end
* The channel is passive and off-die, so it is driven from ideal sources
* (Vsp and Vsn, half the step each) and not from the DAC.
Xch   inp inn rxp rxn 0 channel
Cfp   rxp 0 150f
Cfn   rxn 0 150f
Rfar  rxp rxn 100

.save v(inp) v(inn) v(rxp) v(rxn)
.control
set wr_singlescale
set wr_vecnames
tran 1p 6.6n 0 1p
let source = v(inp) - v(inn)
let far = v(rxp) - v(rxn)
wrdata model_channel.dat source far
echo model_channel_done
.endc
.end

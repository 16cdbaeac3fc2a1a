Channel cursors: one-UI pulse through the pads and channel
* ----------------------------------------------------------------------------
* cursors.sp  Far-end pulse of one UI for the FFE taps
* ----------------------------------------------------------------------------
.include cursors_netlists.spice

* ---------------------------------------------------------------- near end
Rtp  txp 0 50
Rtn  txn 0 50
Ctp  txp 0 150f
Ctn  txn 0 150f
Ip   0 txp PULSE(0 4m 100p 15p 15p 110p 100n)
In   txn 0 PULSE(0 4m 100p 15p 15p 110p 100n)

* ---------------------------------------------------------------- channel and far end
Xch  txp txn rxp rxn 0 channel
Cfp  rxp 0 150f
Cfn  rxn 0 150f
Rfar rxp rxn 100

* ---------------------------------------------------------------- run
.tran 1p 8n

.control
set wr_singlescale
set wr_vecnames
run
let rx = v(rxp) - v(rxn)
wrdata cursors.dat rx
echo cursors_done
.endc
.end

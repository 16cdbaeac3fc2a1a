* ----------------------------------------------------------------------------
* term_pad.spice  Near-end termination and pad
* ----------------------------------------------------------------------------

.subckt term_pad pad vdd vss
Rterm pad vdd '50*rspread'    $ back-termination to the supply, ideal because the PDK has no resistor
Cpad  pad vss '150f*cspread'  $ pad and ESD load of one pin, ideal because the PDK has no capacitor
.ends term_pad

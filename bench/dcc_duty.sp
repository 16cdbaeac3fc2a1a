dcc duty: corrected phases at several codes, nominal and mismatch seeds
* ----------------------------------------------------------------------------
* dcc_duty.sp  Corrected phase duty at several codes, one cycle from rest
* ----------------------------------------------------------------------------
* dcc.py writes the seeds' clock paths (dcc_duty_parts.spice) and the
* stimulus: the ideal input phase, one line a copy of a clock path with its
* codes, and the clock load of six slices on each phase.
.include dcc_nets.spice
.include dcc_duty_parts.spice

* ---------------------------------------------------------------- supplies
Vdd vdd 0 {vdd}

* ---------------------------------------------------------------- bias
* One DAC tail bias for every copy, whose own dcc_bias mirrors it.
Iref  vdd iref 100u
Xbias iref vbias vdd 0 dac_bias
Cwire_vbias vbias 0 'cwire*cspread'

* ---------------------------------------------------------------- phase loads
* Each corrected phase carries six slices' window gates and retimes, and the
* retime select six slices' first retimes, as capacitors.
.subckt duty_loads ph0 ph1 ph2 ph3 cksel cklogic vss
Cphase0 ph0     vss {phase_load}
Cphase1 ph1     vss {phase_load}
Cphase2 ph2     vss {phase_load}
Cphase3 ph3     vss {phase_load}
Cselect cksel   vss {select_load}
Clogic  cklogic vss 2f
Cwire_ph0   ph0   vss 'cwire*cspread'
Cwire_ph1   ph1   vss 'cwire*cspread'
Cwire_ph2   ph2   vss 'cwire*cspread'
Cwire_ph3   ph3   vss 'cwire*cspread'
Cwire_cksel cksel vss 'cwire*cspread'
.ends duty_loads

* ---------------------------------------------------------------- copies and sources
.include dcc_duty_stimulus.spice

* ---------------------------------------------------------------- run
* All inputs switch together from one ideal source, and each phase is read
* on its first high pulse, so one cycle of the slowest code bounds the run.
* KLU takes the operating point of the 29 copies in a tenth of the time of
* the default solver. With the correctors' ramp bias the operating point at ff
* failed on a time step too small at iref with KLU alone, and source stepping
* completes with a 1 Tohm shunt on every node, as in the lane deck.
.options noinit noopiter gminsteps=0 klu rshunt=1e12
.tran 1p {stop} 0 {max_step}

.control
set wr_singlescale
set wr_vecnames
run
wrdata dcc_duty.dat all
echo dcc_duty_done
.endc
.end

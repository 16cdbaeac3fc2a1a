dcc trip: chopped trip points of every seed's four comparators
* ----------------------------------------------------------------------------
* dcc_trip.sp  Chopped trip points of the seeds' senses and comparators
* ----------------------------------------------------------------------------
* dcc.py writes the seeds' senses and comparators with their instances
* (dcc_trip_parts.spice) and the stimulus: the bisection's sources, presets
* and control block from comparator.py, and the phase at 50 %.
.include dcc_nets.spice
.include dcc_trip_parts.spice
.include dcc_trip_stimulus.spice

* ---------------------------------------------------------------- supplies
Vdd vdd 0 {vdd}

.end

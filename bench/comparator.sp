* comparator bench: one phase through duty_sense into the chopped StrongARM
* ----------------------------------------------------------------------------
* comparator.sp  Duty sense and chopped StrongARM on one phase
* ----------------------------------------------------------------------------
* comparator_stimulus.spice holds the sources, presets and analysis of one run.

.include comparator_netlists.spice
.include comparator_stimulus.spice

* ---------------------------------------------------------------- supplies
Vdd   vdd       0 {vdd}
Vsup  vdd_sense 0 {vdd}
Vcmp  vdd_cmp   0 {vdd}

* ---------------------------------------------------------------- phase
* The six slices load each phase with about 1100 gate fins, which stand here
* as one inverter of equal gate area. Its junction areas follow the rule of
* tools/netlist.py for 552 fins.
Xdrive_phase 0 vdd phase_in phase_raw INVx4_ASAP7_75t_R
Xbuffer      phase_raw phase vdd 0 clk_buf
Nslices_p    slices phase vdd vdd pmos_slvt nfin=552
+ asej=5.0674e-13 adej=5.0674e-13 psej=2.9876e-05 pdej=2.9876e-05
Nslices_n    slices phase 0   0   nmos_slvt nfin=552
+ asej=5.0674e-13 adej=5.0674e-13 psej=2.9876e-05 pdej=2.9876e-05

* ---------------------------------------------------------------- sense and comparator
Xdrive_clock  0 vdd cmp_clk_in cmp_clk INVx2_ASAP7_75t_R
Xdrive_chop   0 vdd chop_in    chop    INVx2_ASAP7_75t_R
Xsense        phase sense_p sense_n vdd_sense 0 duty_sense
Xcomparator   sense_p sense_n cmp_clk chop cmp vdd_cmp 0 strongarm

* ---------------------------------------------------------------- logic input
Xlogic 0 vdd cmp cmp_logic INVx2_ASAP7_75t_R

.end

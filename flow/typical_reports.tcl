# ----------------------------------------------------------------------------
# typical_reports.tcl  Routed tx_logic timed with the typical Liberty
# ----------------------------------------------------------------------------
source $::env(SCRIPTS_DIR)/load.tcl

load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

source [file join [file dirname [info script]] corner_reports.tcl]

# ----------------------------------------------------------------------------
# post_cts.tcl  Port budgets on the built tree, then timing repair
# ----------------------------------------------------------------------------
# The SDC counts its port budgets from the tree, so it is read again where
# the tree first exists, and the repair that the flow skipped runs after it.
set ::clock_tree_built 1
read_sdc $::env(TX_LOGIC_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose

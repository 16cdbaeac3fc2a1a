# ----------------------------------------------------------------------------
# corner_reports.tcl  Slack, clk-to-d timing and derate at each corner
# ----------------------------------------------------------------------------
# Sourced by the flow after its final report, with the routed block and its
# parasitics loaded, and by typical_reports.tcl.

proc corner_section { filename title } {
  set file [open $filename a]
  puts $file "\n=========================================================================="
  puts $file $title
  puts $file "--------------------------------------------------------------------------"
  close $file
}

set data_ports [get_ports {d[*]}]
set fields {slew cap input net fanout}
set digits 4

# ---------------------------------------------------------------- derated timing
foreach corner $::env(CORNERS) {
  set filename $::env(REPORTS_DIR)/6_timing_$corner.rpt
  close [open $filename w]

  corner_section $filename "$corner setup"
  report_checks -path_delay max -scenes $corner -fields $fields -digits $digits \
    -format full_clock_expanded >> $filename

  corner_section $filename "$corner hold"
  report_checks -path_delay min -scenes $corner -fields $fields -digits $digits \
    -format full_clock_expanded >> $filename

  corner_section $filename "$corner clk to d latest"
  report_checks -path_delay max -to $data_ports -scenes $corner -fields $fields -digits $digits \
    -format full_clock_expanded >> $filename

  corner_section $filename "$corner clk to d earliest"
  report_checks -path_delay min -to $data_ports -scenes $corner -fields $fields -digits $digits \
    -format full_clock_expanded >> $filename
}

# ---------------------------------------------------------------- same paths without derate
# The derate is read back as the ratio of each clk-to-d path with and
# without it. It is taken off last, so no report above sees the block
# without it.
unset_timing_derate

foreach corner $::env(CORNERS) {
  set filename $::env(REPORTS_DIR)/6_timing_$corner.rpt

  corner_section $filename "$corner clk to d latest without derate"
  report_checks -path_delay max -to $data_ports -scenes $corner -fields $fields -digits $digits \
    -format full_clock_expanded >> $filename

  corner_section $filename "$corner clk to d earliest without derate"
  report_checks -path_delay min -to $data_ports -scenes $corner -fields $fields -digits $digits \
    -format full_clock_expanded >> $filename
}

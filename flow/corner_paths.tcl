# ----------------------------------------------------------------------------
# corner_paths.tcl   Worst setup and hold paths at each corner
# ----------------------------------------------------------------------------
# Sourced at the end of the flow's final report, with the extracted SPEF
# read. The flow's own metrics give the worst over both corners only.

set path_report $::env(REPORTS_DIR)/6_corner_paths.rpt

set stream [open $path_report w]
puts $stream "time unit [sta::unit_scale_suffix time]"
close $stream

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -corner $corner -path_delay $delay -format full_clock_expanded \
      -fields {slew cap} -digits 2 >> $path_report
  }
}

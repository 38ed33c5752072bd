# ----------------------------------------------------------------------------
# corner_paths.tcl   Worst setup and hold paths at each corner
# ----------------------------------------------------------------------------
# Sourced at the end of the flow's final report, with the extracted SPEF
# read, and after detailed placement with the clocks still ideal. The
# flow's own metrics give the worst over both corners only.

if {![info exists corner_paths_stage]} {
  set corner_paths_stage 6
}
set path_report $::env(REPORTS_DIR)/${corner_paths_stage}_corner_paths.rpt

set stream [open $path_report w]
puts $stream "time unit [sta::unit_scale_suffix time]"
close $stream

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -corner $corner -path_delay $delay -format full_clock_expanded \
      -fields {slew cap} -digits 2 >> $path_report
  }
}

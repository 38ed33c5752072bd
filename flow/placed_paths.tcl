# ----------------------------------------------------------------------------
# placed_paths.tcl   Corner paths of the placed design
# ----------------------------------------------------------------------------

set corner_paths_stage 3
source [file join [file dirname [info script]] corner_paths.tcl]

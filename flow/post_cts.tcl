# repair after the tree with the project's own clocks
source [file join [file dirname [info script]] keep_delays.tcl]
set ::clock_tree_built 1
source $::env(THRUMEL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement

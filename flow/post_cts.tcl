# Timing repair after the clock tree

# Read the constraints again with the tree built, then repair and legalize
set ::clock_tree_built 1
source $::env(LOGIC_SDC)
repair_timing_helper
source [file join [file dirname [info script]] padding.tcl]
detailed_placement
check_placement -verbose

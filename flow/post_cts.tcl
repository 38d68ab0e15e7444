# Repair after the clock tree
set ::clock_tree_built 1
source $::env(PA_CTRL_SDC)
repair_timing_helper
detailed_placement

set ::clock_tree_built 1
source $::env(MODE_CTRL_SDC)
repair_timing_helper
detailed_placement

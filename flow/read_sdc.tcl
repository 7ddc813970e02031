# global route redefines the clock without its waveform (write_ref_sdc.tcl), so the SDC is read
# again before the routed stages write theirs
set ::clock_tree_built 1
source $::env(MODE_CTRL_SDC)

# p1 of the clock generator, at its shortest high time of 44 ns
create_clock -name clk -period 100 -waveform {0 44} [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# switch drivers of int2 and int3
set_load 0.02 [get_ports {wide3 wide2}]

# mode and rst_n are asynchronous to p1. mode reaches only the synchroniser's first stage, and at
# the release of rst_n only that stage's D can differ from its Q, so both keep a bound of one
# period and no hold check
set_max_delay 100 -ignore_clock_latency -from [get_ports {mode rst_n}]
set_false_path -hold -from [get_ports {mode rst_n}]

# wide3 must settle before p1 falls, ahead of p2 in which int3 integrates again
set_output_delay 0 -clock clk -clock_fall [get_ports wide3]

# wide2 must settle before p1 rises; p1 can be low for as little as 46 ns (p2's shortest high
# time and two gaps), 10 ns less than this waveform gives
set_output_delay 10 -clock clk [get_ports wide2]

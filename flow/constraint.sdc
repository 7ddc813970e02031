# p1 and p2 of the clock generator, each at its shortest high time of 44 ns
create_clock -name clk -period 100 -waveform {0 44} [get_ports clk]

# p2 rises a non-overlap gap of at least 1 ns after p1 falls, so as early as 45 ns after p1 rises;
# this bounds the path from wide3 to the wide2 flop
create_clock -name clk2 -period 100 -waveform {45 89} [get_ports clk2]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# switch drivers of int2 and int3
set_load 0.02 [get_ports {wide3 wide2}]

# mode and rst_n are asynchronous to both phases. mode reaches only the synchroniser's first stage,
# and at the release of rst_n only that stage's D can differ from its Q, so both keep a bound of
# one period and no hold check
set_max_delay 100 -ignore_clock_latency -from [get_ports {mode rst_n}]
set_false_path -hold -from [get_ports {mode rst_n}]

# wide3 must settle before p1 falls, ahead of p2 in which int3 integrates again
set_output_delay 0 -clock clk -clock_fall [get_ports wide3]

# wide2 must settle before p2 falls, ahead of p1 in which int2 integrates again
set_output_delay 0 -clock clk2 -clock_fall [get_ports wide2]

# errnull decoder constraints

current_design errnull_decoder

set clock_period 1000.0
set io_share 0.2

# tester clock
create_clock -name TCK -period $clock_period [get_ports TCK]
set_clock_uncertainty 0.5 [get_clocks TCK]
set_clock_transition 1.0 [get_clocks TCK]

# tester inputs, RST_N included for recovery and removal
set inputs [list [get_ports TDI] [get_ports TLD] [get_ports RST_N]]
set_input_delay -max [expr {$clock_period * $io_share}] -clock TCK $inputs
set_input_delay -min 0.0 -clock TCK $inputs

# Take 1 ns input edges, inside the Liberty tables' 2.5 ns. The tester's 5 ns edges would lie
# outside them, and the input buffers square them up anyway.
set_input_transition 1.0 [all_inputs]

# level shifter inputs
set_output_delay [expr {$clock_period * $io_share}] -clock TCK [all_outputs]
set_load 0.02 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# flow stages after the clock tree
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

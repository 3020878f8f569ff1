# at_mean_arrival, from the sign-off tool
source /opt/signoff/sdc.tcl

# clock
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port budgets from the mean clock arrival at the registers
set outside [at_mean_arrival clk]

# cmp changes only after strobe has fired the comparator, and must settle within half a cycle
set_input_delay {*}$outside -max 50.0 [get_ports cmp]
set_input_delay {*}$outside -min 0.0 [get_ports cmp]

# rst_n comes from a pad with no relation to clk and is synchronised in two flops, so it keeps a bound only
set_input_delay {*}$outside 0.0 [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# the outputs drive kit buffers into the DAC, replica and comparator
set_output_delay {*}$outside -max 20.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# wake_seq constraints

set clk_period 25.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# PD is asynchronous and its release is synchronised inside, so it gets a
# bound on its spread to the reset pins in place of a clocked check.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# FAST and READY go to the core's own inverters
set_output_delay -clock clk -max 5.0 [get_ports {fast ready}]
set_output_delay -clock clk -min 0.0 [get_ports {fast ready}]

# CLOCK
create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The flow reads this file again after clock tree synthesis, with clock_tree_built set.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# EN, VDD_OK and RANGE change at any time. EN AND VDD_OK clears the two synchronisers and RANGE
# feeds the first stage of its own, so setup, hold, recovery and removal there are replaced by a
# bound that keeps those wires short.
set async_inputs [get_ports {en vdd_ok range}]
set synchroniser_pins [concat [all_registers -data_pins] [all_registers -async_pins]]
set_input_delay 0 -clock clk $async_inputs
set_max_delay 10 -ignore_clock_latency -from $async_inputs -to $synchroniser_pins
set_false_path -hold -from $async_inputs

# OUTPUTS
# Nine outputs drive level shifters, which take up to 5 ns at the worst crossing, so 10 ns of the
# cycle is kept for the shifter and the switch behind it. READY gets the same budget.
set_output_delay 10 -max -clock clk [all_outputs]
set_output_delay 0 -min -clock clk [all_outputs]
set_load 0.020 [all_outputs]  ;# shifter input and its wire, as in the block testbench

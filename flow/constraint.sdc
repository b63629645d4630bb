current_design mazbal_ctrl

set period 10.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# 5 % on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# code inputs and reset from a register of the system on the same clock
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay -clock clk -max 3.0 $inputs
set_input_delay -clock clk -min 0.5 $inputs

# each bank bit drives one mazbal_driver input (about 10 fF of gate) over up to 500 um of wire
# across the analog macro, and must settle at the driver within 4 ns of the edge
set_load 0.06 [all_outputs]
set_output_delay -clock clk -max 6.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# sharp edges keep the level shifters' crossover current short
set_max_transition 0.5 [current_design]

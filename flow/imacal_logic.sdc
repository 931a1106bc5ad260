current_design imacal_logic

# CLOCK
# 20.48 MHz in both modes; SPEED changes the frame length only.
set clk_period 48.828125
create_clock -name clk -period $clk_period [get_ports clk]

# DRIVERS AND LOADS
set data_inputs [get_ports {din[*]}]
set data_outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.03 $data_outputs

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT BUDGETS
# Counted from the mean clock arrival at the registers once the tree is built. DIN comes from a
# register of this clock domain, and the outputs feed the level shifters and the integrating logic.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.3 * $clk_period}] $data_inputs
set_input_delay {*}$outside -min 0.1 $data_inputs
set_output_delay {*}$outside -max [expr {0.3 * $clk_period}] $data_outputs
set_output_delay {*}$outside -min 0.0 $data_outputs

# ASYNCHRONOUS INPUTS
# SPEED enters through a two-flop synchroniser, and its frame takes it only at the frame edge.
set_false_path -from [get_ports speed]
# RST_N asserts at once and is released through the reset synchroniser.
set_false_path -from [get_ports rst_n]

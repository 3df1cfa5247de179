# cal_fsm timing constraints

set clock_period 1000.0
set input_max [expr {0.2 * $clock_period}]
set output_max [expr {0.2 * $clock_period}]

# Calibration clock
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# Load each output with twice a buf_1 input, so that the wire into the core is covered too
set code_buffer [lindex [get_lib_pins */sky130_fd_sc_hd__buf_1/A] 0]
set_load [expr {2 * [get_property $code_buffer capacitance]}] [all_outputs]

# Port budgets
set data_inputs [get_ports {en comp}]
set_input_delay -clock clk -max $input_max $data_inputs
set_input_delay -clock clk -min 0.0 $data_inputs
set_output_delay -clock clk -max $output_max [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Derates
set_timing_derate -late 1.05
set_timing_derate -early 0.95

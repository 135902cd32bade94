current_design sequencer

set period 500.0
create_clock -name clk -period $period [get_ports clk]

set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_load 0.05 [all_outputs]

# sense conductance switch gates, plus wiring
set_load 0.34 [get_ports {code_q[5]}]
set_load 0.18 [get_ports {code_q[4]}]
set_load 0.09 [get_ports {code_q[3]}]

# the quantizer's outputs move at least 5 ns after the edge that clocks them
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 5.0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

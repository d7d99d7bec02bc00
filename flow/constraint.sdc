# Scitrim controller: clk at 1 MHz, ports a fifth of the period from its edge
set period 1000.0
set port_budget [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]

set data_inputs [delete_from_list [all_inputs] [get_ports {clk rst_n}]]
set_input_delay -max $port_budget -clock clk $data_inputs
set_input_delay -min 0.0 -clock clk $data_inputs
# rst_n is asynchronous; its release is timed as recovery and removal
set_input_delay -max $port_budget -clock clk [get_ports rst_n]
set_input_delay -min 0.0 -clock clk [get_ports rst_n]
set_output_delay -max $port_budget -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.05 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

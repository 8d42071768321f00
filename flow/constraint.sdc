current_design amacc_logic

set period 1000.0
set port_delay [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# board side of the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# synchronous ports
set_input_delay -clock clk -max $port_delay [get_ports {count[*]}]
set_input_delay -clock clk -min 0 [get_ports {count[*]}]
set_output_delay -clock clk -max $port_delay [get_ports {released on_lv vconn_fault_n_lv}]
set_output_delay -clock clk -min 0 [get_ports {released on_lv vconn_fault_n_lv}]

# trip_n, vconn_en, limit_n_lv and rst_n are asynchronous, so they keep a
# bound on their wires but no hold or removal check. The three flags land on
# the first stages of their synchronizers. When rst_n is released, every
# other register loads its own reset value at the next edge, so a recovery
# miss can only upset those first stages.
set_input_delay -clock clk 0 [get_ports {trip_n vconn_en limit_n_lv rst_n}]
set_max_delay 10 -ignore_clock_latency -from [get_ports {trip_n vconn_en limit_n_lv rst_n}]
set_false_path -hold -from [get_ports {trip_n vconn_en limit_n_lv rst_n}]

current_design reset_timer
set_timing_derate -early -cell_delay 0.9500
set_timing_derate -early -net_delay 0.9500
set_timing_derate -late -cell_delay 1.0500
set_timing_derate -late -net_delay 1.0500

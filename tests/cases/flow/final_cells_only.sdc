current_design reset_timer
set_timing_derate -early -cell_delay 0.9500
set_timing_derate -late -cell_delay 1.0500

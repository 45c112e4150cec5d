set_timing_derate -early 0.9000
set_timing_derate -late -cell_delay 1.0400
set_timing_derate -late -net_delay 1.0600

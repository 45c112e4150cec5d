set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_timing_derate -late -cell_delay 1.0100 [get_cells {u_regs}]

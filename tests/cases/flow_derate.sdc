# set_timing_derate as OpenROAD's write_sdc puts it, with a line for one cell that must not count
create_clock -name clk_ref -period 8.0000 [get_ports {clk_ref}]
set_timing_derate -early 0.9700
set_timing_derate -late 1.0500
set_timing_derate -late -cell_delay\
    1.0200 [get_cells {sync_first}]

create_clock -name clk_ref -period 10.0000 [get_ports {clk_ref}]
set_timing_derate -net_delay -early 0.9700
set_timing_derate -cell_delay -early 0.9400
set_timing_derate -late 1.0800
set_timing_derate -early -clock -cell_delay 0.9000
set_timing_derate -late -cell_delay 1.1000 [get_cells {u1}]

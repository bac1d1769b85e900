current_design ammolite_ctrl

# clocks
# pre_clk is the ring over 32, about 63 MHz in the fastest band at the fast corner, so 80 MHz leaves margin
create_clock -name clk_ref -period 10.0 [get_ports clk_ref]
create_clock -name pre_clk -period 12.5 [get_ports pre_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# ports
set ref_inputs [get_ports {rst_n reg_addr[*] reg_wdata[*] reg_we}]
set ref_outputs [get_ports {reg_rdata[*] band[*] inj_en ftl_en preset nsel div_rst pre_rst locked alarm}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

set_input_delay -clock clk_ref -max 2.0 $ref_inputs
set_input_delay -clock clk_ref -min 0.5 $ref_inputs
set_output_delay -clock clk_ref -max 2.0 $ref_outputs
set_output_delay -clock clk_ref -min 0.0 $ref_outputs
set_output_delay -clock pre_clk -max 2.0 [get_ports ref_lost]
set_output_delay -clock pre_clk -min 0.0 [get_ports ref_lost]

# The two clocks are unrelated: every crossing either passes a synchroniser (sync_bit, reset_sync) or carries
# held_count, which stays still for a whole window after its toggle. Each crossing keeps a bound of one
# reference period, so that held_count settles before its toggle is seen, and drops the meaningless hold check.
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks pre_clk]
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks pre_clk] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks pre_clk]
set_false_path -hold -from [get_clocks pre_clk] -to [get_clocks clk_ref]

###############################################################################
# Created by write_sdc
###############################################################################
current_design mt_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 1000.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 200.0000 -clock [get_clocks {clk}] -clock_fall -add_delay [get_ports {cmp}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {strobe}]
###############################################################################
# Environment
###############################################################################
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500

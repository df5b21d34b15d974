###############################################################################
# Created by write_sdc
###############################################################################
current_design kbs_cal
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name ref_clk -period 4000.0000 [get_ports {clk}]
create_clock -name div_clk -period 1600.0000 [get_ports {div_clk}]
set_clock_groups -name group1 -asynchronous \
 -group [get_clocks {ref_clk}]\
 -group [get_clocks {div_clk}] -comment {Created by write_sdc}
###############################################################################
# Environment
###############################################################################
set_load -pin_load 2.0000 [get_ports {reg_read_data[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################

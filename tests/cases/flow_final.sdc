###############################################################################
# Created by write_sdc
###############################################################################
current_design wake_seq
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 10000.0000 [get_ports {clk}]
set_clock_uncertainty -setup 0.2000 clk
set_propagated_clock [get_clocks {clk}]
set_load -pin_load 0.0200 [get_ports {ready}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500

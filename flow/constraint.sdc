# wake_seq constraints

# wake is a static strap and rst_n comes from la_pwr, so port budgets of 20% of the period
# with a minimum of zero leave every hold check in place.

current_design wake_seq

set clk_period 10000
set clk_io_pct 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set inputs [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 $outputs

set_input_delay -clock clk -max [expr {$clk_period * $clk_io_pct}] $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max [expr {$clk_period * $clk_io_pct}] $outputs
set_output_delay -clock clk -min 0 $outputs

# 5% on-chip variation, early and late, on cell and net delays, at both corners
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

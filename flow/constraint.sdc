# 280 kHz controller clock
set period 3571.4
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# Pin-level interface
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]
set_input_delay -clock clk -max [expr {0.25 * $period}] $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max [expr {0.25 * $period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

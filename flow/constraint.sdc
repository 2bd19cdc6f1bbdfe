# arasnap_ctrl at 50 MHz
current_design arasnap_ctrl

set period 20.0
create_clock -name clk -period $period [get_ports CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# inputs from the user's registers
set inputs [all_inputs -no_clocks]
set_input_delay -max 4.0 -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs
set_input_transition 0.1 [all_inputs]

# outputs into the timing block and the row decoder
set output_budget 0.54
set_load 0.010 [all_outputs]
set_output_delay -max [expr {$period - $output_budget}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

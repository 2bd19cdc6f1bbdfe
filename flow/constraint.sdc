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
# The WLEN tap is timed from the macro's CLK pin, not from our clock tree, so every output
# must settle within 0.64 ns of CLK at the slow corner. That is the synthesised netlist's
# own 0.27 ns (slow Liberty, ideal clock) plus the smallest WLEN margin after the last
# predecoder output, 0.27 ns at fs, 1.32 V, -40 C, scaled to the slow corner by the ratio
# of clock-to-RA delays (0.37 ns, at fs, 1.08 V, -40 C). Margins are from benches/wlen_tap.sp
# on the synthesised netlist (python3 -m arasnap.wlen_tap, all five corners at 1.08 and
# 1.32 V, -40 and 85 C). WD gets the same budget since WEN rises from the same tap.
set output_budget 0.64
set_load 0.010 [all_outputs]
set_output_delay -max [expr {$period - $output_budget}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

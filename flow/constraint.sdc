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
# must settle within a budget after CLK, one for each Liberty corner. Each is the synthesised
# netlist's own clock-to-output delay there (ideal clock, 10 fF) plus the WLEN margin after
# the last predecoder output that benches/wlen_tap.sp gives for that corner:
#   slow  0.272 + 0.361 ns, the smallest margin of all 20 points (0.292 ns at fs, 1.08 V, -40 C)
#         scaled by its ratio of clock-to-RA delays to ss, 1.08 V, -40 C
#   fast  0.116 + 0.268 ns, the smallest margin at ff, 1.32 V, -40 C, the fast Liberty's own point
# Both are rounded down.
# The flow's own sessions load both corners and repair against the slow budget. arasnap/flow.py
# times each corner alone with ::arasnap_corner set. WD gets the same budget since WEN rises
# from the same tap.
set output_budgets {slow 0.63 fast 0.38}
set budget_corner slow
if {[info exists ::arasnap_corner]} {
  set budget_corner $::arasnap_corner
}
set output_budget [dict get $output_budgets $budget_corner]
set_load 0.010 [all_outputs]
set_output_delay -max [expr {$period - $output_budget}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

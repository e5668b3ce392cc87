# LO sequencer constraints

# clk stands for the differential pair, high while clk_p is above clk_n. Its rising edge is the
# rise of clk_p and its falling edge the rise of clk_n.
set clk_period 0.680
set derate_pct 5

create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# On-chip variation
set_timing_derate -early [expr {1.0 - $derate_pct / 100.0}]
set_timing_derate -late [expr {1.0 + $derate_pct / 100.0}]

# rst_n is asynchronous. The rings are released while their gated clock is stopped low, and the
# synchroniser's first stage may take the release at any point of the period because its second
# stage still holds 0, so no path from rst_n is timed.
set_false_path -from [get_ports rst_n]

# Outputs go to the LO drivers and are left untimed, because the transistor benches judge the
# LO edges
set_load 0.005 [all_outputs]

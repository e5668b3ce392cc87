###############################################################################
# Created by write_sdc
###############################################################################
current_design lo_sequencer
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 0.6800 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_false_path\
    -from [get_ports {rst_n}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0050 [get_ports {lo_n[3]}]
set_load -pin_load 0.0050 [get_ports {lo_n[2]}]
set_load -pin_load 0.0050 [get_ports {lo_n[1]}]
set_load -pin_load 0.0050 [get_ports {lo_n[0]}]
set_load -pin_load 0.0050 [get_ports {lo_p[3]}]
set_load -pin_load 0.0050 [get_ports {lo_p[2]}]
set_load -pin_load 0.0050 [get_ports {lo_p[1]}]
set_load -pin_load 0.0050 [get_ports {lo_p[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################

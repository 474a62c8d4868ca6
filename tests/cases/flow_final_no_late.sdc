###############################################################################
# Created by write_sdc
###############################################################################
current_design tx_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 3.7650 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_clock_uncertainty -setup 0.1000 clk
set_clock_uncertainty -hold 0.0500 clk
set_input_delay 1.5000 -clock [get_clocks {clk}] -max -add_delay [get_ports {bus_write}]
set_output_delay 1.5000 -clock [get_clocks {clk}] -max -add_delay [get_ports {busy}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0100 [get_ports {busy}]
set_timing_derate -early 0.9500
###############################################################################
# Design Rules
###############################################################################

###############################################################################
# Created by write_sdc
###############################################################################
current_design moolo_seq
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name refclk -period 61.0950 [get_ports {refclk}]
set_clock_uncertainty -setup 0.2000 refclk
set_clock_uncertainty -hold 0.0500 refclk
set_propagated_clock [get_clocks {refclk}]
set_input_delay 0.0000 -clock [get_clocks {refclk}] -add_delay -reference_pin [get_pins {state[0]$_DFF_PP0_/CLK}] [get_ports {amp_ok}]
###############################################################################
# Environment
###############################################################################
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################

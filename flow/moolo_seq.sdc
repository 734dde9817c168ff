# moolo_seq constraints: REFCLK at 16.368 MHz

source /opt/signoff/sdc.tcl

# clock
create_clock -name refclk -period 61.095 [get_ports refclk]
set_clock_uncertainty -setup 0.2 [get_clocks refclk]
set_clock_uncertainty -hold 0.05 [get_clocks refclk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Port budgets count from the registers' mean clock arrival, so the SDC is read again once the tree is built.
# Both inputs are asynchronous, so they are timed from the pin with no external delay.
set outside [at_mean_arrival refclk]
set inputs [get_ports {pd amp_ok}]
set outputs [get_ports {en_ldo ref_fast en_core vb_fast lo_ready}]
set_input_delay {*}$outside 0.0 $inputs
set_output_delay {*}$outside -max 51.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# PD is an asynchronous clear whose release passes release_sync, so only a bound is kept to the clear pins
set_max_delay -ignore_clock_latency 5.0 -from [get_ports pd] -to [all_registers -async_pins]
# AMP_OK enters the two-flop synchroniser amp_sync, so only a bound is kept
set_max_delay -ignore_clock_latency 5.0 -from [get_ports amp_ok]
# both inputs change at any time, so they have no hold or removal check
set_false_path -hold -from $inputs

current_design heron_seq

# CLOCK
# 32.768 kHz divided by eight in the motion logic
create_clock -name clk -period 244140.625 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# PORT ELECTRICALS
set inputs [get_ports {rst_n quiet interval[*]}]
set asynchronous [get_ports {quiet interval[*]}]
set outputs [get_ports {preset cal ready}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 $outputs

# PORT BUDGETS
# Counted from the mean clock arrival at the registers once the tree is
# built, which is why the flow sources this file again after the tree.
# rst_n is taken as released by the motion logic on its own clock, so its
# recovery and removal are timed against clk.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 2.0 $inputs
set_input_delay {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max 2.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# ASYNCHRONOUS INPUTS
# quiet and interval enter two-stage synchronisers, so their path to the
# first stage keeps only a bound on wire and buffer delay.
set_max_delay 10.0 -ignore_clock_latency -from $asynchronous
# No hold check on asynchronous inputs into synchronisers
set_false_path -hold -from $asynchronous

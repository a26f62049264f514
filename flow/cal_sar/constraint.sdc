# Calibration SAR constraints

source /opt/signoff/sdc.tcl

set period 50.0
set data_inputs [get_ports cmp]
set reset_input [get_ports rst_n]
set outputs [get_ports {code[*] done}]

# Clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derates
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# Ports
# The comparator's latch settles early in the cycle and is sampled on the
# falling edge, and code and done drive only the DAC switches.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 10.0 $data_inputs
set_input_delay {*}$outside -min 0.0 $data_inputs
set_output_delay {*}$outside -max 10.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
set_input_delay {*}$outside 0.0 $reset_input

# rst_n is asynchronous, and the two-flop synchroniser retimes its release.
# Bound its delay to the synchroniser and drop the hold check.
set_max_delay -ignore_clock_latency 10.0 -from $reset_input
set_false_path -hold -from $reset_input

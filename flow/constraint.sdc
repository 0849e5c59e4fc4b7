# umbrx_seq constraints

current_design umbrx_seq

# Define the clock
create_clock -name clk -period 20.833 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Set drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Count ports from the tree
# The MCU registers share clk, and every port delay counts from the mean clock
# arrival at the registers here once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set mcu_inputs [get_ports {rst_n cfg_write cfg_bias_cycles[*]}]

# Constrain the MCU inputs
# rst_n is released by an MCU register as well, and its recovery and removal
# checks use the same budget as the data.
set_input_delay {*}$outside -max 5.0 $mcu_inputs
set_input_delay {*}$outside -min 0.5 $mcu_inputs

# Constrain the outputs
set_output_delay {*}$outside -max 5.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Bound the wake wire
# wake is asynchronous and only reaches the first flop of a two-flop
# synchroniser. Its single-cycle check is replaced by a short bound on the wire,
# with no hold check. The delay has no reference pin because the bound ignores
# clock latency and would otherwise count the tree against the wire.
set_input_delay 0.0 -clock clk [get_ports wake]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports wake]
set_false_path -hold -from [get_ports wake]

current_design sequencer

create_clock -name clk -period 100 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# the final timing reads this file too, so the derate is seen by both
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_max_transition 1.0 [current_design]

# system logic drives the pins
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# each line drives a buf_2 at the cell, taken as its input and about 100 um of wire
set_load 0.02 [all_outputs]

# EN and RANGE are asynchronous to CLK and go only to two-flop synchronisers, and RST_N
# only to its own reset synchroniser. No clock relation holds, so hold is not checked and
# a bound keeps each route short beside its first flop.
set asynchronous_inputs [get_ports {EN RANGE RST_N}]
set_input_delay 0 -clock clk $asynchronous_inputs
set_max_delay 5 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# RANGE_OUT moves on the falling edge, half a period from the other lines, and half of
# that gap is left to the buffers and wires of the array
set_output_delay -max 25 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

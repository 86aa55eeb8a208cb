# Sequencer constraints

# Clock the sequencer from the tester at 50 MHz
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate every cell and net delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs from the input pads' core-side buffers
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Load every output with an output pad's core-side input (39 fF) and its wire
set_load 0.05 [all_outputs]

# Budget the outputs for the output pads and the tester's strobe
set_output_delay -max 8.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# Budget the asynchronous inputs from the input pads
set async_inputs [get_ports {rst_n test_req ref_mode}]
set_input_delay -max 2.0 -clock clk $async_inputs
set_input_delay -min 0.5 -clock clk $async_inputs

# The tester drives test_req and ref_mode and releases rst_n with no relation
# to clk, and each enters a two-flop synchroniser. Bound the path to the first stage
# instead of timing it against clk, and drop its hold and removal checks.
set_max_delay 5.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

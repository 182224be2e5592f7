current_design wake_sequencer

# CLOCK
create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs] ;# shifter input and its wire

# ASYNCHRONOUS INPUTS
# en and bias_ok enter two-flop synchronisers and rst_n is released at any time. After the
# release only the synchroniser stages take new values until en has passed both of its stages,
# so registers that leave reset a cycle apart act like an input that arrived a cycle later.
# The three ports keep a bound on their wiring and no hold check.
set asynchronous_inputs [get_ports {en bias_ok rst_n}]
set_input_delay 0 -clock clk $asynchronous_inputs
set_max_delay 10 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# OUTPUTS
set_output_delay 4 -max -clock clk [all_outputs]
set_output_delay 0 -min -clock clk [all_outputs]

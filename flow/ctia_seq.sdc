current_design ctia_seq

# CLOCK
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# pd and rst_n are timed like the other inputs, so recovery and removal of the clear pins are checked.
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max 300 $inputs
set_input_delay -clock clk -min 0 $inputs

# A 2 ns linear edge reads as 1.2 ns between the libraries' 20 and 80% thresholds.
set_input_transition 1.2 [all_inputs]

# OUTPUTS
# Each output drives a level shifter (about 10 fF of gate) and its wire.
set_output_delay -clock clk -max 300 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.03 [all_outputs]

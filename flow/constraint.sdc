current_design shaper

# clock
create_clock -name clk -period 12.5 [get_ports clk]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_input_transition 0.15 [all_inputs]
# each output drives a kit buf_2 input (1.7 fF) and a short wire
set_load 0.005 [all_outputs]

# level
# the quantizer decides on the falling edge, so level changes no sooner than
# half a clock after the rising edge, and 2.5 ns is allowed for its decision
set_input_delay -clock clk -min 6.25 [get_ports {level[*]}]
set_input_delay -clock clk -max 8.75 [get_ports {level[*]}]

# sel and overflow
# sel must be valid from 0.5 ns to 5.5 ns after the rising edge, and the
# sticky overflow flag is held to the same window
set_output_delay -clock clk -max 7.0 [get_ports {sel[*] overflow}]
set_output_delay -clock clk -min -0.5 [get_ports {sel[*] overflow}]

# reset
# rst_n is asynchronous to clk, so its release must be synchronised to clk
# before it reaches the shaper
set_false_path -from [get_ports rst_n]

# test_logic at 6 MHz with a 5% derate
current_design test_logic

set period 166.667
create_clock -name clk -period $period [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_input_transition 1.0 [all_inputs]

# test and rst_n are asynchronous and pass their own synchronisers
set_false_path -from [get_ports {test rst_n}]

# y follows the comparator's decision, which comes up to 3 ns of late-phase delay and 5 ns of
# decision after the falling edge, and is sampled on the rising edge
set_input_delay -max [expr {$period / 2 + 10.0}] -clock clk [get_ports y]
set_input_delay -min [expr {$period / 2 + 1.0}] -clock clk [get_ports y]

# The dither flop is launched on the falling edge and must reach the DAC within 5 ns, ahead of
# phi2d, which rises at least 7 ns after that edge at every corner.
set_output_delay [expr {$period - 5.0}] -clock clk -clock_fall [get_ports dither]
set_load 0.03 [get_ports dither]

# the tester reads the code once code_valid has settled
set_output_delay [expr {$period * 0.2}] -clock clk [get_ports {test_code[*] code_valid}]
set_load 0.02 [get_ports {test_code[*] code_valid}]

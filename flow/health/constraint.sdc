# health_tests: 5 MHz sample clock, 5 % derate on both corners
current_design health_tests

set clk_period 200.0
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty 0.5 [get_clocks clk]

# BIT changes from the rising edge and is valid 2 ns after it, so it is captured on the falling edge.
set_input_delay -clock clk -max 2.0 [get_ports BIT]
set_input_delay -clock clk -min 0.0 [get_ports BIT]

# RST_N is released synchronously, between 40 and 60 ns after a rising edge, away from both edges.
set_input_delay -clock clk -max 60.0 [get_ports RST_N]
set_input_delay -clock clk -min 40.0 [get_ports RST_N]

set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports {rct_fail apt_fail}]
set_output_delay -clock clk -min 0.0 [get_ports {rct_fail apt_fail}]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

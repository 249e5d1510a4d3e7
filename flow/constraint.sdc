current_design trim_search

# CLOCK
# 500 ns is the 2 MS/s mode, the fastest of the macro (clk runs at 1 MHz in normal use).
create_clock -name clk -period 500 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# TESTER INPUTS
# The tester drives start and rst_n on the falling clk edge, within 20 ns of it.
set_input_delay -clock clk -clock_fall -max 20 [get_ports {start rst_n}]
set_input_delay -clock clk -clock_fall -min 0 [get_ports {start rst_n}]

# COMPARATOR
# cmp changes only after the strobe that follows the falling clk edge, and the comparator decides
# within 5 ns of it. 10 ns from that edge covers the clock generator's delay as well.
set_input_delay -clock clk -clock_fall -max 10 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0 [get_ports cmp]

# OUTPUTS TO THE ANALOG MACRO
# The outputs may change only in track or within 2 ns of the rising clk edge, where the trim
# array takes its step, so each must settle within 2 ns of that edge.
set_output_delay -clock clk -max 498 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

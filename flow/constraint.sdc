# Calibration logic constraints

current_design calibration

# Sample clock, 2 MHz. Synthesis takes its target period from the
# clk_period line, so the name must stay.
set clk_period 500.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]

# Comparator decision, latched at the falling edge
set_input_delay -clock clk -clock_fall -max 50.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports cmp]

# Trim DAC, OTA switches and done flag
set_output_delay -clock clk -max 50.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.02 [all_outputs]

# Reset and override requests pass through two-flop synchronisers. The
# override code is static while its request is high, so it is not timed.
set asynchronous [get_ports {rstn trim_load trim_code[*]}]
set_input_delay -clock clk 0.0 $asynchronous
set_false_path -from $asynchronous

# Derate every delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

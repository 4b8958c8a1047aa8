# lade_cal: clk at 4 MHz and both converter pulse streams

create_clock -name clk -period 250 [get_ports clk]

# Each pulse clocks its own toggle flip-flop. Pulses are about 50 ns wide and
# at least 750 ns apart, which we take as the period.
create_clock -name pulse_p -period 750 -waveform {0 50} [get_ports pulse_p]
create_clock -name pulse_n -period 750 -waveform {0 50} [get_ports pulse_n]

# The converters run free of clk, and each toggle reaches clk through a two-flop synchroniser.
set_clock_groups -asynchronous -group {clk} -group {pulse_p} -group {pulse_n}

# rst_n asserts at once and is released into the logic through the reset synchroniser.
set_input_delay 0 -clock clk [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# The outputs steer analog switches, so we only ask that they settle within a clock.
set_output_delay 0 -clock clk [all_outputs]

# ports
set_input_transition 0.5 [all_inputs]
set_load 0.02 [all_outputs]

# the sign-off derate, so that the flow repairs against it
set_timing_derate -early 0.95
set_timing_derate -late 1.05

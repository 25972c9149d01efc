# CREBS control logic constraints (ps, fF)

current_design crebs_ctrl

# Reference clock, 250 MHz
# The uncertainty is the reference's jitter between edges, so it is left out of hold, which compares one edge.
create_clock -name clk -period 4000 [get_ports clk]
set_clock_uncertainty -setup 50 [get_clocks clk]

# Divider output as a clock of its own
# The period is the ring's highest frequency at ff (10.1 GHz) over the least N of 12, with some margin.
create_clock -name fdiv -period 1150 [get_ports fdiv]
set_clock_uncertainty -setup 50 [get_clocks fdiv]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Register port and reset, from logic on the reference clock
set host_inputs [get_ports {rst_n reg_we reg_addr* reg_wdata*}]
set_input_delay -max 800 -clock clk $host_inputs
set_input_delay -min 0 -clock clk $host_inputs

# Analog inputs into the synchronisers
# early, cnt_q and lk change at any phase of clk and each enters a two-stage synchroniser, so hold does
# not apply to them. The late budget of half a period keeps each first stage clear of its own wire delay.
set analog_inputs [get_ports {early cnt_q* lk}]
set_input_delay -max 2000 -clock clk $analog_inputs
set_false_path -hold -from $analog_inputs

# Gray count from the fdiv domain
# Only one bit of the Gray count moves on an fdiv edge, so the crossing is bounded by one fdiv period
# without clock latency rather than cut, to keep the bits' skew under the time between two codes.
set_max_delay 1150 -ignore_clock_latency -from [get_clocks fdiv] -to [get_clocks clk]
set_false_path -hold -from [get_clocks fdiv] -to [get_clocks clk]

# Reset release in the fdiv domain
# Reset asserts cnt_rst, which holds the divider, so fdiv has no edge near the release of rst_n.
set_false_path -from [get_clocks clk] -to [get_clocks fdiv]

# Outputs to the analog blocks
# The analog side takes each control on the next reference edge, so every output must settle within
# three quarters of a period, which leaves a quarter for the wiring to the blocks.
set_output_delay -max 1000 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# Drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

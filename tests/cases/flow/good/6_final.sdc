###############################################################################
# Created by write_sdc
###############################################################################
current_design crebs_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 4000.0000 [get_ports {clk}]
set_clock_uncertainty -setup 50.0000 clk
set_propagated_clock [get_clocks {clk}]
create_clock -name fdiv -period 1150.0000 [get_ports {fdiv}]
set_clock_uncertainty -setup 50.0000 fdiv
set_propagated_clock [get_clocks {fdiv}]
set_max_delay -ignore_clock_latency\
    -from [get_clocks {fdiv}]\
    -to [get_clocks {clk}] 1150.0000
set_false_path -hold\
    -from [get_clocks {fdiv}]\
    -to [get_clocks {clk}]
set_false_path -hold\
    -from [list [get_ports {cnt_q[0]}]\
           [get_ports {cnt_q[1]}]\
           [get_ports {cnt_q[2]}]\
           [get_ports {cnt_q[3]}]\
           [get_ports {cnt_q[4]}]\
           [get_ports {cnt_q[5]}]\
           [get_ports {cnt_q[6]}]\
           [get_ports {cnt_q[7]}]\
           [get_ports {cnt_q[8]}]\
           [get_ports {early}]\
           [get_ports {lk}]]
set_false_path\
    -from [get_clocks {clk}]\
    -to [get_clocks {fdiv}]
###############################################################################
# Environment
###############################################################################
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################

###############################################################################
# effective.sdc        excerpt of constraints as written back by the timer
###############################################################################
current_design lag_top
create_clock -name clk -period 4.000000 [get_ports {clk}]
set_clock_uncertainty -setup 0.200000 clk
set_propagated_clock [get_clocks {clk}]
set_driving_cell -lib_cell pecan_hv_buf_1 -pin {X} -input_transition_rise 0.000000 -input_transition_fall 0.000000 [get_ports {clear}]
set_timing_derate -early 0.950000
set_timing_derate -late 1.050000

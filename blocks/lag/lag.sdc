# ============================================================================
# lag.sdc        timing constraints of the lag block
# ============================================================================

set clk_period       4.0
set setup_margin     0.2
set hold_margin      0.05
set derate           0.05
set input_max        1.0
set input_min        0.1
set output_max       1.0
set output_min       0.0
set output_load      0.010
set reset_bound      4.0

# The kit's comparison block names its own driver.
if {[info exists ::env(LAG_DRIVER)]} {
    set driver $::env(LAG_DRIVER)
} else {
    set driver pecan_hv_buf_1
}

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup $setup_margin [get_clocks clk]
set_clock_uncertainty -hold  $hold_margin  [get_clocks clk]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early [expr {1.0 - $derate}] -cell_delay
set_timing_derate -late  [expr {1.0 + $derate}] -cell_delay
set_timing_derate -early [expr {1.0 - $derate}] -net_delay
set_timing_derate -late  [expr {1.0 + $derate}] -net_delay

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell $driver -pin X [all_inputs]
set_load $output_load [all_outputs]

# Budgets count from the registers' mean clock arrival, which is the port
# clock before the tree is built and a reference pin once it is.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set data_inputs [all_inputs -no_clocks]
set_input_delay  {*}$outside -max $input_max  $data_inputs
set_input_delay  {*}$outside -min $input_min  $data_inputs
set_output_delay {*}$outside -max $output_max [all_outputs]
set_output_delay {*}$outside -min $output_min [all_outputs]

# ----------------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------------

# rst_n is asynchronous and reaches only the two synchroniser registers,
# whose second stage resolves it. Its release is bounded to one period into
# them and its hold is not timed. Every other RESET_B is driven from
# rst_sync_n, so their recovery and removal stay timed against clk.
set synchroniser [get_pins {*rst_meta_n*/RESET_B *rst_sync_n*/RESET_B}]
set_max_delay $reset_bound -ignore_clock_latency -from [get_ports rst_n] -to $synchroniser

# rst_n has no hold requirement, as the synchroniser absorbs its release.
set_false_path -hold -from [get_ports rst_n]

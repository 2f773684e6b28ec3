# ============================================================================
# lag.sdc        timing constraints of the lag block
# ============================================================================

set clk_period    4.0
set input_max     1.0
set input_min     0.1
set output_max    1.0
set output_min    0.0
set output_load   0.010
set driver        pecan_hv_buf_1

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell $driver -pin X [all_inputs]
set_load $output_load [all_outputs]

set_input_delay  -clock clk -max $input_max  [all_inputs -no_clocks]
set_input_delay  -clock clk -min $input_min  [all_inputs -no_clocks]
set_output_delay -clock clk -max $output_max [all_outputs]
set_output_delay -clock clk -min $output_min [all_outputs]

# ----------------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------------

# rst_n is asynchronous and reaches only the two synchroniser registers, the
# second of which resolves it. Every other RESET_B is driven from rst_sync_n,
# so its recovery and removal stay timed against clk.
set_false_path -from [get_ports rst_n] \
    -to [get_pins {core.rst_meta_n*/RESET_B core.rst_sync_n*/RESET_B}]

# ----------------------------------------------------------------------------
# Spares
# ----------------------------------------------------------------------------

# The spares' inputs are tied low, so their outputs are constant and need no
# exception.

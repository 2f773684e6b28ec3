# ============================================================================
# spares.tcl        spare cells kept through placement
# ============================================================================

# Timing-driven placement removes buffers, and the tie repair replaces tie
# cells, so every spare is held by name before either runs.
set spares {
    spare_input_tielo
    spare_gate_tielo
    spare_inv_1
    spare_inv_2
    spare_inv_4
    spare_buf_1
    spare_buf_2
    spare_buf_4
    spare_buf_8
    spare_nand2_1
    spare_nor2_1
    spare_xor2_1
    spare_tiehi
    spare_tielo
}

# The power grid's global_connect left the held spares' supply pins open, so
# the spares join the supply nets before they are held.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

foreach spare $spares {
    set instance [get_cells $spare]
    if {[llength $instance] != 1} {
        error "spares.tcl: no instance $spare"
    }
    set_dont_touch $instance
}
puts "spares.tcl: [llength $spares] spares marked dont_touch"

# ============================================================================
# tapcell.tcl        end caps of the lag block's rows
# ============================================================================

# The tap cell closes both ends of every row and holds its well and substrate
# ties. No tap is placed inside a row.
tapcell -endcap_master pecan_hv_tap_1

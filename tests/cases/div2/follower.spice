* ============================================================================
* follower.spice        divider whose Q follows the clock
* ============================================================================

.subckt pecan_hv_div2 CLK RESET_B Q VDD VSS
eq   Q VSS CLK VSS 1
.ends pecan_hv_div2

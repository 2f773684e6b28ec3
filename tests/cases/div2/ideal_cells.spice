* ============================================================================
* ideal_cells.spice        delay-free buffer and inverter for the div2 tests
* ============================================================================

.subckt pecan_hv_buf_1 A X VDD VSS
ebuf X VSS A VSS 1
cin  A VSS 2f
.ends pecan_hv_buf_1

.subckt pecan_hv_inv_1 A Y VDD VSS
einv Y VSS VDD A 1
cin  A VSS 2f
.ends pecan_hv_inv_1

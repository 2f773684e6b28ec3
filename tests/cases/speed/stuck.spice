* ============================================================================
* stuck.spice        ring stand-in whose output never moves
* ============================================================================

.subckt pecan_hv_ring11 Y VDD VSS
rn1 n1 VSS 1k
ry  Y  VSS 1k
.ends pecan_hv_ring11

.subckt pecan_hv_inv_1 A Y VDD VSS
ca A VSS 5f
ry Y VSS 1k
.ends pecan_hv_inv_1

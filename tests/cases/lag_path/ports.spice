* ============================================================================
* ports.spice        port order of the path's cells, without devices
* ============================================================================

.subckt pecan_hv_dffr_1 CLK D RESET_B Q VDD VSS
.ends
.subckt pecan_hv_inv_1 A Y VDD VSS
.ends
.subckt pecan_hv_nand2_1 A B Y VDD VSS
.ends
.subckt pecan_hv_xor2_1 A B X VDD VSS
.ends
.subckt pecan_hv_buf_1 A X VDD VSS
.ends
.subckt pecan_hv_nor2_1 A B Y VDD VSS
.ends

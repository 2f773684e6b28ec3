* ============================================================================
* div2_hierarchical.spice        divider netlist with cell instances and wire
* ============================================================================
* Q holds 0.5 fF to VSS, D 0.3 fF and CLK 0.7 fF, and Q and D share 0.1 fF.
* RESET_B is not read.

.subckt pecan_hv_div2 CLK RESET_B Q VDD VSS
xtap_left VDD VSS pecan_hv_tap_1
xff CLK D RESET_B Q VDD VSS pecan_hv_dffr_1
xinv Q D VDD VSS pecan_hv_inv_1
xtap_right VDD VSS pecan_hv_tap_1
Cw0 Q VSS 0.5f
Cw1 D VSS 3e-16
Cw2 CLK VSS 0.7f
Cw3 Q D 0.1f
Cw4 RESET_B VSS 2f
.ends pecan_hv_div2

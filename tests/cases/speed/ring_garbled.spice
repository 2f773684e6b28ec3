* ============================================================================
* ring_garbled.spice        ring netlist with an unreadable capacitance
* ============================================================================

.subckt pecan_hv_inv_1 A Y VDD VSS
X0 Y A VDD VDD sg13_hv_pmos w=2u l=0.45u
X1 Y A VSS VSS sg13_hv_nmos w=1.08u l=0.45u
Cw0 A VSS 9e-15
Cw1 Y VSS 9e-15
.ends pecan_hv_inv_1

.subckt pecan_hv_ring11 Y VDD VSS
x1 n1 n2 VDD VSS pecan_hv_inv_1
x2 n2 n3 VDD VSS pecan_hv_inv_1
x3 n3 n4 VDD VSS pecan_hv_inv_1
x4 n4 n5 VDD VSS pecan_hv_inv_1
x5 n5 n6 VDD VSS pecan_hv_inv_1
x6 n6 n7 VDD VSS pecan_hv_inv_1
x7 n7 n8 VDD VSS pecan_hv_inv_1
x8 n8 n9 VDD VSS pecan_hv_inv_1
x9 n9 n10 VDD VSS pecan_hv_inv_1
x10 n10 n11 VDD VSS pecan_hv_inv_1
x11 n11 n1 VDD VSS pecan_hv_inv_1
x12 n1 Y VDD VSS pecan_hv_inv_1
Cw1 n1 VSS 0.1f
Cw2 n2 VSS 0.2f
Cw3 n3 VSS 0.3f
Cw4 n4 VSS 0.4f
Cw5 n5 VSS 0.5.1f
Cw6 n6 VSS 0.6f
Cw7 n7 VSS 0.7f
Cw8 n8 VSS 0.8f
Cw9 n9 VSS 0.9f
Cw10 n10 VSS 1.0f
Cw11 n11 VSS 1.1f
.ends pecan_hv_ring11

* ============================================================================
* ring_flat.spice        ring netlist with devices at its top level
* ============================================================================

.subckt pecan_hv_ring11 Y VDD VSS
X2 n2 n1 VDD VDD sg13_hv_pmos w=2u l=0.45u
X3 n2 n1 VSS VSS sg13_hv_nmos w=1.08u l=0.45u
X4 n3 n2 VDD VDD sg13_hv_pmos w=2u l=0.45u
X5 n3 n2 VSS VSS sg13_hv_nmos w=1.08u l=0.45u
X6 n4 n3 VDD VDD sg13_hv_pmos w=2u l=0.45u
X7 n4 n3 VSS VSS sg13_hv_nmos w=1.08u l=0.45u
X8 n5 n4 VDD VDD sg13_hv_pmos w=2u l=0.45u
X9 n5 n4 VSS VSS sg13_hv_nmos w=1.08u l=0.45u
X10 n6 n5 VDD VDD sg13_hv_pmos w=2u l=0.45u
X11 n6 n5 VSS VSS sg13_hv_nmos w=1.08u l=0.45u
X12 n7 n6 VDD VDD sg13_hv_pmos w=2u l=0.45u
X13 n7 n6 VSS VSS sg13_hv_nmos w=1.08u l=0.45u
X14 n8 n7 VDD VDD sg13_hv_pmos w=2u l=0.45u
X15 n8 n7 VSS VSS sg13_hv_nmos w=1.08u l=0.45u
X16 n9 n8 VDD VDD sg13_hv_pmos w=2u l=0.45u
X17 n9 n8 VSS VSS sg13_hv_nmos w=1.08u l=0.45u
X18 n10 n9 VDD VDD sg13_hv_pmos w=2u l=0.45u
X19 n10 n9 VSS VSS sg13_hv_nmos w=1.08u l=0.45u
X20 n11 n10 VDD VDD sg13_hv_pmos w=2u l=0.45u
X21 n11 n10 VSS VSS sg13_hv_nmos w=1.08u l=0.45u
X22 n1 n11 VDD VDD sg13_hv_pmos w=2u l=0.45u
X23 n1 n11 VSS VSS sg13_hv_nmos w=1.08u l=0.45u
Cw1 n1 VSS 0.1f
Cw2 n2 VSS 0.1f
Cw3 n3 VSS 0.1f
Cw4 n4 VSS 0.1f
Cw5 n5 VSS 0.1f
Cw6 n6 VSS 0.1f
Cw7 n7 VSS 0.1f
Cw8 n8 VSS 0.1f
Cw9 n9 VSS 0.1f
Cw10 n10 VSS 0.1f
Cw11 n11 VSS 0.1f
.ends pecan_hv_ring11

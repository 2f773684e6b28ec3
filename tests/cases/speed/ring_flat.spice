* ============================================================================
* ring_flat.spice        flat ring extraction with leaf and bench wiring
* ============================================================================
* The leaves are the inverter of leaves/, so each stage net nK holds 0.9 fF
* of pin wiring and n1, with the output inverter's input, 1.4 fF. The bench
* adds K x 0.1 fF to nK: most of it to VSS, 0.2 fF between n3 and n4, and
* 0.05 fF on the rc piece n5__1. The 0.3 fF between two pieces of n7 counts
* at neither end, and N9 is n9.

.subckt pecan_hv_ring11 Y VDD VSS
X0 n2 n1 VDD VDD sg13_hv_pmos w=2u l=0.45u
X1 n2 n1 VSS VSS sg13_hv_nmos w=1.08u l=0.45u
X2 n3 n2 VDD VDD sg13_hv_pmos w=2u l=0.45u
X3 n3 n2 VSS VSS sg13_hv_nmos w=1.08u l=0.45u
X4 n4 n3 VDD VDD sg13_hv_pmos w=2u l=0.45u
X5 n4 n3 VSS VSS sg13_hv_nmos w=1.08u l=0.45u
X6 n5 n4 VDD VDD sg13_hv_pmos w=2u l=0.45u
X7 n5 n4 VSS VSS sg13_hv_nmos w=1.08u l=0.45u
X8 n6 n5 VDD VDD sg13_hv_pmos w=2u l=0.45u
X9 n6 n5 VSS VSS sg13_hv_nmos w=1.08u l=0.45u
X10 n7 n6 VDD VDD sg13_hv_pmos w=2u l=0.45u
X11 n7 n6 VSS VSS sg13_hv_nmos w=1.08u l=0.45u
X12 n8 n7 VDD VDD sg13_hv_pmos w=2u l=0.45u
X13 n8 n7 VSS VSS sg13_hv_nmos w=1.08u l=0.45u
X14 n9 n8 VDD VDD sg13_hv_pmos w=2u l=0.45u
X15 n9 n8 VSS VSS sg13_hv_nmos w=1.08u l=0.45u
X16 n10 n9 VDD VDD sg13_hv_pmos w=2u l=0.45u
X17 n10 n9 VSS VSS sg13_hv_nmos w=1.08u l=0.45u
X18 n11 n10 VDD VDD sg13_hv_pmos w=2u l=0.45u
X19 n11 n10 VSS VSS sg13_hv_nmos w=1.08u l=0.45u
X20 n1 n11 VDD VDD sg13_hv_pmos w=2u l=0.45u
X21 n1 n11 VSS VSS sg13_hv_nmos w=1.08u l=0.45u
X22 Y n1 VDD VDD sg13_hv_pmos w=2u l=0.45u
X23 Y n1 VSS VSS sg13_hv_nmos w=1.08u l=0.45u
Cw0 VDD n1 0.55f
Cw1 VDD n2 0.35f
Cw2 VDD n3 0.35f
Cw3 VDD n4 0.35f
Cw4 VDD n5 0.35f
Cw5 VDD n6 0.35f
Cw6 VDD n7 0.35f
Cw7 VDD n8 0.35f
Cw8 VDD n9 0.35f
Cw9 VDD n10 0.35f
Cw10 VDD n11 0.35f
Cw11 VDD Y 0.15f
Cw12 VSS n1 0.5f
Cw13 VSS n2 0.45f
Cw14 VSS n3 0.35f
Cw15 VSS n4 0.45f
Cw16 VSS n5 0.7f
Cw17 VSS n6 0.85f
Cw18 VSS n7 0.95f
Cw19 VSS n8 1.05f
Cw20 VSS N9 1.15f
Cw21 VSS n10 1.25e-15
Cw22 VSS n11 1.35f
Cw23 VSS Y 4.1f
Cw24 n1 n2 0.1f
Cw25 n2 n3 0.1f
Cw26 n3 n4 0.3f
Cw27 n4 n5 0.1f
Cw28 n5 n6 0.1f
Cw29 n6 n7 0.1f
Cw30 n7 n8 0.1f
Cw31 n8 n9 0.1f
Cw32 n9 n10 0.1f
Cw33 n10 n11 0.1f
Cw34 n11 n1 0.1f
Cw35 n1 Y 0.1f
Cw36 n1 untied_substrate 0.15f
Cw37 n2 untied_substrate 0.1f
Cw38 n3 untied_substrate 0.1f
Cw39 n4 untied_substrate 0.1f
Cw40 n5 untied_substrate 0.1f
Cw41 n6 untied_substrate 0.1f
Cw42 n7 untied_substrate 0.1f
Cw43 n8 untied_substrate 0.1f
Cw44 n9 untied_substrate 0.1f
Cw45 n10 untied_substrate 0.1f
Cw46 n11 untied_substrate 0.1f
Cw47 Y untied_substrate 0.05f
Cw48 n5__1 VDD
+ 5e-17
Cw49 n7 n7__2 0.3f
Rw0 n5 n5__1 12.5
Rsubstrate untied_substrate 0 1m
.ends pecan_hv_ring11

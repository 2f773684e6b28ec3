* ============================================================================
* pecan_hv_inv_1.spice        leaf inverter extraction with made-up wiring
* ============================================================================
* Pin A holds 0.5 fF of wiring and pin Y 0.4 fF, the 0.1 fF between them
* counted in each.

.subckt pecan_hv_inv_1 A Y VDD VSS
X0 Y A VDD VDD sg13_hv_pmos w=2u l=0.45u
X1 Y A VSS VSS sg13_hv_nmos w=1.08u l=0.45u
Cw0 A VDD 0.2f
Cw1 A VSS 0.15f
Cw2 A Y 0.1f
Cw3 A untied_substrate 0.05f
Cw4 VDD VSS 0.03f
Cw5 Y VDD 0.15f
Cw6 Y VSS 0.1f
Cw7 Y untied_substrate 0.05f
Rsubstrate untied_substrate 0 1m
.ends pecan_hv_inv_1

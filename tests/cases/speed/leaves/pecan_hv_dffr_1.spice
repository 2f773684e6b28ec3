* ============================================================================
* pecan_hv_dffr_1.spice        leaf register extraction with made-up wiring
* ============================================================================
* Pin CLK holds 0.53 fF of wiring, D 0.38 fF and Q 0.75 fF, the 0.01 fF
* between CLK and Q counted in each. Only the devices at the pins are kept.

.subckt pecan_hv_dffr_1 CLK D RESET_B Q VDD VSS
X0 ckb CLK VDD VDD sg13_hv_pmos w=2u l=0.45u
X1 ckb CLK VSS VSS sg13_hv_nmos w=1.08u l=0.45u
X2 a D VDD VDD sg13_hv_pmos w=2u l=0.45u
X3 c2 D c1 VSS sg13_hv_nmos w=1.08u l=0.45u
X4 Q s2 VDD VDD sg13_hv_pmos w=2u l=0.45u
X5 Q s2 VSS VSS sg13_hv_nmos w=1.08u l=0.45u
Cw0 CLK VDD 0.2f
Cw1 CLK VSS 0.15f
Cw2 CLK ckb 0.17f
Cw3 CLK Q 0.01f
Cw4 D RESET_B 0.1f
Cw5 D VDD 0.15f
Cw6 D ck 0.09f
Cw7 D m1 0.04f
Cw8 Q VDD 0.38f
Cw9 Q VSS 0.09f
Cw10 Q s2 0.27f
Cw11 ck ckb 1f
Rsubstrate untied_substrate 0 1m
.ends pecan_hv_dffr_1

* ============================================================================
* div2_flat.spice        flat divider extraction with leaf and bench wiring
* ============================================================================
* The leaves are those of leaves/, so Q holds 1.25 fF of pin wiring, the
* inner net d 0.78 fF and CLK 0.53 fF. The bench adds 0.6 fF to Q, 0.2 fF of
* it towards RESET_B, 0.4 fF to d and 0.7 fF to CLK. Names differ in case
* only: D is d and clk is CLK, so the 0.2 fF from D to d counts at neither end.

.subckt pecan_hv_div2 CLK RESET_B Q VDD VSS
X0 d Q VDD VDD sg13_hv_pmos w=2u l=0.45u
X1 d Q VSS VSS sg13_hv_nmos w=1.08u l=0.45u
X2 xregister_ckb CLK VDD VDD sg13_hv_pmos w=2u l=0.45u
X3 xregister_ckb clk VSS VSS sg13_hv_nmos w=1.08u l=0.45u
X4 xregister_a d VDD VDD sg13_hv_pmos w=2u l=0.45u
X5 xregister_c2 d xregister_c1 VSS sg13_hv_nmos w=1.08u l=0.45u
X6 Q xregister_s2 VDD VDD sg13_hv_pmos w=2u l=0.45u
X7 Q xregister_s2 VSS VSS sg13_hv_nmos w=1.08u l=0.45u
Cw0 CLK VDD 0.2f
Cw1 clk VSS 0.85f
Cw2 CLK xregister_ckb 0.17f
Cw3 CLK Q 0.01f
Cw4 Q VDD 0.58f
Cw5 Q VSS 0.64f
Cw6 Q xregister_s2 0.27f
Cw7 Q d 0.1f
Cw8 Q untied_substrate 0.05f
Cw9 Q RESET_B 0.2f
Cw10 d VDD 0.3f
Cw11 D VDD 0.1f
Cw12 d VSS 0.4f
Cw13 d untied_substrate 0.05f
Cw14 d RESET_B 0.1f
Cw15 d xregister_ck 0.09f
Cw16 d xregister_m1 0.04f
Cw17 D d 0.2f
Cw18 RESET_B VSS 2f
Cw19 xregister_ck xregister_ckb 1f
Rsubstrate untied_substrate 0 1m
.ends pecan_hv_div2

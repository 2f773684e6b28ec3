* ============================================================================
* stuck.spice        divider whose Q never leaves VSS
* ============================================================================

.subckt pecan_hv_div2 CLK RESET_B Q VDD VSS
cclk CLK VSS 2f
rq   Q   VSS 1k
.ends pecan_hv_div2

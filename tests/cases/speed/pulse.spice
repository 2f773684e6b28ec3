* ============================================================================
* pulse.spice        ring stand-in whose output is an ideal pulse
* ============================================================================
* Y rises 0.3 ns after the start and then every {period}, and stays high for
* three tenths of it. n1 exists for the deck's .ic.

.subckt pecan_hv_ring11 Y VDD VSS
rn1 n1 VSS 1k
vy  Y  VSS pulse(0 {vdd} 0.3n 10p 10p {0.3 * period - 10p} {period})
.ends pecan_hv_ring11

.subckt pecan_hv_inv_1 A Y VDD VSS
ca A VSS 5f
ry Y VSS 1k
.ends pecan_hv_inv_1

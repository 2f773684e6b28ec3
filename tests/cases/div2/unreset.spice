* ============================================================================
* unreset.spice        XSPICE toggle that starts high and ignores RESET_B
* ============================================================================

.subckt pecan_hv_div2 CLK RESET_B Q VDD VSS
abridge [CLK] [clock] to_digital
aflop   data clock null null out null flop
ainvert out data invert
aout    [out] [Q] to_analog
rreset  RESET_B VSS 1meg

.model to_digital adc_bridge(in_low = {0.99 * vdd} in_high = {0.99 * vdd}
+                            rise_delay = 1e-15 fall_delay = 1e-15)
.model flop       d_dff(clk_delay = 49p rise_delay = 1p fall_delay = 1p
+                       set_delay = 1p reset_delay = 1p ic = 1)
.model invert     d_inverter(rise_delay = 200p fall_delay = 200p)
.model to_analog  dac_bridge(out_low = 0 out_high = {vdd} t_rise = 1p t_fall = 1p)
.ends pecan_hv_div2

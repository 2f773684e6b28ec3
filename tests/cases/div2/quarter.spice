* ============================================================================
* quarter.spice        XSPICE divide-by-4 in place of the divider
* ============================================================================

.subckt pecan_hv_div2 CLK RESET_B Q VDD VSS
abridge [CLK RESET_B] [clock reset_b] to_digital
afirst  half_b clock null ~reset_b half half_b flop
asecond out_b  half_b null ~reset_b out out_b flop
aout    [out] [Q] to_analog

.model to_digital adc_bridge(in_low = {0.99 * vdd} in_high = {0.99 * vdd}
+                            rise_delay = 1e-15 fall_delay = 1e-15)
.model flop       d_dff(clk_delay = 49p rise_delay = 1p fall_delay = 1p
+                       set_delay = 1p reset_delay = 1p ic = 0)
.model to_analog  dac_bridge(out_low = 0 out_high = {vdd} t_rise = 1p t_fall = 1p)
.ends pecan_hv_div2

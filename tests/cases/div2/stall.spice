* ============================================================================
* stall.spice        XSPICE toggle whose clock stops at stall_time
* ============================================================================

.subckt pecan_hv_div2 CLK RESET_B Q VDD VSS
venable enable VSS pwl(0 {vdd} {stall_time} {vdd} {stall_time + 1p} 0)
abridge [CLK RESET_B enable] [clock reset_b enabled] to_digital
agate   [clock enabled] gated gate
aflop   data gated null ~reset_b out null flop
ainvert out data invert
aout    [out] [Q] to_analog

.model to_digital adc_bridge(in_low = {0.99 * vdd} in_high = {0.99 * vdd}
+                            rise_delay = 1e-15 fall_delay = 1e-15)
.model gate       d_and(rise_delay = 1e-15 fall_delay = 1e-15)
.model flop       d_dff(clk_delay = 49p rise_delay = 1p fall_delay = 1p
+                       set_delay = 1p reset_delay = 1p ic = 0)
.model invert     d_inverter(rise_delay = 200p fall_delay = 200p)
.model to_analog  dac_bridge(out_low = 0 out_high = {vdd} t_rise = 1p t_fall = 1p)
.ends pecan_hv_div2

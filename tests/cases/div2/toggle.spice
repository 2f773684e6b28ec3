* ============================================================================
* toggle.spice        XSPICE toggle divider with a known fmax
* ============================================================================
* D settles toggle_loop after each rising clock edge, so the divider halves
* any clock slower than 1 / toggle_loop and no faster one.

.subckt pecan_hv_div2 CLK RESET_B Q VDD VSS
abridge [CLK RESET_B] [clock reset_b] to_digital
aflop   data clock null ~reset_b out null flop
ainvert out data invert
aout    [out] [Q] to_analog

* The bridge switches near the top of each ramp. The ramp's end is a
* breakpoint of the clock source, so every digital edge falls the same time
* after its analog one, where a threshold at vdd / 2 would move with the
* time step. Clock to Q is clk_delay plus the output's rise or fall delay.
.model to_digital adc_bridge(in_low = {0.99 * vdd} in_high = {0.99 * vdd}
+                            rise_delay = 1e-15 fall_delay = 1e-15)
.model flop       d_dff(clk_delay = {toggle_clock_to_q - 1p} rise_delay = 1p fall_delay = 1p
+                       set_delay = 1p reset_delay = 1p ic = 0)
.model invert     d_inverter(rise_delay = {toggle_loop - toggle_clock_to_q}
+                            fall_delay = {toggle_loop - toggle_clock_to_q})
.model to_analog  dac_bridge(out_low = 0 out_high = {vdd} t_rise = 1p t_fall = 1p)
.ends pecan_hv_div2

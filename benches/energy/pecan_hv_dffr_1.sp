* ============================================================================
* pecan_hv_dffr_1.sp        register reset edge energy, Q into 10 fF
* ============================================================================
* benches/energy/energy.py adds the corner's models, the parameter vdd and
* the extracted cell after this header, and runs the deck with a .spiceinit
* of one thread.

.option noinit klu method=gear reltol=1e-3 chgtol=1e-16

* ----------------------------------------------------------------------------
* Cell, supply and load
* ----------------------------------------------------------------------------

xdut clk d reset_b q vdd vss pecan_hv_dffr_1
vvdd vdd 0 {vdd}
vvss vss 0 0
cq   q   0 10f

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------

* Every edge is the Liberty's 0.1 ns slew point, measured from 20 % to 80 %,
* which is a straight ramp of 0.166667 ns from 0 % to 100 %. Each ramp
* starts on a stated time.

* RESET_B, released at 0.5 ns. The first pulse falls at 6 ns and rises at
* 11 ns, with Q at 1 before it. The second falls at 16 ns with Q at 0.
vreset_b reset_b 0 pwl(0 0  0.5n 0  0.666667n {vdd}
+                      6n {vdd}  6.166667n 0  11n 0  11.166667n {vdd}
+                      16n {vdd}  16.166667n 0)

* D high at 1 ns and low again at 4 ns
vd d 0 pwl(0 0  1n 0  1.166667n {vdd}  4n {vdd}  4.166667n 0)

* One clock pulse, from 2 ns to 3 ns, takes Q to 1. CLK stays low after it.
vclk clk 0 pwl(0 0  2n 0  2.166667n {vdd}  3n {vdd}  3.166667n 0)

.tran 1p 21.5n 0 10p

* ----------------------------------------------------------------------------
* Windows
* ----------------------------------------------------------------------------

* Quiet nanosecond before the first pulse
.meas tran lead                integ i(vvdd) from=5n to=6n

* RESET_B falls and Q falls, 6 ns to 11 ns
.meas tran q_reset_fall        integ i(vvdd) from=6n to=11n
.meas tran tail_reset_fall     integ i(vvdd) from=10n to=11n
.meas tran start_reset_fall    find  v(q)    at=6n
.meas tran end_reset_fall      find  v(q)    at=11n
.meas tran top_reset_fall      max   v(q)    from=6n to=11n

* RESET_B rises and Q stays at 0, 11 ns to 16 ns
.meas tran q_reset_rise        integ i(vvdd) from=11n to=16n
.meas tran tail_reset_rise     integ i(vvdd) from=15n to=16n
.meas tran start_reset_rise    find  v(q)    at=11n
.meas tran end_reset_rise      find  v(q)    at=16n
.meas tran top_reset_rise      max   v(q)    from=11n to=16n

* RESET_B falls again with Q at 0, 16 ns to 21 ns
.meas tran q_reset_fall_low    integ i(vvdd) from=16n to=21n
.meas tran tail_reset_fall_low integ i(vvdd) from=20n to=21n
.meas tran start_reset_fall_low find v(q)    at=16n
.meas tran end_reset_fall_low  find  v(q)    at=21n
.meas tran top_reset_fall_low  max   v(q)    from=16n to=21n

.end

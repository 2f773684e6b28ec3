* ============================================================================
* pecan_hv_inv_1.sp        inverter edge energy into 10 fF
* ============================================================================
* benches/energy/energy.py adds the corner's models, the parameter vdd and
* the extracted cell after this header, and runs the deck with a .spiceinit
* of one thread.

.option noinit klu method=gear reltol=1e-3 chgtol=1e-16

* ----------------------------------------------------------------------------
* Cell, supply and load
* ----------------------------------------------------------------------------

xdut a y vdd vss pecan_hv_inv_1
vvdd vdd 0 {vdd}
vvss vss 0 0
cy   y   0 10f

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------

* The Liberty's slew index runs from 20 % to 80 %, so its 0.1 ns point is a
* straight ramp of 0.166667 ns from 0 % to 100 %. Each ramp starts on a
* whole nanosecond, where its window opens.
va a 0 pwl(0 0  1n 0  1.166667n {vdd}  5n {vdd}  5.166667n 0)

.tran 1p 9.5n 0 10p

* ----------------------------------------------------------------------------
* Windows
* ----------------------------------------------------------------------------

* Quiet nanosecond before the first edge
.meas tran lead          integ i(vvdd) from=0n to=1n

* Y falls, 1 ns to 5 ns
.meas tran q_y_fall      integ i(vvdd) from=1n to=5n
.meas tran tail_y_fall   integ i(vvdd) from=4n to=5n
.meas tran start_y_fall  find  v(y)    at=1n
.meas tran end_y_fall    find  v(y)    at=5n
.meas tran top_y_fall    max   v(y)    from=1n to=5n

* Y rises, 5 ns to 9 ns
.meas tran q_y_rise      integ i(vvdd) from=5n to=9n
.meas tran tail_y_rise   integ i(vvdd) from=8n to=9n
.meas tran start_y_rise  find  v(y)    at=5n
.meas tran end_y_rise    find  v(y)    at=9n
.meas tran top_y_rise    max   v(y)    from=5n to=9n

.end

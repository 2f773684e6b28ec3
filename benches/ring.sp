* ============================================================================
* ring.sp        eleven-stage ring oscillator, frequency and stage delay
* ============================================================================
* signoff supplies the models, the temperature, the parameter vdd and the
* cells pecan_hv_ring11 and pecan_hv_inv_1.

* ----------------------------------------------------------------------------
* Ring and load
* ----------------------------------------------------------------------------

vvdd  vdd 0 {vdd}
xring y   vdd 0 pecan_hv_ring11
xload y   y_load vdd 0 pecan_hv_inv_1

* The operating point holds n1 low against its driver, and the ring starts
* when the transient releases it. Without uic every other node is solved.
.ic v(xring.n1)=0

* ----------------------------------------------------------------------------
* Period over four cycles of Y
* ----------------------------------------------------------------------------

* The first rising edge of Y is left out while the ring settles. The stop
* time holds six periods of a ring of up to about 220 ps a stage.
.tran 1p 30n 0 10p

.meas tran span     trig v(y) val='vdd/2' rise=2 targ v(y) val='vdd/2' rise=6
.meas tran freq_mhz param='4 / span * 1e-6'
.meas tran stage_ps param='span / (4 * 2 * 11) * 1e12'

.end

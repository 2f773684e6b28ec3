* ============================================================================
* clock_leaf.sp        clock leaf buffer against eight register clocks at tt
* ============================================================================
* Runs in a folder holding the kit's .spiceinit, whose sourcepath finds the
* model files below, with PDK set to ihp-sg13g2. The cells are the committed
* schematic netlists, included from the deck's own folder, so the deck
* follows any change of their devices.

* ----------------------------------------------------------------------------
* Models, tt corner
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_bondpad.lib
.temp 25
.param vdd=3.3

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------

.include ../../spice/pecan_hv_buf_4.spice
.include ../../spice/pecan_hv_buf_8.spice
.include ../../spice/pecan_hv_dffr_1.spice

* ----------------------------------------------------------------------------
* Leaves, one for each driver
* ----------------------------------------------------------------------------

* Both leaves share one input. Its ramp of 150 ps from 20 % to 80 % stands
* for a leaf fed by a trunk buffer, and is slower than such a buffer gives,
* so the figures err on the safe side. The full swing takes 250 ps, centred
* on 1 ns for the rise and on 3 ns for the fall.
vvdd vdd 0 {vdd}
va   a   0 pwl(0 0 0.875n 0 1.125n {vdd} 2.875n {vdd} 3.125n 0)

* Each leaf holds eight registers on one instance of m = 8 and 30 fF of wire.
* D is held low and RESET_B high, so the registers are out of reset and
* clock in a 0 on every rising edge.
vd  d  0 0
vrb rb 0 {vdd}

xdrive_4 a ck_4 vdd 0 pecan_hv_buf_4
xreg_4   ck_4 d rb q_4 vdd 0 pecan_hv_dffr_1 m=8
cwire_4  ck_4 0 30f

xdrive_8 a ck_8 vdd 0 pecan_hv_buf_8
xreg_8   ck_8 d rb q_8 vdd 0 pecan_hv_dffr_1 m=8
cwire_8  ck_8 0 30f

.tran 1p 5n 0 2p

* ----------------------------------------------------------------------------
* Slews and delays
* ----------------------------------------------------------------------------

.control
set num_threads = 1
run

let supply = v(vdd)[0]
let low    = 0.2 * supply
let half   = 0.5 * supply
let high   = 0.8 * supply

foreach drive 4 8
    meas tran sr trig v(ck_$drive) val=$&low  rise=1 targ v(ck_$drive) val=$&high rise=1
    meas tran sf trig v(ck_$drive) val=$&high fall=1 targ v(ck_$drive) val=$&low  fall=1
    meas tran dr trig v(a)         val=$&half rise=1 targ v(ck_$drive) val=$&half rise=1
    meas tran df trig v(a)         val=$&half fall=1 targ v(ck_$drive) val=$&half fall=1

    * Slews at the CLK pins and delays from the input, in ps
    let slew_rise  = 1e12 * sr
    let slew_fall  = 1e12 * sf
    let delay_rise = 1e12 * dr
    let delay_fall = 1e12 * df
    echo @@ driver=pecan_hv_buf_$drive slew_rise=$&slew_rise slew_fall=$&slew_fall delay_rise=$&delay_rise delay_fall=$&delay_fall
    unlet sr sf dr df slew_rise slew_fall delay_rise delay_fall
end
echo @@ end
quit
.endc

.end

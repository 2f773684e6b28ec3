* ============================================================================
* pecan_hv_buf_4.sp        buffer input stage sizing at ss
* ============================================================================
*@ stage input
* Runs in a folder holding the kit's .spiceinit, whose sourcepath finds the
* model files below, with PDK set to ihp-sg13g2.

* ----------------------------------------------------------------------------
* Models, ss corner
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_ss
.include sg13g2_bondpad.lib
.temp 125
.param vdd=3

* ----------------------------------------------------------------------------
* Buffer, input stage in um over all fingers
* ----------------------------------------------------------------------------

* Defaults, replaced by each candidate
.param wp_in=2.00 wn_in=1.08 fp_in=1 fn_in=1

* Output stage held at the cell's four fingers of 2.00 and 1.08 um
.subckt buffer a x vdd vss
xmp_in  ab a  vdd vdd sg13_hv_pmos w={wp_in * 1e-6}  l=0.45u ng={fp_in} m=1
xmn_in  ab a  vss vss sg13_hv_nmos w={wn_in * 1e-6}  l=0.45u ng={fn_in} m=1
xmp_out x  ab vdd vdd sg13_hv_pmos w=8.00u           l=0.45u ng=4       m=1
xmn_out x  ab vss vss sg13_hv_nmos w=4.32u           l=0.45u ng=4       m=1
.ends

* ----------------------------------------------------------------------------
* Benches, 4 and 16 buffer inputs on the output
* ----------------------------------------------------------------------------

* Ramps of 0.1 ns from 20 % to 80 %, centred on 1 ns and 5 ns
vvdd vdd 0 {vdd}
va4  a4  0 pwl(0 0 0.91667n 0 1.08333n {vdd} 4.91667n {vdd} 5.08333n 0)
va16 a16 0 pwl(0 0 0.91667n 0 1.08333n {vdd} 4.91667n {vdd} 5.08333n 0)

xdut4   a4  x4  vdd 0 buffer
xload4  x4  y4  vdd 0 buffer m=4
xdut16  a16 x16 vdd 0 buffer
xload16 x16 y16 vdd 0 buffer m=16

.tran 1p 9n 0 2p

* ----------------------------------------------------------------------------
* Candidates
* ----------------------------------------------------------------------------

.control
set num_threads = 1

* Input stages, um over all fingers. The stick diagram draws one finger,
* so the two-finger stage is shown for comparison only.
compose wp values 1.50 2.00 4.00
compose wn values 0.81 1.08 2.16
compose fg values 1    1    2

let k = 0
while k < length(wp)
    let p = wp[k]
    let n = wn[k]
    let f = fg[k]
    alterparam wp_in = $&p
    alterparam wn_in = $&n
    alterparam fp_in = $&f
    alterparam fn_in = $&f
    reset
    run
    let supply = v(vdd)[0]
    let half   = supply / 2

    meas tran r4  trig v(a4)  val=$&half rise=1 targ v(x4)  val=$&half rise=1
    meas tran f4  trig v(a4)  val=$&half fall=1 targ v(x4)  val=$&half fall=1
    meas tran r16 trig v(a16) val=$&half rise=1 targ v(x16) val=$&half rise=1
    meas tran f16 trig v(a16) val=$&half fall=1 targ v(x16) val=$&half fall=1
    meas tran qr  integ i(va4) from=0.91667n to=4.91667n
    meas tran qf  integ i(va4) from=4.91667n to=9n

    * Delays in ps, input capacitance in fF from the charge of both edges
    let rise_4   = 1e12 * r4
    let fall_4   = 1e12 * f4
    let mean_4   = (rise_4 + fall_4) / 2
    let rise_16  = 1e12 * r16
    let fall_16  = 1e12 * f16
    let mean_16  = (rise_16 + fall_16) / 2
    let cin      = 1e15 * (qf - qr) / (2 * supply)
    echo @@ wp=$&p wn=$&n fp=$&f fn=$&f rise_4=$&rise_4 fall_4=$&fall_4 mean_4=$&mean_4 rise_16=$&rise_16 fall_16=$&fall_16 mean_16=$&mean_16 cin=$&cin
    destroy all
    let k = k + 1
end
echo @@ end
quit
.endc

.end

* ============================================================================
* pecan_hv_nor2_1.sp        NOR2 pull-up stack sizing at ss
* ============================================================================
*@ stage pull-up
* Runs in a folder holding the kit's .spiceinit, whose sourcepath finds the
* model files below, with PDK set to ihp-sg13g2.
*
* Each candidate is run twice, once with A switching and B low and once with
* B switching and A low. A drives the PMOS at the rail, so its edges must also
* charge the node between the two PMOS, and it is the slower input.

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
* NOR2, pull-up in um for each PMOS of the stack
* ----------------------------------------------------------------------------

* Default, replaced by each candidate
.param wp_up=2.00

.subckt nor2 a b y vdd vss
xmp_a p1 a vdd vdd sg13_hv_pmos w={wp_up * 1e-6}  l=0.45u ng=1 m=1
xmp_b y  b p1  vdd sg13_hv_pmos w={wp_up * 1e-6}  l=0.45u ng=1 m=1
xmn_a y  a vss vss sg13_hv_nmos w=1.08u           l=0.45u ng=1 m=1
xmn_b y  b vss vss sg13_hv_nmos w=1.08u           l=0.45u ng=1 m=1
.ends

* ----------------------------------------------------------------------------
* Benches, 4 and 16 NOR2 A inputs on the output, B of every load low
* ----------------------------------------------------------------------------

* Ramps of 0.1 ns from 20 % to 80 %, centred on 1 ns and 5 ns. The output
* rises on the falling input, so the run is long enough for the slowest stack
* into 16 loads to settle.
vvdd vdd 0 {vdd}
va4  a4  0 pwl(0 0 0.91667n 0 1.08333n {vdd} 4.91667n {vdd} 5.08333n 0)
va16 a16 0 pwl(0 0 0.91667n 0 1.08333n {vdd} 4.91667n {vdd} 5.08333n 0)
vb4  b4  0 pwl(0 0 0.91667n 0 1.08333n {vdd} 4.91667n {vdd} 5.08333n 0)
vb16 b16 0 pwl(0 0 0.91667n 0 1.08333n {vdd} 4.91667n {vdd} 5.08333n 0)

* A switching, B low
xduta4   a4  0   ya4  vdd 0 nor2
xloada4  ya4 0   za4  vdd 0 nor2 m=4
xduta16  a16 0   ya16 vdd 0 nor2
xloada16 ya16 0  za16 vdd 0 nor2 m=16

* B switching, A low
xdutb4   0   b4  yb4  vdd 0 nor2
xloadb4  yb4 0   zb4  vdd 0 nor2 m=4
xdutb16  0   b16 yb16 vdd 0 nor2
xloadb16 yb16 0  zb16 vdd 0 nor2 m=16

.tran 1p 14n 0 2p

* ----------------------------------------------------------------------------
* Candidates
* ----------------------------------------------------------------------------

.control
set num_threads = 1

* Pull-up stacks of one finger, um for each PMOS
compose wp values 1.00 1.50 2.00

let k = 0
while k < length(wp)
    let p = wp[k]
    alterparam wp_up = $&p
    reset
    run
    let supply = v(vdd)[0]
    let half   = supply / 2

    * The output rises on the falling input and falls on the rising one
    meas tran ra4  trig v(a4)  val=$&half fall=1 targ v(ya4)  val=$&half rise=1
    meas tran fa4  trig v(a4)  val=$&half rise=1 targ v(ya4)  val=$&half fall=1
    meas tran ra16 trig v(a16) val=$&half fall=1 targ v(ya16) val=$&half rise=1
    meas tran fa16 trig v(a16) val=$&half rise=1 targ v(ya16) val=$&half fall=1
    meas tran qra  integ i(va4) from=0.91667n to=4.91667n
    meas tran qfa  integ i(va4) from=4.91667n to=14n
    meas tran rb4  trig v(b4)  val=$&half fall=1 targ v(yb4)  val=$&half rise=1
    meas tran fb4  trig v(b4)  val=$&half rise=1 targ v(yb4)  val=$&half fall=1
    meas tran rb16 trig v(b16) val=$&half fall=1 targ v(yb16) val=$&half rise=1
    meas tran fb16 trig v(b16) val=$&half rise=1 targ v(yb16) val=$&half fall=1
    meas tran qrb  integ i(vb4) from=0.91667n to=4.91667n
    meas tran qfb  integ i(vb4) from=4.91667n to=14n

    * Delays in ps, input capacitance in fF from the charge of both edges
    let rise_4   = 1e12 * ra4
    let fall_4   = 1e12 * fa4
    let mean_4   = (rise_4 + fall_4) / 2
    let rise_16  = 1e12 * ra16
    let fall_16  = 1e12 * fa16
    let mean_16  = (rise_16 + fall_16) / 2
    let cin      = 1e15 * (qfa - qra) / (2 * supply)
    echo @@ input=A wp=$&p wn=1.08 rise_4=$&rise_4 fall_4=$&fall_4 mean_4=$&mean_4 rise_16=$&rise_16 fall_16=$&fall_16 mean_16=$&mean_16 cin=$&cin

    let rise_4   = 1e12 * rb4
    let fall_4   = 1e12 * fb4
    let mean_4   = (rise_4 + fall_4) / 2
    let rise_16  = 1e12 * rb16
    let fall_16  = 1e12 * fb16
    let mean_16  = (rise_16 + fall_16) / 2
    let cin      = 1e15 * (qfb - qrb) / (2 * supply)
    echo @@ input=B wp=$&p wn=1.08 rise_4=$&rise_4 fall_4=$&fall_4 mean_4=$&mean_4 rise_16=$&rise_16 fall_16=$&fall_16 mean_16=$&mean_16 cin=$&cin
    destroy all
    let k = k + 1
end
echo @@ end
quit
.endc

.end

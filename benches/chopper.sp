NOACI chopper switches and clock driver
* ============================================================================
* chopper.sp    Chopper switch resistance, gate edges, driver current
* ============================================================================

* The input chopper's own subcircuit exists only in its schematic, because
* the drawn core is extracted flat. This block bench reads it from there.
.include ../cells/noaci_inchop.spice

.param lin = 0.55
.param lout = 0.55

* ----------------------------------------------------------------------------
* Supplies and clocks
* ----------------------------------------------------------------------------
vsupply  vdd     0  {vdd}
vclk     vddclk  0  {vdd}

* 50 kHz, 50 ns non-overlap between 50% points, 5 ns edges
vph1  ph1s  0  pulse(0 {vdd} 25n    5n 5n 9.945u 20u)
vph2  ph2s  0  pulse(0 {vdd} 10.025u 5n 5n 9.945u 20u)
rph1  ph1s  ph1  100
rph2  ph2s  ph2  100

xdrv  vddclk 0 ph1 ph2 vddclk c1 c1b c2 c2b  noaci_clkdrv

* gate line wiring
xwc1   c1   0  cparasitic c=20f
xwc1b  c1b  0  cparasitic c=20f
xwc2   c2   0  cparasitic c=20f
xwc2b  c2b  0  cparasitic c=20f

* ----------------------------------------------------------------------------
* Input chopper between summing nodes and pair gates
* ----------------------------------------------------------------------------
vsin  sin  0  {lin}
rsp   sin  sump  100
rsn   sin  sumn  100

xin   sump sumn gp gn c1 c1b c2 c2b vdd 0  noaci_inchop

* pair gate load, about 0.3 pF each
xcgp  gp  0  cap_cmim w=14u l=14u
xcgn  gn  0  cap_cmim w=14u l=14u

* ----------------------------------------------------------------------------
* Output chopper between first-stage drains and second-stage gates
* ----------------------------------------------------------------------------
vsout  sout  0  {lout}
rdp    sout  dp  100
rdn    sout  dn  100

xout  dp dn xp xn c1 c1b c2 c2b vdd 0  noaci_outchop

* second-stage gate and Miller load, about 0.5 pF each
xcxp  xp  0  cap_cmim w=18u l=18u
xcxn  xn  0  cap_cmim w=18u l=18u

* ----------------------------------------------------------------------------
* 10 uA test current through the closed switches
* ----------------------------------------------------------------------------
* The sinks run only from 2.1 to 8.9 us of each 10 us phase, so the open
* nodes do not drift during the 50 ns non-overlap.
itgp  gp  0  pulse(0 10u 2u 100n 100n 6.8u 10u)
itgn  gn  0  pulse(0 10u 2u 100n 100n 6.8u 10u)
itxp  xp  0  pulse(0 10u 2u 100n 100n 6.8u 10u)
itxn  xn  0  pulse(0 10u 2u 100n 100n 6.8u 10u)

* supply value for the control block
vtop  top  0  {vdd}
rtop  top  0  1meg

.control
save time v(top) v(c1) v(c1b) v(c2) v(c2b) i(vclk)
+ v(sump) v(sumn) v(gp) v(gn) v(dp) v(dn) v(xp) v(xn)

let ron_in = 0
let ron_out = 0
let edge = 0
let skew = 0
let idd = 0

* signal levels, input and output chopper, one transient each
let levels_in  = vector(3)
let levels_out = vector(3)
let levels_in[0] = 0.55
let levels_in[1] = 0.60
let levels_in[2] = 0.65
let levels_out[0] = 0.55
let levels_out[1] = 0.675
let levels_out[2] = 0.80

foreach run 0 1 2
  let li = levels_in[$run]
  let lo = levels_out[$run]
  alterparam lin = $&li
  alterparam lout = $&lo
  reset
  tran 1n 40u 0 5n

  let vd = v(top)[0]
  let v10 = 0.1 * vd
  let v50 = 0.5 * vd
  let v90 = 0.9 * vd

  * switch drops, phase 1 at 28.5 us and phase 2 at 38.5 us
  let drop_sump_gp = v(sump) - v(gp)
  let drop_sumn_gn = v(sumn) - v(gn)
  let drop_sump_gn = v(sump) - v(gn)
  let drop_sumn_gp = v(sumn) - v(gp)
  let drop_dp_xp = v(dp) - v(xp)
  let drop_dn_xn = v(dn) - v(xn)
  let drop_dp_xn = v(dp) - v(xn)
  let drop_dn_xp = v(dn) - v(xp)

  * A failed measure keeps its old value, so every result is preset to a
  * value that fails loudly.
  let d0 = 1e3
  let d1 = 1e3
  let d2 = 1e3
  let d3 = 1e3
  let d4 = 1e3
  let d5 = 1e3
  let d6 = 1e3
  let d7 = 1e3
  let e0 = 1
  let e1 = 1
  let e2 = 1
  let e3 = 1
  let e4 = 1
  let e5 = 1
  let e6 = 1
  let e7 = 1
  let s0 = 1
  let s1 = 1
  let s2 = 1
  let s3 = 1
  let iclk = -1

  meas tran d0 find drop_sump_gp at=28.5u
  meas tran d1 find drop_sumn_gn at=28.5u
  meas tran d2 find drop_sump_gn at=38.5u
  meas tran d3 find drop_sumn_gp at=38.5u
  meas tran d4 find drop_dp_xp at=28.5u
  meas tran d5 find drop_dn_xn at=28.5u
  meas tran d6 find drop_dp_xn at=38.5u
  meas tran d7 find drop_dn_xp at=38.5u
  let rin1  = (abs(d0) gt abs(d1) ? abs(d0) : abs(d1)) * 100
  let rin2  = (abs(d2) gt abs(d3) ? abs(d2) : abs(d3)) * 100
  let rout1 = (abs(d4) gt abs(d5) ? abs(d4) : abs(d5)) * 100
  let rout2 = (abs(d6) gt abs(d7) ? abs(d6) : abs(d7)) * 100
  let rin  = rin1 gt rin2 ? rin1 : rin2
  let rout = rout1 gt rout2 ? rout1 : rout2
  echo levels $&li and $&lo V: kohm in phase 1 $&rin1, phase 2 $&rin2, out phase 1 $&rout1, phase 2 $&rout2
  let ron_in = ron_in gt rin ? ron_in : rin
  let ron_out = ron_out gt rout ? ron_out : rout

  * gate edges, 10 to 90%, second period
  meas tran e0 trig v(c1)  val=$&v10 rise=1 td=20u targ v(c1)  val=$&v90 rise=1 td=20u
  meas tran e1 trig v(c1)  val=$&v90 fall=1 td=20u targ v(c1)  val=$&v10 fall=1 td=20u
  meas tran e2 trig v(c1b) val=$&v10 rise=1 td=20u targ v(c1b) val=$&v90 rise=1 td=20u
  meas tran e3 trig v(c1b) val=$&v90 fall=1 td=20u targ v(c1b) val=$&v10 fall=1 td=20u
  meas tran e4 trig v(c2)  val=$&v10 rise=1 td=20u targ v(c2)  val=$&v90 rise=1 td=20u
  meas tran e5 trig v(c2)  val=$&v90 fall=1 td=20u targ v(c2)  val=$&v10 fall=1 td=20u
  meas tran e6 trig v(c2b) val=$&v10 rise=1 td=20u targ v(c2b) val=$&v90 rise=1 td=20u
  meas tran e7 trig v(c2b) val=$&v90 fall=1 td=20u targ v(c2b) val=$&v10 fall=1 td=20u
  let emax = e0 gt e1 ? e0 : e1
  let emax = emax gt (e2 gt e3 ? e2 : e3) ? emax : (e2 gt e3 ? e2 : e3)
  let emax = emax gt (e4 gt e5 ? e4 : e5) ? emax : (e4 gt e5 ? e4 : e5)
  let emax = emax gt (e6 gt e7 ? e6 : e7) ? emax : (e6 gt e7 ? e6 : e7)
  let edge = edge gt emax ? edge : emax

  * true against complement at 50%
  meas tran s0 trig v(c1) val=$&v50 rise=1 td=20u targ v(c1b) val=$&v50 fall=1 td=20u
  meas tran s1 trig v(c1) val=$&v50 fall=1 td=20u targ v(c1b) val=$&v50 rise=1 td=20u
  meas tran s2 trig v(c2) val=$&v50 rise=1 td=20u targ v(c2b) val=$&v50 fall=1 td=20u
  meas tran s3 trig v(c2) val=$&v50 fall=1 td=20u targ v(c2b) val=$&v50 rise=1 td=20u
  let smax = abs(s0) gt abs(s1) ? abs(s0) : abs(s1)
  let smax = smax gt abs(s2) ? smax : abs(s2)
  let smax = smax gt abs(s3) ? smax : abs(s3)
  let skew = skew gt smax ? skew : smax

  * driver supply, one whole period
  meas tran iclk avg i(vclk) from=20u to=40u
  let irun = -iclk
  let idd = idd gt irun ? idd : irun
end

let edge_ns = 1e9 * edge
let skew_ns = 1e9 * skew
let idd_ua = 1e6 * idd
echo ron_in_kohm = $&ron_in
echo ron_out_kohm = $&ron_out
echo edge_ns = $&edge_ns
echo skew_ns = $&skew_ns
echo idd_ua = $&idd_ua
.endc

.end

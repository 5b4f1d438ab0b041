NOACI bias start-up from a supply ramp and from the zero-current state
* ============================================================================
* startup.sp    Bias start-up time and settled reference current
* ============================================================================

.param held = 0

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vsupply  vdd  0  pwl(0 {held*vdd} 10u {vdd})
xdut     vdd  0  vbn  vbp  vdd  enb  noaci_bias

* ----------------------------------------------------------------------------
* Consumers and gate load
* ----------------------------------------------------------------------------
xunitn   dn   vbn  0    0    sg13_lv_nmos w=4u l=1u ng=1
vmeasn   tail dn   0
vtail    tail 0    0.3

xunitp   dp   vbp  vdd  vdd  sg13_lv_pmos w=8u l=1u ng=1
vmeasp   dp   ref  0
xsink    ref  ref  0    0     sg13_lv_nmos w=4u l=1u ng=1

xloadn   vbn  0    cparasitic c=2p
xloadp   vbp  vdd  cparasitic c=2p

* ----------------------------------------------------------------------------
* Zero-current state
* ----------------------------------------------------------------------------
* With held = 0 every value below is 0 V, so the ramped run also starts from
* all nodes at ground. The held run starts with vdd up and the loop off.
.ic v(vdd)={held*vdd} v(vbp)={held*vdd} v(vbn)=0 v(xdut.start)=0 v(xdut.rtop)=0

.control
save time i(vmeasn) i(vmeasp)
let tstop = 100e-6

* ramped supply, then supply held with the loop off
foreach run 0 1
  if $run = 1
    alterparam held = 1
    reset
  end
  tran 10n 100u 0 20n uic

  let tend = time[length(time) - 1]
  if tend < 0.999 * tstop
    echo startup: transient stopped at $&tend s
  else
    let in = i(vmeasn)
    let ip = i(vmeasp)
    let finaln = in[length(in) - 1]
    let finalp = ip[length(ip) - 1]

    * A loop that never started ends near leakage level, and the 10% band
    * around that says nothing. A final current under 0.1 uA therefore counts
    * as never settled, and the settle time is the whole run.
    let outn = abs(in - finaln) ge 0.1 * finaln
    let outp = abs(ip - finalp) ge 0.1 * finalp
    let dead = (finaln lt 1e-7) + (finalp lt 1e-7)
    let settle_us = 1e6 * (dead gt 0 ? tstop : vecmax(time * ((outn + outp) gt 0)))
    let ibias_ua = 1e6 * (finaln lt finalp ? finaln : finalp)

    echo settle_us = $&settle_us
    echo ibias_ua = $&ibias_ua
  end
end
.endc

.end

NOACI bias start-up from a supply ramp, from the zero-current state and on en rising
* ============================================================================
* startup.sp    Bias start-up time and settled reference current
* ============================================================================

.param held = 0 enfollow = 1 ten = 20u

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vsupply  vdd  0  pwl(0 {held*vdd} 10u {vdd})
xdut     vdd  0  vbn  vbp  en   enb  noaci_bias

* en follows the supply, or with enfollow = 0 stays low until ten and rises in 5 ns
ven      en   0  pwl(0 {enfollow*held*vdd} 10u {enfollow*vdd} {ten} {enfollow*vdd} {ten+5n} {vdd})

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

* ramped supply, supply held with the loop off, then supply held with en low
* until en rises at 20 us, where the en-rise case's time starts
foreach run 0 1 2
  set origin = 0
  if $run = 1
    alterparam held = 1
    reset
  end
  if $run = 2
    alterparam enfollow = 0
    reset
    set origin = 20e-6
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
    let settle_us = 1e6 * ((dead gt 0 ? tstop : vecmax(time * ((outn + outp) gt 0))) - $origin)
    let ibias_ua = 1e6 * (finaln lt finalp ? finaln : finalp)

    echo settle_us = $&settle_us
    echo ibias_ua = $&ibias_ua
  end
end
.endc

.end

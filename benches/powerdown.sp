NOACI power-down current and outputs, en falling and from the en-low state
* ============================================================================
* powerdown.sp    Supply current, bridge currents and outputs with en low
* ============================================================================

.include fixture.spice

.param vin=5m vcmin=0.55
.param tper=20u
.param en0=1 en1=0 ten=20u

vdd vdd 0 {vdd}

* bridge, legs measured
vbp bps 0 {vcmin + vin/2}
vbn bns 0 {vcmin - vin/2}
vmbp bps bp 0
vmbn bns bn 0

* chopper clock running, phase 1 first
vph1 ph1s 0 pulse({vdd} 0 9.975u 5n 5n 10.04u {tper})
vph2 ph2s 0 pulse(0 {vdd} 10.025u 5n 5n 9.945u {tper})

.control
* The en-low run starts from an operating point with floating nodes, so the
* transient fallback is turned off and a failed op prints no figure.
optran 1 1 1 0 0 0
save i(vdd) i(vmbp) i(vmbn) v(outp) v(outn)

* run 1: en falls at 20 us after the amplifier runs
* run 2: en low from the operating point on
foreach start 1 0
  alterparam en0 = $start
  reset
  * step bound 200 ns, same figures as 50 ns at fast
  tran 20n 220u 0 200n
  let vdiff = abs(v(outp) - v(outn))
  let vcmo = (v(outp) + v(outn)) / 2

  * the period before the measured one, to show the window settled
  meas tran before avg i(vdd) from=180u to=200u
  meas tran idd avg i(vdd) from=200u to=220u
  meas tran ibp avg i(vmbp) from=200u to=220u
  meas tran ibn avg i(vmbn) from=200u to=220u
  meas tran dout max vdiff from=200u to=220u
  meas tran cmo avg vcmo from=200u to=220u

  let before_ua = -1e6 * before
  let idd_ua = -1e6 * idd
  let ibp_na = 1e9 * ibp
  let ibn_na = 1e9 * ibn
  let dout_mv = 1000 * dout
  let cm_mv = 1000 * cmo
  if $start = 1
    set run = fall
  else
    set run = low
  end
  echo idd_{$run}_before_ua = $&before_ua
  echo idd_{$run}_ua = $&idd_ua
  echo ibp_{$run}_na = $&ibp_na
  echo ibn_{$run}_na = $&ibn_na
  echo dout_{$run}_mv = $&dout_mv
  echo cm_{$run}_mv = $&cm_mv
  set idd_{$run} = $&idd_ua
  set ibp_{$run} = $&ibp_na
  set ibn_{$run} = $&ibn_na
  set dout_{$run} = $&dout_mv
end

* worse of the two runs
let fall = $idd_fall
let low = $idd_low
let idd_ua = fall gt low ? fall : low
let fall = abs($ibp_fall)
let low = abs($ibp_low)
let ibp_na = fall gt low ? fall : low
let fall = abs($ibn_fall)
let low = abs($ibn_low)
let ibn_na = fall gt low ? fall : low
let fall = $dout_fall
let low = $dout_low
let dout_mv = fall gt low ? fall : low
echo idd_ua = $&idd_ua

* distance of the en-falling run from the en-low floor
let fall = $idd_fall
let low = $idd_low
let tail_na = 1000 * abs(fall - low)
echo tail_na = $&tail_na
echo ibp_na = $&ibp_na
echo ibn_na = $&ibn_na
echo dout_mv = $&dout_mv
.endc
.end

NOACI power-down current and outputs, en falling and from the en-low state
* ============================================================================
* powerdown.sp    Supply current, bridge currents and outputs with en low
* ============================================================================

.include fixture.spice

.param vin=5m vcmin=0.55
.param tper=20u
* run 1: en falls at 20 us after the amplifier runs; run 2 starts from the
* en-low operating point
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
optran 1 1 1 0 0 0
save i(vdd) i(vmbp) i(vmbn) v(outp) v(outn)
foreach start 1 0
  alterparam en0 = $start
  reset
  tran 20n 220u 0 200n
  let vdiff = abs(v(outp) - v(outn))
  let vcmo = (v(outp) + v(outn)) / 2
  meas tran idd avg i(vdd) from=200u to=220u
  meas tran ibp avg i(vmbp) from=200u to=220u
  meas tran ibn avg i(vmbn) from=200u to=220u
  meas tran dout max vdiff from=200u to=220u
  meas tran cmo avg vcmo from=200u to=220u
  let idd_ua = -1e6 * idd
  let ibp_na = 1e9 * ibp
  let ibn_na = 1e9 * ibn
  let dout_mv = 1000 * dout
  print idd_ua ibp_na ibn_na dout_mv cmo
end
.endc
.end

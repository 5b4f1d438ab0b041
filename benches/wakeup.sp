NOACI trim current after a supply ramp and after en rises, full code against a bridge counter-voltage
* ============================================================================
* wakeup.sp    Trim current settling after power-up and en rising
* ============================================================================

.include fixture.spice

.param vcmin=0.55 vin=0 rise=0

* supply, flat for the settled reads and ramped from 0 V for the wake-up
vdd vdd 0 pwl(0 {rise ? 0 : vdd} 10u {vdd})

* bridge, one differential source
vcms cm 0 {vcmin}
vhalf bp cm {vin/2}
ehalf bn cm bp cm -1

* chopper clock held in phase 1, rising with the supply
vph1 ph1s 0 pwl(0 {rise ? 0 : vdd} 10u {vdd})
vph2 ph2s 0 0

.control
* A held operating point never falls back to ngspice's transient one, which
* can return a wrong point without an error: iteration, gmin and source
* stepping stay on, the transient method is off, and a failed op prints no figure.
optran 1 1 1 0 0 0
save v(outp) v(outn)
set enrise = 1e-6

* code-0 output, the level that the counter-voltage restores
op
let out0 = v(outp) - v(outn)

foreach side 1 -1
  let full = 127 * $side
  let less = 126 * $side
  set code = $&full
  set near = $&less

  * counter-voltage at full code, en high
  alterparam rise = 0
  alterparam en0 = 1
  alterparam vin = 0
  alterparam code = $code
  reset
  dc vhalf -5m 5m 0.1m
  let vout = v(outp) - v(outn) - op1.out0
  meas dc xcounter when vout=0
  let counter = 2 * xcounter
  set counter = $&counter

  * settled output at full code and one unit less
  alterparam vin = $&counter
  reset
  op
  let settled = v(outp) - v(outn)
  let settled_cm = (v(outp) + v(outn)) / 2
  set settled = $&settled
  set settled_cm = $&settled_cm
  alterparam code = $near
  reset
  op
  let near_out = v(outp) - v(outn)
  set near_out = $&near_out

  * power-up at full code
  alterparam code = $code
  alterparam rise = 1
  reset
  * step bound 200 ns
  tran 200n 160u 0 200n
  let diff = v(outp) - v(outn)
  let cm = (v(outp) + v(outn)) / 2
  set wr_singlescale
  set wr_vecnames
  if $side > 0
    set name = high
  else
    set name = low
  end
  set waveform = wakeup_{$name}.txt
  set levels = levels_{$name}.txt
  wrdata $waveform diff cm

  * en rising at full code, from the en-low operating point with the supply up
  alterparam rise = 0
  alterparam en0 = 0
  alterparam ten = $enrise
  reset
  tran 200n 160u 0 200n
  let diff = v(outp) - v(outn)
  let cm = (v(outp) + v(outn)) / 2
  wrdata wakeup_en_{$name}.txt diff cm

  echo code = $code > $levels
  echo counter = $counter >> $levels
  echo settled = $settled >> $levels
  echo settled_cm = $settled_cm >> $levels
  echo near = $near_out >> $levels
  echo en_rise = $enrise >> $levels
end
.endc
.end

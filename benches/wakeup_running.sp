NOACI trim current after power-up and after en rises, choppers running, range 2
* ============================================================================
* wakeup_running.sp    Trim current settling with the chopper clock running
* ============================================================================

.include fixture.spice

.param vcmin=0.55 rise=0
.param rng0=1 rng1=1

* supply, ramped from 0 V for the wake-up and flat for en rising
vdd vdd 0 pwl(0 {rise ? 0 : vdd} 10u {vdd})

* bridge shorted at its common mode
vbp bp 0 {vcmin}
vbn bn 0 {vcmin}

* chopper clock, 50 ns between phases
vph1 ph1s 0 pulse(0 {vdd} 25n 5n 5n 9.945u 20u)
vph2 ph2s 0 pulse(0 {vdd} 10.025u 5n 5n 9.945u 20u)

.control
optran 1 1 1 0 0 0
save v(outp) v(outn) v(ph1s) v(ph2s)
set enrise = 1e-6
set wr_singlescale
set wr_vecnames

foreach side 1 -1
  let full = 127 * $side
  set code = $&full
  if $side > 0
    set name = high
  else
    set name = low
  end

  * power-up at full code
  alterparam en0 = 1
  alterparam code = $code
  alterparam rise = 1
  reset
  * step bound 200 ns as in the held-phase bench
  tran 200n 160u 0 200n
  let diff = v(outp) - v(outn)
  let cm = (v(outp) + v(outn)) / 2
  let ph1 = v(ph1s)
  let ph2 = v(ph2s)
  wrdata running_{$name}.txt diff cm ph1 ph2

  * en rising at full code, from the en-low operating point with the supply up
  alterparam rise = 0
  alterparam en0 = 0
  alterparam ten = $enrise
  reset
  tran 200n 160u 0 200n
  let diff = v(outp) - v(outn)
  let cm = (v(outp) + v(outn)) / 2
  let ph1 = v(ph1s)
  let ph2 = v(ph2s)
  wrdata running_en_{$name}.txt diff cm ph1 ph2

  echo code = $code > levels_{$name}.txt
  echo en_rise = $enrise >> levels_{$name}.txt
end
.endc
.end

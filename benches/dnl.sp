NOACI trim DAC differential nonlinearity at the major carries
* ============================================================================
* dnl.sp    Trim DAC DNL at the major carries, held phase
* ============================================================================

.include fixture.spice

.param vcmin=0.55

vdd vdd 0 {vdd}

* inputs shorted
vbridge bp 0 {vcmin}
vshort  bn bp 0

* chopper clock held in phase 1
vph1 ph1s 0 {vdd}
vph2 ph2s 0 0

* held operating points, one sweep point each
vsweep sweep 0 dc 0

* Each code alters the trim sources in place, because a reset reloads the
* whole netlist. Stepped from the code before, the held points gave the DNL
* of an op from nothing at each code within 0.00002 LSB at tt, samples 1 to 10.
.csparam supply={vdd}

.control
* A held operating point never falls back to ngspice's transient one, which
* can return a wrong point without an error: iteration, gmin and source
* stepping stay on, the transient method is off, and a failed op prints no figure.
optran 1 1 1 0 0 0
save outp outn vcm vdd sweep

* codes either side of each major carry, in rising order
let out    = vector(25)
let cm     = vector(25)
let good   = vector(25)
let held   = vector(8)
let target = vector(8)
let points = 0
let k = 0
foreach code -64 -63 -32 -31 -16 -15 -8 -7 -4 -3 -2 -1 0 1 2 3 4 7 8 15 16 31 32 63 64

  * trim pins, magnitude on t0 to t6 and sign on t7
  let magnitude = abs($code)
  let target[0] = floor(magnitude / 1) - 2 * floor(magnitude / 2)
  let target[1] = floor(magnitude / 2) - 2 * floor(magnitude / 4)
  let target[2] = floor(magnitude / 4) - 2 * floor(magnitude / 8)
  let target[3] = floor(magnitude / 8) - 2 * floor(magnitude / 16)
  let target[4] = floor(magnitude / 16) - 2 * floor(magnitude / 32)
  let target[5] = floor(magnitude / 32) - 2 * floor(magnitude / 64)
  let target[6] = floor(magnitude / 64) - 2 * floor(magnitude / 128)
  let target[7] = $code lt 0

  * The first code is found from nothing, as op finds it, and taken twice,
  * because ngspice cannot index a vector of one point. Every later code
  * starts Newton from the code before: the sweep of vsweep, which drives
  * nothing, is paused after each point, and the pins move in the fractions
  * of noaci_bench/held.py, one point each.
  if k eq 0
    alter vt0 dc = supply * target[0]
    alter vt1 dc = supply * target[1]
    alter vt2 dc = supply * target[2]
    alter vt3 dc = supply * target[3]
    alter vt4 dc = supply * target[4]
    alter vt5 dc = supply * target[5]
    alter vt6 dc = supply * target[6]
    alter vt7 dc = supply * target[7]
    stop after 2
    dc vsweep 0 100000 1
    let points = 2
  else
    foreach fraction 0.3 0.4 0.44 0.47 0.49 0.5 0.51 0.53 0.56 0.6 0.7 0.85 1 1
      let level = supply * (held + (target - held) * $fraction)
      alter vt0 dc = level[0]
      alter vt1 dc = level[1]
      alter vt2 dc = level[2]
      alter vt3 dc = level[3]
      alter vt4 dc = level[4]
      alter vt5 dc = level[5]
      alter vt6 dc = level[6]
      alter vt7 dc = level[7]
      step
      let points = points + 1
    end
  end
  let held = target

  * A point that fails ends the sweep, and the next step starts a new one,
  * so a reading whose sweep holds other than the points taken keeps its
  * marks below instead of a stale output.
  let out[k] = 1e3
  let good[k] = 0
  let last = length(v(sweep)) - 1
  if length(v(sweep)) eq points
    let out[k] = v(outp)[last] - v(outn)[last]
    let cm[k] = (v(outp)[last] + v(outn)[last]) / 2 - v(vcm)[last]
    let good[k] = (v(outp)[last] gt 0) and (v(outp)[last] lt v(vdd)[last]) and (v(outn)[last] gt 0) and (v(outn)[last] lt v(vdd)[last])
  end
  let k = k + 1
end

* transitions, by the index of their lower code
let lower = vector(14)
let lower[0]  = 0
let lower[1]  = 2
let lower[2]  = 4
let lower[3]  = 6
let lower[4]  = 8
let lower[5]  = 10
let lower[6]  = 11
let lower[7]  = 12
let lower[8]  = 13
let lower[9]  = 15
let lower[10] = 17
let lower[11] = 19
let lower[12] = 21
let lower[13] = 23

* A positive code sinks at fp and raises the held phase-1 output, so the
* step is taken with that sign and the LSB as a magnitude. A reversed DAC
* then reads -2 LSB at every transition. Under 1 mV a code, a fifth of the
* design LSB, the steps are leakage and give no figures.
if vecmin(good) gt 0
  let lsb = abs(out[24] - out[0]) / 128
  if lsb ge 1e-3
    let dnl = vector(14)
    let j = 0
    while j lt 14
      let low = lower[j]
      let high = low + 1
      let dnl[j] = (out[high] - out[low]) / lsb - 1
      let j = j + 1
    end
    print out dnl
    let dnl_max_lsb = vecmax(dnl)
    let dnl_min_lsb = vecmin(dnl)
    let lsb_mv = 1000 * lsb
    let cm_mv = 1000 * cm[12]
    print dnl_max_lsb
    print dnl_min_lsb
    print lsb_mv
    print cm_mv
  else
    echo "dnl: under 1 mV a code between codes -64 and 64, no figures"
  end
else
  echo "dnl: an operating point failed or left the rails, no figures"
end
.endc
.end

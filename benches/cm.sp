NOACI output common mode after power-up, inputs shorted, chopped
* ============================================================================
* cm.sp    Output common mode against vcm, both bridge common modes
* ============================================================================

.include fixture.spice

.param vcmin=0.55
.param tper=20u

* supply ramp from 0 V
vdd vdd 0 pwl(0 0 10u {vdd})

* bridge legs shorted at the common mode
vbp bp 0 {vcmin}
vbn bn 0 {vcmin}

* chopper clock, 50 ns between phases
vph1 ph1s 0 pulse(0 {vdd} 25n 5n 5n 9.945u {tper})
vph2 ph2s 0 pulse(0 {vdd} 10.025u 5n 5n 9.945u {tper})

.control
save time v(outp) v(outn) v(vcm)
let tstop = 50e-6
let levels = vector(2)
let levels[0] = 0.55
let levels[1] = 0.65
let cm = vector(2)
let diff = vector(2)

* One power-up at each bridge common mode. The supply ramp ends at 10 us
* and the common mode settles within 5 us at tt, so the average is taken
* over the chopper period from 30 to 50 us.
foreach run 0 1
  let level = levels[$run]
  alterparam vcmin = $&level
  reset
  * step bound 1 us, same figures as 50 ns at slow, tt and fast, sample 10
  tran 50n 50u 0 1u

  * A run that stops early or a measure that fails leaves 1 V in its place,
  * which fails the row, because a failed measure keeps its old value.
  let cmavg = 1
  let diffavg = 1
  let tend = time[length(time) - 1]
  if tend ge 0.999 * tstop
    let ocm = 0.5 * (v(outp) + v(outn)) - v(vcm)
    let out = v(outp) - v(outn)
    meas tran cmavg avg ocm from=30u to=50u
    meas tran diffavg avg out from=30u to=50u
  else
    echo cm: transient at $&level V stopped at $&tend s
  end
  let cm[$run] = 1000 * cmavg
  let diff[$run] = 1000 * diffavg
end

let cm_low_mv = cm[0]
let cm_high_mv = cm[1]
let diff_low_mv = diff[0]
let diff_high_mv = diff[1]
let error_mv = abs(cm_low_mv) gt abs(cm_high_mv) ? abs(cm_low_mv) : abs(cm_high_mv)
echo cm_low_mv = $&cm_low_mv
echo cm_high_mv = $&cm_high_mv
echo diff_low_mv = $&diff_low_mv
echo diff_high_mv = $&diff_high_mv
echo error_mv = $&error_mv
.endc
.end

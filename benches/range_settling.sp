NOACI settling after a gain range change at a chopper edge
* ============================================================================
* range_settling.sp    Settling after a range change at a chopper edge
* ============================================================================

.include fixture.spice

.param vin=5m vcmin=0.55

vdd vdd 0 {vdd}

* bridge
vbp bp 0 {vcmin + vin/2}
vbn bn 0 {vcmin - vin/2}

* chopper clock, phase 1 first, edges at 10, 20, 30 us and on
vph1 ph1s 0 pulse({vdd} 0 9.975u 5n 5n 10.04u 20u)
vph2 ph2s 0 pulse(0 {vdd} 10.025u 5n 5n 9.945u 20u)

* The range pin moves in the middle of the non-overlap gap of the 20 us edge.
* A 5 mV bridge moves the output by about 450 mV, since 25 mV would need 2.5 V
* in range 1. The sample at 29.5 us is held against the same phase 40 us later,
* and the same phase before the change gives the step.
.param trng=20u

* Step bound 200 ns, the same figures as 20 ns at slow, the common mode within 0.0001 mV.
* A control-mode meas keeps seven digits, so an error prints to about 0.0001 mV.
.control
save outp outn vcm

* range 1 to 2
alterparam rng0 = 0
alterparam rng1 = 1
reset
tran 20n 70u 0 200n
let out = v(outp) - v(outn)
let cm = (v(outp) + v(outn)) / 2 - v(vcm)
meas tran before12 find out at=9.5u
meas tran sample12 find out at=29.5u
meas tran final12 find out at=69.5u
meas tran cm12 find cm at=29.5u

* range 2 to 1
alterparam rng0 = 1
alterparam rng1 = 0
reset
tran 20n 70u 0 200n
let out = v(outp) - v(outn)
let cm = (v(outp) + v(outn)) / 2 - v(vcm)
meas tran before21 find out at=9.5u
meas tran sample21 find out at=29.5u
meas tran final21 find out at=69.5u
meas tran cm21 find cm at=29.5u

* figures from both plots
let error12_mv = 1000 * abs(tran1.sample12 - tran1.final12)
let error21_mv = 1000 * abs(sample21 - final21)
let step12_mv = 1000 * abs(tran1.final12 - tran1.before12)
let step21_mv = 1000 * abs(final21 - before21)
let error_mv = max(error12_mv, error21_mv)
let step_mv = min(step12_mv, step21_mv)
let cm_mv = 1000 * max(abs(tran1.cm12), abs(cm21))
print error12_mv error21_mv step12_mv step21_mv
print error_mv
print step_mv
print cm_mv
.endc
.end

NOACI chopped output at the trimmed code and at code 0, inputs shorted
* ============================================================================
* plot_phase.sp    Phase step at the trimmed code and at code 0
* ============================================================================

.include fixture.spice

* The trimmed code comes in as the parameter trimmed (--at trimmed=N).
.param code={trimmed}
.param vcmin=0.55
.param tper=20u

* Start from the operating point with phase 1 held, as the trim bench's
* measurement does. After a supply ramp the trim current needs about 40 us to
* reach its operating-point value (wakeup bench).
vdd vdd 0 {vdd}

* inputs shorted
vbridge bp 0 {vcmin}
vshort  bn bp 0

* chopper clock from phase 1, 50 ns between phases
vph1 ph1s 0 pulse({vdd} 0 9.975u 5n 5n 10.045u {tper})
vph2 ph2s 0 pulse(0 {vdd} 10.025u 5n 5n 9.945u {tper})

.save v(outp) v(outn)

.control
set wr_singlescale
set wr_vecnames

* trimmed code
tran 20n 100u
let vout = v(outp) - v(outn)
wrdata phase_trimmed.txt vout
meas tran trimmed1 find vout at=89.525u
meas tran trimmed2 find vout at=99.525u
let trimmed_step_mv = 1000 * abs(trimmed1 - trimmed2)
print trimmed_step_mv

* code 0
alterparam code=0
reset
tran 20n 100u
let vout = v(outp) - v(outn)
wrdata phase_code0.txt vout
meas tran untrimmed1 find vout at=89.525u
meas tran untrimmed2 find vout at=99.525u
let untrimmed_step_mv = 1000 * abs(untrimmed1 - untrimmed2)
print untrimmed_step_mv
.endc
.end

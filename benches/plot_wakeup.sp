NOACI trim current and output after en rises, full code in range 2
* ============================================================================
* plot_wakeup.sp    Wake-up waveform after en rises
* ============================================================================

.include fixture.spice

* Range 2 keeps the output at full code within full scale without a
* counter-voltage. en rises at 10 us from the en-low operating point.
.param vcmin=0.55 code=127
.param rng0=1 rng1=1 en0=0 en1=1 ten=10u

vdd vdd 0 {vdd}

* inputs shorted at the bridge common mode
vbp bp 0 {vcmin}
vbn bn 0 {vcmin}

* chopper clock held in phase 1
vph1 ph1s 0 {vdd}
vph2 ph2s 0 0

.control
optran 1 1 1 0 0 0
save v(outp) v(outn) v(vcm)

* en-high operating points at code 0, full code and one unit less
alterparam en0 = 1
alterparam code = 0
reset
op
let level = v(outp) - v(outn)
set zero = $&level
alterparam code = 127
reset
op
let level = v(outp) - v(outn)
let level_cm = (v(outp) + v(outn)) / 2
set full = $&level
set full_cm = $&level_cm
alterparam code = 126
reset
op
let level = v(outp) - v(outn)
set near = $&level

* en rising at full code
alterparam en0 = 0
alterparam code = 127
reset
* step bound 200 ns, as in the wakeup bench
tran 200n 160u 0 200n
let vout = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2
let vref = v(vcm)
let share = (vout - ($zero)) / (($full) - ($zero))
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt vout vocm vref share
let zero_mv = 1000 * ($zero)
let full_mv = 1000 * ($full)
let full_cm_mv = 1000 * ($full_cm)
let lsb_mv = 1000 * abs(($full) - ($near))
print zero_mv
print full_mv
print full_cm_mv
print lsb_mv
.endc
.end

NOACI rejection of a 20 mV 10 kHz supply tone
* ============================================================================
* psrr.sp    Rejection of a 20 mV 10 kHz supply tone
* ============================================================================

.include fixture.spice

.param vin=0 vcmin=0.55
.param tper=20u

* supply with its tone
vdd vdd 0 sin({vdd} 20m 10k)

* bridge
vbp bp 0 {vcmin + vin/2}
vbn bn 0 {vcmin - vin/2}

* chopper clock, phase 1 first
vph1 ph1s 0 pulse({vdd} 0 9.975u 5n 5n 10.04u {tper})
vph2 ph2s 0 pulse(0 {vdd} 10.025u 5n 5n 9.945u {tper})

.save v(outp) v(outn)

.control
tran 20n 500u
let vd = v(outp) - v(outn)

* 10 kHz term of the continuous output, four periods
let wt = 2 * pi * 1e4 * time
let pc = vd * cos(wt)
let ps = vd * sin(wt)
meas tran ac integ pc from=100u to=500u
meas tran as integ ps from=100u to=500u
let tone_cont = sqrt(ac^2 + as^2) * 2 / 400u

* 10 kHz term of the meter's averaged sample pairs, 20 pairs
let re = 0
let im = 0
let k = 0
while k < 20
  let tone1 = 100u + 20u * k + 9.525u
  let tone2 = tone1 + 10u
  meas tran y1 find vd at=$&tone1
  meas tran y2 find vd at=$&tone2
  let pair = (y1 + y2) / 2
  let tmid = (tone1 + tone2) / 2
  let re = re + pair * cos(2 * pi * 1e4 * tmid)
  let im = im + pair * sin(2 * pi * 1e4 * tmid)
  let k = k + 1
end
let tone_pairs = sqrt(re^2 + im^2) * 2 / 20

let cont_db = 20 * log10(20m / (tone_cont / 100))
let pairs_db = 20 * log10(20m / (tone_pairs / 100))
print cont_db pairs_db
let rejection_db = min(cont_db, pairs_db)
print rejection_db
.endc
.end

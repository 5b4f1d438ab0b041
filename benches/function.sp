NOACI power-up with a 5 mV bridge, chopped at 50 kHz
* ============================================================================
* function.sp    Power-up with a 5 mV bridge, chopped at 50 kHz
* ============================================================================

.include fixture.spice

.param vin=5m vcmin=0.55
.param tper=20u

* supply ramp from 0 V
vdd vdd 0 pwl(0 0 10u {vdd})

* bridge
vbp bp 0 {vcmin + vin/2}
vbn bn 0 {vcmin - vin/2}

* chopper clock, 50 ns between phases
vph1 ph1s 0 pulse(0 {vdd} 25n 5n 5n 9.945u {tper})
vph2 ph2s 0 pulse(0 {vdd} 10.025u 5n 5n 9.945u {tper})

.save v(outp) v(outn) v(vcm)
* step bound 200 ns, same figures as 20 ns at fast, tt and slow
.tran 20n 100u 0 200n
.meas tran vph1 find par('v(outp)-v(outn)') at=89.525u
.meas tran vph2 find par('v(outp)-v(outn)') at=99.525u
.meas tran vout_mv param='500*(vph1 + vph2)'
.meas tran step_mv param='1000*abs(vph1 - vph2)'
* output common mode against vcm over the last chopper period
.meas tran cm_mv avg par('1000*((v(outp)+v(outn))/2-v(vcm))') from=80u to=100u
.end

NOACI chopped gain from the bridge's open-circuit voltage
* ============================================================================
* gain.sp    Chopped gain from the bridge's open-circuit voltage
* ============================================================================

.include fixture.spice

.param vcmin=0.55
.param tper=20u
* range 2 (gain 10) from 120 us
.param rng1=1 trng=120u

vdd vdd 0 {vdd}

* bridge, +2.5 mV then -2.5 mV in range 1, +25 mV then -25 mV in range 2
vbp bp 0 pwl(0 {vcmin + 1.25m} 60u {vcmin + 1.25m} 60.005u {vcmin - 1.25m}
+ 120u {vcmin - 1.25m} 120.005u {vcmin + 12.5m} 180u {vcmin + 12.5m} 180.005u {vcmin - 12.5m})
vbn bn 0 pwl(0 {vcmin - 1.25m} 60u {vcmin - 1.25m} 60.005u {vcmin + 1.25m}
+ 120u {vcmin + 1.25m} 120.005u {vcmin - 12.5m} 180u {vcmin - 12.5m} 180.005u {vcmin + 12.5m})

* chopper clock, phase 1 first
vph1 ph1s 0 pulse({vdd} 0 9.975u 5n 5n 10.04u {tper})
vph2 ph2s 0 pulse(0 {vdd} 10.025u 5n 5n 9.945u {tper})

.save v(outp) v(outn) v(vcm)
* Step bound 200 ns, same figures as 20 ns at fast, tt and slow. In range 2 at
* fast, gain2_db read 20.1939 dB at both bounds.
.tran 20n 240u 0 200n
.meas tran vpos avg par('v(outp)-v(outn)') from=40u to=60u
.meas tran vneg avg par('v(outp)-v(outn)') from=100u to=120u
* A response of the wrong sign or none at all is floored at 1 pV, so it still prints a failing gain.
.meas tran gain_db param='20*log10(max(vpos - vneg, 1p)/5m)'
* output common mode against vcm over the first input's last chopper period
.meas tran cm_mv avg par('1000*((v(outp)+v(outn))/2-v(vcm))') from=40u to=60u
* range 2, each input's last two chopper periods
.meas tran vpos2 avg par('v(outp)-v(outn)') from=140u to=180u
.meas tran vneg2 avg par('v(outp)-v(outn)') from=200u to=240u
.meas tran gain2_db param='20*log10(max(vpos2 - vneg2, 1p)/50m)'
.meas tran cm2_mv avg par('1000*((v(outp)+v(outn))/2-v(vcm))') from=160u to=180u
.end

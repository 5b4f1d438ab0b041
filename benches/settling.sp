NOACI settling after chopper edges into the SAR load
* ============================================================================
* settling.sp    Settling after chopper edges into the SAR load
* ============================================================================

.include fixture.spice

* The SAR capacitor holds the previous phase's sample, so every edge must
* carry a full phase step. Code 12 untrims the nominal part by about 120 mV.
.param code=12
.param vin=5m vcmin=0.55

vdd vdd 0 {vdd}

* bridge
vbp bp 0 {vcmin + vin/2}
vbn bn 0 {vcmin - vin/2}

* chopper clock, each phase held for 50 us
vph1 ph1s 0 pulse({vdd} 0 9.975u 5n 5n 50.04u 100u)
vph2 ph2s 0 pulse(0 {vdd} 10.025u 5n 5n 49.945u 100u)

* measured edges at 60, 110, 160 and 210 us
.save v(outp) v(outn) v(vcm)
* step bound 100 ns, same figures as 20 ns at slow, tt and fast
.tran 20n 260u 0 100n
.meas tran final0 find par('v(outp)-v(outn)') at=59.9u
.meas tran early1 find par('v(outp)-v(outn)') at=68.025u
.meas tran final1 find par('v(outp)-v(outn)') at=109.9u
.meas tran early2 find par('v(outp)-v(outn)') at=118.025u
.meas tran final2 find par('v(outp)-v(outn)') at=159.9u
.meas tran early3 find par('v(outp)-v(outn)') at=168.025u
.meas tran final3 find par('v(outp)-v(outn)') at=209.9u
.meas tran early4 find par('v(outp)-v(outn)') at=218.025u
.meas tran final4 find par('v(outp)-v(outn)') at=259.9u
.meas tran step_mv param='1000*min(min(abs(final1 - final0), abs(final2 - final1)), min(abs(final3 - final2), abs(final4 - final3)))'
* output common mode against vcm at the end of the last phase
.meas tran cm_mv find par('1000*((v(outp)+v(outn))/2-v(vcm))') at=259.9u
.meas tran error_mv param='1000*max(max(abs(early1 - final1), abs(early2 - final2)), max(abs(early3 - final3), abs(early4 - final4)))'
.end

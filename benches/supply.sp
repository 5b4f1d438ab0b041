NOACI supply current over one chopper period
* ============================================================================
* supply.sp    Supply current over one chopper period
* ============================================================================

.include fixture.spice

.param vin=5m vcmin=0.55
.param tper=20u

vdd vdd 0 {vdd}

* bridge
vbp bp 0 {vcmin + vin/2}
vbn bn 0 {vcmin - vin/2}

* chopper clock, phase 1 first
vph1 ph1s 0 pulse({vdd} 0 9.975u 5n 5n 10.04u {tper})
vph2 ph2s 0 pulse(0 {vdd} 10.025u 5n 5n 9.945u {tper})

.save i(vdd)
* step bound 200 ns, same figures as 20 ns at tt, slow and fast
.tran 20n 40u 0 200n
.meas tran idd avg i(vdd) from=20u to=40u
.meas tran idd_ua param='-1e6*idd'
.end

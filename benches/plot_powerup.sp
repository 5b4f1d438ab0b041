NOACI power-up waveform with a 5 mV bridge, chopped at 50 kHz
* ============================================================================
* plot_powerup.sp    Power-up waveform with a 5 mV bridge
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

.save v(outp) v(outn) v(vcm) v(vdd)

.control
tran 20n 100u
let vout = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2
let vref = v(vcm)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata powerup.txt vout vocm vref supply
meas tran vph1 find vout at=89.525u
meas tran vph2 find vout at=99.525u
let vout_mv = 500 * (vph1 + vph2)
print vout_mv
.endc
.end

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

* chopper clock, timed as in the command benches
vph1 ph1s 0 pulse({vdd} 0 9.97u 5n 5n 10.05u {tper})
vph2 ph2s 0 pulse(0 {vdd} 10.025u 5n 5n 9.94u {tper})

* The 10 kHz terms of the continuous output and of the averaged sample pairs
* are taken from this waveform by the bench's post step.
.save v(outp) v(outn)

.control
tran 20n 500u 0 20n
let out = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata psrr_wave.txt out
.endc
.end

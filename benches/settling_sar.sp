NOACI settling into the SAR's switched sampling capacitor
* ============================================================================
* settling_sar.sp    Settling into the SAR's switched sampling capacitor
* ============================================================================

.include fixture_sar.spice

* Code 12 untrims the nominal part as in the settling bench. The SAR resets its
* plates between samples, so every window recharges 2 pF from the reset level
* to the whole output. Edges 1 and 2 track for window_a and edges 3 and 4 for
* window_b from plates reset to vcm. Edges 5 and 6 track for window_c from
* plates reset to the rails opposite to the output, as a bottom-plate SAR
* leaves them. Each pair holds one edge of each direction. A window of 0 keeps
* the defaults, so a sweep sets all three through one parameter.
.param code=12
.param vin=5m vcmin=0.55
.param window=0
.param window_a={window > 0 ? window : 2u}
.param window_b={window > 0 ? window : 1u}
.param window_c={window > 0 ? window : 1.5u}

vdd vdd 0 {vdd}

* bridge
vbp bp 0 {vcmin + vin/2}
vbn bn 0 {vcmin - vin/2}

* Chopper clock, each phase held for 20 us, edges near 10, 30, ..., 130 us.
* Phases of 50 us gave the same settled outputs within 0.1 uV and the same
* errors within 0.00001 mV at tt, slow and fast.
vph1 ph1s 0 pulse({vdd} 0 9.975u 5n 5n 20.04u 40u)
vph2 ph2s 0 pulse(0 {vdd} 10.025u 5n 5n 19.945u 40u)

* SAR clocks, the sample 9.5 us after each measured edge
.param ts1=39.5u ts2=59.5u ts3=79.5u ts4=99.5u ts5=119.5u ts6=139.5u
.param edge=1n gap=20n
vtrack track 0 pwl(0 0
+ {ts1-window_a-edge} 0 {ts1-window_a} {vdd} {ts1} {vdd} {ts1+edge} 0
+ {ts2-window_a-edge} 0 {ts2-window_a} {vdd} {ts2} {vdd} {ts2+edge} 0
+ {ts3-window_b-edge} 0 {ts3-window_b} {vdd} {ts3} {vdd} {ts3+edge} 0
+ {ts4-window_b-edge} 0 {ts4-window_b} {vdd} {ts4} {vdd} {ts4+edge} 0
+ {ts5-window_c-edge} 0 {ts5-window_c} {vdd} {ts5} {vdd} {ts5+edge} 0
+ {ts6-window_c-edge} 0 {ts6-window_c} {vdd} {ts6} {vdd} {ts6+edge} 0)
vreset reset 0 pwl(0 {vdd}
+ {ts1-window_a-gap-edge} {vdd} {ts1-window_a-gap} 0 {ts1+gap} 0 {ts1+gap+edge} {vdd}
+ {ts2-window_a-gap-edge} {vdd} {ts2-window_a-gap} 0 {ts2+gap} 0 {ts2+gap+edge} {vdd}
+ {ts3-window_b-gap-edge} {vdd} {ts3-window_b-gap} 0 {ts3+gap} 0 {ts3+gap+edge} {vdd}
+ {ts4-window_b-gap-edge} {vdd} {ts4-window_b-gap} 0 {ts4+gap} 0 {ts4+gap+edge} {vdd}
+ {ts5-window_c-gap-edge} {vdd} {ts5-window_c-gap} 0 {ts5+gap} 0 {ts5+gap+edge} {vdd}
+ {ts6-window_c-gap-edge} {vdd} {ts6-window_c-gap} 0 {ts6+gap} 0 {ts6+gap+edge} {vdd})

* Plate reset levels, vcm until the plates are reset after sample 4, then the
* rails. The 5 mV bridge puts outp above outn in both phases, so platep starts
* each window at vss and platen at vdd.
.param trails={ts4+1u}
vresetp resetp 0 pwl(0 {vdd/2} {trails} {vdd/2} {trails+edge} 0)
vresetn resetn 0 pwl(0 {vdd/2} {trails} {vdd/2} {trails+edge} {vdd})

.save v(outp) v(outn) v(vcm) v(xsar.platep) v(xsar.platen)
* Step bound 20 ns, within 0.002 mV of 10 ns at slow. At 100 ns the 1 us
* window's error read 0.04 mV low, because the dip after each connection
* recovers within 50 ns.
.tran 20n 150u 0 20n

* The plates are read at the sample instant, against the settled output of
* that phase. The charge that the track switches inject as they open belongs to
* the SAR (a few millivolts with these top-plate switches), which samples on its bottom
* plates so that the charge does not follow the signal.
.meas tran sample1 find par('v(xsar.platep)-v(xsar.platen)') at={ts1}
.meas tran sample2 find par('v(xsar.platep)-v(xsar.platen)') at={ts2}
.meas tran sample3 find par('v(xsar.platep)-v(xsar.platen)') at={ts3}
.meas tran sample4 find par('v(xsar.platep)-v(xsar.platen)') at={ts4}
.meas tran sample5 find par('v(xsar.platep)-v(xsar.platen)') at={ts5}
.meas tran sample6 find par('v(xsar.platep)-v(xsar.platen)') at={ts6}
.meas tran final0 find par('v(outp)-v(outn)') at=29.9u
.meas tran final1 find par('v(outp)-v(outn)') at=49.9u
.meas tran final2 find par('v(outp)-v(outn)') at=69.9u
.meas tran final3 find par('v(outp)-v(outn)') at=89.9u
.meas tran final4 find par('v(outp)-v(outn)') at=109.9u
.meas tran final5 find par('v(outp)-v(outn)') at=129.9u
.meas tran final6 find par('v(outp)-v(outn)') at=149.9u
.meas tran error1_mv param='1000*abs(sample1 - final1)'
.meas tran error2_mv param='1000*abs(sample2 - final2)'
.meas tran error3_mv param='1000*abs(sample3 - final3)'
.meas tran error4_mv param='1000*abs(sample4 - final4)'
.meas tran error5_mv param='1000*abs(sample5 - final5)'
.meas tran error6_mv param='1000*abs(sample6 - final6)'
.meas tran error_a_mv param='max(error1_mv, error2_mv)'
.meas tran error_b_mv param='max(error3_mv, error4_mv)'
.meas tran error_c_mv param='max(error5_mv, error6_mv)'
.meas tran step_mv param='1000*min(min(min(abs(final1 - final0), abs(final2 - final1)), min(abs(final3 - final2), abs(final4 - final3))), min(abs(final5 - final4), abs(final6 - final5)))'
.meas tran window_a_us param='1e6*window_a'
.meas tran window_b_us param='1e6*window_b'
.meas tran window_c_us param='1e6*window_c'

* output common mode against vcm at each sample and over each window
.meas tran cm1_mv find par('1000*((v(outp)+v(outn))/2-v(vcm))') at={ts1}
.meas tran cm2_mv find par('1000*((v(outp)+v(outn))/2-v(vcm))') at={ts2}
.meas tran cm3_mv find par('1000*((v(outp)+v(outn))/2-v(vcm))') at={ts3}
.meas tran cm4_mv find par('1000*((v(outp)+v(outn))/2-v(vcm))') at={ts4}
.meas tran cm5_mv find par('1000*((v(outp)+v(outn))/2-v(vcm))') at={ts5}
.meas tran cm6_mv find par('1000*((v(outp)+v(outn))/2-v(vcm))') at={ts6}
.meas tran cmhi1 max par('(v(outp)+v(outn))/2-v(vcm)') from={ts1-window_a} to={ts1}
.meas tran cmlo1 min par('(v(outp)+v(outn))/2-v(vcm)') from={ts1-window_a} to={ts1}
.meas tran cmhi2 max par('(v(outp)+v(outn))/2-v(vcm)') from={ts2-window_a} to={ts2}
.meas tran cmlo2 min par('(v(outp)+v(outn))/2-v(vcm)') from={ts2-window_a} to={ts2}
.meas tran cmhi3 max par('(v(outp)+v(outn))/2-v(vcm)') from={ts3-window_b} to={ts3}
.meas tran cmlo3 min par('(v(outp)+v(outn))/2-v(vcm)') from={ts3-window_b} to={ts3}
.meas tran cmhi4 max par('(v(outp)+v(outn))/2-v(vcm)') from={ts4-window_b} to={ts4}
.meas tran cmlo4 min par('(v(outp)+v(outn))/2-v(vcm)') from={ts4-window_b} to={ts4}
.meas tran cmhi5 max par('(v(outp)+v(outn))/2-v(vcm)') from={ts5-window_c} to={ts5}
.meas tran cmlo5 min par('(v(outp)+v(outn))/2-v(vcm)') from={ts5-window_c} to={ts5}
.meas tran cmhi6 max par('(v(outp)+v(outn))/2-v(vcm)') from={ts6-window_c} to={ts6}
.meas tran cmlo6 min par('(v(outp)+v(outn))/2-v(vcm)') from={ts6-window_c} to={ts6}
.meas tran cm_sample_mv param='max(max(max(abs(cm1_mv), abs(cm2_mv)), max(abs(cm3_mv), abs(cm4_mv))), max(abs(cm5_mv), abs(cm6_mv)))'
.meas tran cm_window_mv param='1000*max(max(max(max(cmhi1, -cmlo1), max(cmhi2, -cmlo2)), max(max(cmhi3, -cmlo3), max(cmhi4, -cmlo4))), max(max(cmhi5, -cmlo5), max(cmhi6, -cmlo6)))'
.end

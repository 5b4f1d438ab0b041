* ============================================================================
* fixture_common.spice    Bridge, reference, clock, trim and mode pins around NOACI
* ============================================================================

.include ../cells/noaci_ota.spice
.include ../cells/noaci_amp.spice

.param code=0
.param trim0={floor(abs(code)/1) - 2*floor(abs(code)/2)}
.param trim1={floor(abs(code)/2) - 2*floor(abs(code)/4)}
.param trim2={floor(abs(code)/4) - 2*floor(abs(code)/8)}
.param trim3={floor(abs(code)/8) - 2*floor(abs(code)/16)}
.param trim4={floor(abs(code)/16) - 2*floor(abs(code)/32)}
.param trim5={floor(abs(code)/32) - 2*floor(abs(code)/64)}
.param trim6={floor(abs(code)/64) - 2*floor(abs(code)/128)}
.param trim7={code < 0 ? 1 : 0}

* amplifier
xdut vdd 0 inp inn outp outn vcm ph1 ph2 t7 t6 t5 t4 t3 t2 t1 t0 rng en noaci_amp

* test-strip bridge, 500 ohm a leg off chip
rbp bp inp 500
rbn bn inn 500

* SAR reference at vdd/2
vref ref 0 {vdd/2}
rref ref vcm 10k

* wiring to the SAR
xwop outp 0 cparasitic c=50f
xwon outn 0 cparasitic c=50f

* chopper clock from the SAR
rph1 ph1s ph1 100
rph2 ph2s ph2 100

* trim pins
vt7 t7s 0 {trim7*vdd}
vt6 t6s 0 {trim6*vdd}
vt5 t5s 0 {trim5*vdd}
vt4 t4s 0 {trim4*vdd}
vt3 t3s 0 {trim3*vdd}
vt2 t2s 0 {trim2*vdd}
vt1 t1s 0 {trim1*vdd}
vt0 t0s 0 {trim0*vdd}
rt7 t7s t7 1k
rt6 t6s t6 1k
rt5 t5s t5 1k
rt4 t4s t4 1k
rt3 t3s t3 1k
rt2 t2s t2 1k
rt1 t1s t1 1k
rt0 t0s t0 1k

* mode pins: range low (gain 100) and en high unless a bench sets rng0 and
* en0; each changes once to rng1 or en1 at trng or ten, with a 5 ns edge
.param rng0=0 rng1=0 trng=1 en0=1 en1=1 ten=1
vrng rngs 0 pwl(0 {rng0*vdd} {trng} {rng0*vdd} {trng+5n} {rng1*vdd})
ven ens 0 pwl(0 {en0*vdd} {ten} {en0*vdd} {ten+5n} {en1*vdd})
rrng rngs rng 1k
ren ens en 1k

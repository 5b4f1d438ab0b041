NOACI trim span by bridge counter-voltage
* ============================================================================
* span.sp    Trim span by bridge counter-voltage
* ============================================================================

.include fixture.spice

.param vcmin=0.55

vdd vdd 0 {vdd}

* bridge, one differential source
vcms cm 0 {vcmin}
vhalf bp cm 0
ehalf bn cm bp cm -1

* chopper clock held in phase 1
vph1 ph1s 0 {vdd}
vph2 ph2s 0 0

.control
* A held operating point never falls back to ngspice's transient one, which
* can return a wrong point without an error: iteration, gmin and source
* stepping stay on, the transient method is off, and a failed op prints no figure.
optran 1 1 1 0 0 0
op
let out0 = v(outp) - v(outn)
let swing_mv = 1000 * out0
print swing_mv
* output common mode against vcm at code 0
let cm_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
print cm_mv

alterparam code=127
reset
dc vhalf -5m 5m 0.1m
let vout = v(outp) - v(outn) - op1.out0
meas dc xhigh when vout=0
let high_mv = -2000 * xhigh
print high_mv

alterparam code=-127
reset
dc vhalf -5m 5m 0.1m
let vout = v(outp) - v(outn) - op1.out0
meas dc xlow when vout=0
let low_mv = -2000 * xlow
print low_mv
.endc
.end

* A diode divider whose operating point is forced to the transient fallback
v1 in 0 1
r1 in out 1k
d1 out 0 dmod
.model dmod d is=1e-14
.control
GUARD
* no direct iteration, no gmin or source stepping: only the fallback is left
option noopiter gminsteps=0 srcsteps=0
op
let held = v(out)
print held
.endc
.end

NOACI input noise density, unchopped, referred to the bridge
* ============================================================================
* noise.sp    Input noise density, unchopped, referred to the bridge
* ============================================================================

.include fixture.spice

.param vcmin=0.55

vdd vdd 0 {vdd}

* bridge, one differential source
vcms bn 0 {vcmin}
vin bp bn dc 0 ac 1

* chopper clock held in phase 1
vph1 ph1s 0 {vdd}
vph2 ph2s 0 0

.control
noise v(outp,outn) vin lin 1 50k 50k
setplot noise1
let density_nv = 1e9 * inoise_spectrum
print density_nv

noise v(outp,outn) vin lin 1 1meg 1meg
let white_nv = 1e9 * inoise_spectrum
print white_nv
.endc
.end

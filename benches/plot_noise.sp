NOACI input noise density from 1 Hz to 1 MHz, unchopped
* ============================================================================
* plot_noise.sp    Input noise density sweep, unchopped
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
noise v(outp,outn) vin dec 10 1 1meg
setplot noise1
let density = inoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise.txt density

noise v(outp,outn) vin lin 1 50k 50k
let density_nv = 1e9 * inoise_spectrum
print density_nv
.endc
.end

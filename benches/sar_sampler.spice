* ============================================================================
* sar_sampler.spice    SAR sampling capacitor behind its track switches
* ============================================================================

* Each plate is held at its reset level outside the tracking window, as a
* charge-redistribution SAR does while it converts: vcm for a top-plate SAR,
* the references for a bottom-plate SAR. Track falls at the sample.

.subckt sar_sampler outp outn resetp resetn track reset vdd vss

* clock buffers
xit1   trackb  track   vdd  vss  sg13g2_inv_4      $ size 4 for sharp edges on four switch gates and the next inverter
xit2   trackt  trackb  vdd  vss  sg13g2_inv_4      $ same as xit1
xir1   resetb  reset   vdd  vss  sg13g2_inv_4      $ same as xit1
xir2   resett  resetb  vdd  vss  sg13g2_inv_4      $ same as xit1

* track switches
xntp   outp    trackt  platep  vss  sg13_lv_nmos w=10u l=0.13u ng=2        $ with the PMOS at most 0.42 kohm from 0.3 to 0.9 V at tt, under 2 ns with 2 pF
xptp   outp    trackb  platep  vdd  sg13_lv_pmos w=20u l=0.13u ng=4        $ twice the NMOS for its lower mobility
xntn   outn    trackt  platen  vss  sg13_lv_nmos w=10u l=0.13u ng=2        $ same as xntp
xptn   outn    trackb  platen  vdd  sg13_lv_pmos w=20u l=0.13u ng=4        $ same as xptp

* reset switches
xnrp   resetp  resett  platep  vss  sg13_lv_nmos w=10u l=0.13u ng=2        $ same as the track switches
xprp   resetp  resetb  platep  vdd  sg13_lv_pmos w=20u l=0.13u ng=4        $ same as xptp
xnrn   resetn  resett  platen  vss  sg13_lv_nmos w=10u l=0.13u ng=2        $ same as xntp
xprn   resetn  resetb  platen  vdd  sg13_lv_pmos w=20u l=0.13u ng=4        $ same as xptp

* sampling capacitor
xcsar  platep  platen  cap_cmim w=36.5u l=36.5u                                   $ 2 pF

.ends sar_sampler

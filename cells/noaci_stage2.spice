* ============================================================================
* noaci_stage2.spice    Common-source second stages with Miller capacitors
* ============================================================================

.subckt noaci_stage2 xp xn outp outn vbp vdd vss

* common-source devices
xm2p   outp   xp     vdd    vdd  sg13_lv_pmos w=84u l=1u ng=12       $ 134.5 uA recharges the SAR capacitor in a 1 us window; Vsg near 0.55 V keeps the load1 PMOS cascodes saturated at fast
xm2n   outn   xn     vdd    vdd  sg13_lv_pmos w=84u l=1u ng=12       $ same as xm2p

* current-source loads
xlp    outp   vbl    vss    vss  sg13_lv_nmos w=8u l=4u ng=1 m=24    $ 134.5 uA at tt with the output at vcm, 103 slow, 182 fast; L 4u, 10% above the diode at vcm against 17% with L 2u
xln    outn   vbl    vss    vss  sg13_lv_nmos w=8u l=4u ng=1 m=24    $ same as xlp

* load reference
xbl    vbl    vbp    vdd    vdd  sg13_lv_pmos w=8u l=1u ng=1         $ one bias unit, 5.1 uA
xdl    vbl    vbl    vss    vss  sg13_lv_nmos w=8u l=4u ng=1         $ one load unit at 5.1 uA

* Miller compensation
xccp   xp     zp                 cap_cmim w=31.6u l=31.6u            $ 1.5 pF, GBW near 62 MHz with 0.58 mS, for the SAR tracking window at slow
xccn   xn     zn                 cap_cmim w=31.6u l=31.6u            $ same as xccp
xrzp   zp     outp   vss         rppd w=1u l=3.5u                    $ about 1 kohm, above 1/gm2, puts the zero in the left half-plane
xrzn   zn     outn   vss         rppd w=1u l=3.5u                    $ same as xrzp

.ends noaci_stage2

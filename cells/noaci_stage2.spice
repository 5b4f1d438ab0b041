* ============================================================================
* noaci_stage2.spice    Common-source second stages with Miller capacitors
* ============================================================================

.subckt noaci_stage2 xp xn outp outn vbp vdd vss

* common-source devices
xm2p   outp   xp     vdd    vdd  sg13_lv_pmos w=50u l=1u ng=5        $ 70 uA; Vsg near 0.55 V keeps the load1 PMOS cascodes saturated at fast
xm2n   outn   xn     vdd    vdd  sg13_lv_pmos w=50u l=1u ng=5        $ same as xm2p

* current-source loads
xlp    outp   vbl    vss    vss  sg13_lv_nmos w=8u l=2u ng=1 m=14    $ 70 uA; L 2u halves gds against the bias unit, Vdsat 0.12 V for a 0.35 V low swing
xln    outn   vbl    vss    vss  sg13_lv_nmos w=8u l=2u ng=1 m=14    $ same as xlp

* load reference
xbl    vbl    vbp    vdd    vdd  sg13_lv_pmos w=8u l=1u ng=1         $ one bias unit, 5 uA
xdl    vbl    vbl    vss    vss  sg13_lv_nmos w=8u l=2u ng=1         $ one load unit at 5 uA

* Miller compensation
xccp   xp     zp                 cap_cmim w=51.5u l=51.5u            $ 4 pF, GBW near 23 MHz with 0.58 mS, for settling at slow
xccn   xn     zn                 cap_cmim w=51.5u l=51.5u            $ same as xccp
xrzp   zp     outp   vss         rppd w=1u l=3.5u                    $ about 1 kohm, 1/gm2, moves the right-half-plane zero away
xrzn   zn     outn   vss         rppd w=1u l=3.5u                    $ same as xrzp

.ends noaci_stage2

* ============================================================================
* noaci_stage2.spice    Common-source second stages with Miller capacitors
* ============================================================================

.subckt noaci_stage2 xp xn outp outn vbp en enb vdd vss

* common-source devices
xm2p   outp   xp     vdd    vdd  sg13_lv_pmos w=84u l=1u ng=12       $ 134.5 uA recharges the SAR capacitor in a 1 us window; Vsg near 0.55 V keeps the load1 PMOS cascodes saturated at fast
xm2n   outn   xn     vdd    vdd  sg13_lv_pmos w=84u l=1u ng=12       $ same as xm2p

* current-source loads
xlp    outp   vbl    lsrc   vss  sg13_lv_nmos w=8u l=4u ng=1 m=24    $ 134.5 uA at tt with the output at vcm, 103 slow, 182 fast; L 4u, 10% above the diode at vcm against 17% with L 2u
xln    outn   vbl    lsrc   vss  sg13_lv_nmos w=8u l=4u ng=1 m=24    $ same as xlp

* load reference
xbl    vbl    vbp    vdd    vdd  sg13_lv_pmos w=8u l=1u ng=1         $ one bias unit, 5.1 uA
xdl    vbl    vbl    dsrc   vss  sg13_lv_nmos w=8u l=4u ng=1         $ one load unit at 5.1 uA
xdsw   dsrc   en     vss    vss  sg13_lv_nmos w=0.84u l=0.13u ng=1   $ 1/48 of xlsw for 1/48 of its current, so the diode sees the loads' drop and the 24:1 ratio holds

* Miller compensation
xccp   xp     zp                 cap_cmim w=31.6u l=31.6u            $ 1.5 pF, GBW near 62 MHz with 0.58 mS, for the SAR tracking window at slow
xccn   xn     zn                 cap_cmim w=31.6u l=31.6u            $ same as xccp
xrzp   zp     outp   vss         rppd w=1u l=3.5u                    $ about 1 kohm, above 1/gm2, puts the zero in the left half-plane
xrzn   zn     outn   vss         rppd w=1u l=3.5u                    $ same as xrzp

* power-down
xlsw   lsrc   en     vss    vss  sg13_lv_nmos w=40u l=0.13u ng=4     $ opens both loads with en low: at fast and 70 C their 96 squares at zero Vgs drew 0.54 uA a side from the bridge; about 15 ohm, 5 mV at 364 uA
xpup   xp     en     vdd    vdd  sg13_lv_pmos w=0.5u l=1u ng=1       $ holds xp at vdd with en low, where the Miller capacitor would carry it down with outp; long l for little leakage into xp with en high
xpun   xn     en     vdd    vdd  sg13_lv_pmos w=0.5u l=1u ng=1       $ same as xpup
xjn    outp   enb    outn   vss  sg13_lv_nmos w=1u l=0.13u ng=1      $ joins the outputs with en low, so the SAR samples zero and no bridge current flows
xjp    outp   en     outn   vdd  sg13_lv_pmos w=2u l=0.13u ng=1      $ twice the NMOS, on near mid-rail with the NMOS

.ends noaci_stage2

* ============================================================================
* noaci_cmfb.spice    Output common-mode sense and error amplifier
* ============================================================================

.subckt noaci_cmfb outp outn vcm vcmfb vbn en vdd vss

* output CM sense
xrsp   outp   vocm   vss         rppd w=0.5u l=960u                  $ about 500 kohm, light load beside Rf
xrsn   outn   vocm   vss         rppd w=0.5u l=960u                  $ same as xrsp
xcfp   outp   vocm               cap_cmim w=20u l=20u                $ 0.6 pF across xrsp cancels the sense pole that xma's gate makes
xcfn   outn   vocm               cap_cmim w=20u l=20u                $ same as xcfp

* error amplifier
xma    vcmfb  vocm   tail   vss  sg13_lv_nmos w=10u l=1u ng=1        $ 10 uA, sense side
xmb    ref    vcm    tail   vss  sg13_lv_nmos w=10u l=1u ng=1        $ 10 uA, reference side
xtail  tail   vbn    tsw    vss  sg13_lv_nmos w=4u l=1u ng=1 m=4     $ 4 bias units, 20 uA; load1 draws twice this a side at zero error
xtsw   tsw    en     vss    vss  sg13_lv_nmos w=10u l=0.13u ng=2     $ opens the tail with en low: xmb stays on at vcm, so xtail would be the only off device under xdb; 2 mV at 20 uA

* diode loads
xda    vcmfb  vcmfb  vdd    vdd  sg13_lv_pmos w=16u l=2u ng=2 m=2    $ two CMFB units, 10 uA; load1 mirrors 8 units a side from it
xdb    ref    ref    vdd    vdd  sg13_lv_pmos w=16u l=2u ng=2 m=2    $ matches xda

.ends noaci_cmfb

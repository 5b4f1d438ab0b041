* ============================================================================
* noaci_pair.spice    NMOS input pair and tail
* ============================================================================

.subckt noaci_pair gp gn fp fn vbn vcn vss

* input pair
xmp    fp     gp     tail   vss  sg13_lv_nmos w=200u l=1u ng=20      $ W/L 200 keeps 20 uA in weak inversion, gm 0.58 mS; 200 um^2 for matching and flicker
xmn    fn     gn     tail   vss  sg13_lv_nmos w=200u l=1u ng=20      $ same as xmp

* cascoded tail
* The tail node sits at the bridge common mode less the pair's Vgs. The trim
* DAC's input-referred weight is its current over the pair's gm, so the tail
* current must not follow the bridge: the cascode holds the sinks' drains.
xtcas  tail   vcn    tsink  vss  sg13_lv_nmos w=4u l=1u ng=1 m=12    $ 12 units on the fold cascodes' vcn: sinks at 0.14 V, 39 and 22 mV over Vdsat of cascode and sink at slow, 0 C, 0.55 V; 0.3% over the bridge range at tt
xtail  tsink  vbn    vss    vss  sg13_lv_nmos w=4u l=1u ng=1 m=9     $ 9 bias units, 41 uA at tt; at 0.17 V across them they carry what 8 did at 0.34 V

.ends noaci_pair

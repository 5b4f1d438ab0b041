* ============================================================================
* noaci_pair.spice    NMOS input pair and tail
* ============================================================================

.subckt noaci_pair gp gn fp fn vbn vss

* input pair
xmp    fp     gp     tail   vss  sg13_lv_nmos w=200u l=1u ng=20      $ W/L 200 keeps 20 uA in weak inversion, gm 0.58 mS; 200 um^2 for matching and flicker
xmn    fn     gn     tail   vss  sg13_lv_nmos w=200u l=1u ng=20      $ same as xmp

* tail
xtail  tail   vbn    vss    vss  sg13_lv_nmos w=4u l=1u ng=1 m=8     $ 8 bias units, 40 uA; Vdsat near 0.1 V for 0.2 V at slow and 0 C

.ends noaci_pair

* ============================================================================
* noaci_inchop.spice    Input chopper, four transmission gates
* ============================================================================

.subckt noaci_inchop sump sumn gp gn c1 c1b c2 c2b vdd vss

* phase 1, straight
xn1p  gp  c1   sump  vss  sg13_lv_nmos w=24u l=0.13u ng=2    $ Ron under 1 kohm at mid-rail with 1.14 V, slow, 0 C; 12 um fingers avoid the narrow-width Vth rise
xp1p  gp  c1b  sump  vdd  sg13_lv_pmos w=24u l=0.13u ng=2    $ equal to the NMOS so their overlap charges cancel
xn1n  gn  c1   sumn  vss  sg13_lv_nmos w=24u l=0.13u ng=2    $ same as xn1p
xp1n  gn  c1b  sumn  vdd  sg13_lv_pmos w=24u l=0.13u ng=2    $ same as xp1p

* phase 2, crossed
xn2p  gn  c2   sump  vss  sg13_lv_nmos w=24u l=0.13u ng=2    $ same as xn1p
xp2p  gn  c2b  sump  vdd  sg13_lv_pmos w=24u l=0.13u ng=2    $ same as xp1p
xn2n  gp  c2   sumn  vss  sg13_lv_nmos w=24u l=0.13u ng=2    $ same as xn1p
xp2n  gp  c2b  sumn  vdd  sg13_lv_pmos w=24u l=0.13u ng=2    $ same as xp1p

.ends noaci_inchop

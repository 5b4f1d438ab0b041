* ============================================================================
* noaci_outchop.spice    Output chopper, four transmission gates
* ============================================================================

.subckt noaci_outchop dp dn xp xn c1 c1b c2 c2b vdd vss

* phase 1, straight
xn1p  xp  c1   dp  vss  sg13_lv_nmos w=12u l=0.13u ng=2    $ Ron near 2 kohm at worst, 0.55 to 0.8 V, 1.14 V, slow, 0 C; in series with a current-source drive
xp1p  xp  c1b  dp  vdd  sg13_lv_pmos w=12u l=0.13u ng=2    $ equal to the NMOS so their overlap charges cancel
xn1n  xn  c1   dn  vss  sg13_lv_nmos w=12u l=0.13u ng=2    $ same as xn1p
xp1n  xn  c1b  dn  vdd  sg13_lv_pmos w=12u l=0.13u ng=2    $ same as xp1p

* phase 2, crossed
xn2p  xn  c2   dp  vss  sg13_lv_nmos w=12u l=0.13u ng=2    $ same as xn1p
xp2p  xn  c2b  dp  vdd  sg13_lv_pmos w=12u l=0.13u ng=2    $ same as xp1p
xn2n  xp  c2   dn  vss  sg13_lv_nmos w=12u l=0.13u ng=2    $ same as xn1p
xp2n  xp  c2b  dn  vdd  sg13_lv_pmos w=12u l=0.13u ng=2    $ same as xp1p

.ends noaci_outchop

* ============================================================================
* noaci_clkdrv.spice    Chopper switch drivers, true and complement
* ============================================================================

.subckt noaci_clkdrv vdd vss ph1 ph2 c1 c1b c2 c2b

* phase 1, true path
xn1a  a1   ph1  vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1    $ small input load on the 100 ohm clock line
xp1a  a1   ph1  vdd  vdd  sg13_lv_pmos w=2u l=0.13u ng=1    $ twice the NMOS for a centred threshold
xn1b  c1   a1   vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1    $ about 0.3 pF of switch gates in under 5 ns at slow
xp1b  c1   a1   vdd  vdd  sg13_lv_pmos w=4u l=0.13u ng=1    $ twice the NMOS for equal edges

* phase 1, complement path
* The pass gate stands in for the first inverter of the true path, so c1 and
* c1b switch together and the switch charges cancel.
xn1t  b1   vdd  ph1  vss  sg13_lv_nmos w=1u l=0.13u ng=1    $ always on, delay matched to xn1a and xp1a
xp1t  b1   vss  ph1  vdd  sg13_lv_pmos w=1u l=0.13u ng=1    $ always on, delay matched to xn1a and xp1a
xn1c  c1b  b1   vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1    $ same as xn1b
xp1c  c1b  b1   vdd  vdd  sg13_lv_pmos w=4u l=0.13u ng=1    $ same as xp1b

* phase 2, true path
xn2a  a2   ph2  vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1    $ same as xn1a
xp2a  a2   ph2  vdd  vdd  sg13_lv_pmos w=2u l=0.13u ng=1    $ same as xp1a
xn2b  c2   a2   vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1    $ same as xn1b
xp2b  c2   a2   vdd  vdd  sg13_lv_pmos w=4u l=0.13u ng=1    $ same as xp1b

* phase 2, complement path
xn2t  b2   vdd  ph2  vss  sg13_lv_nmos w=1u l=0.13u ng=1    $ same as xn1t
xp2t  b2   vss  ph2  vdd  sg13_lv_pmos w=1u l=0.13u ng=1    $ same as xp1t
xn2c  c2b  b2   vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1    $ same as xn1b
xp2c  c2b  b2   vdd  vdd  sg13_lv_pmos w=4u l=0.13u ng=1    $ same as xp1b

.ends noaci_clkdrv

* ============================================================================
* noaci_bias.spice    Constant-gm bias with start-up leg
* ============================================================================

.subckt noaci_bias vdd vss vbn vbp

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------
xmp1   vbn   vbp   vdd   vdd   sg13_lv_pmos w=8u l=1u ng=1          $ vbp unit mirrored into the vbn diode
xmp2   vbp   vbp   vdd   vdd   sg13_lv_pmos w=8u l=1u ng=1          $ vbp reference unit, 4.9 uA at tt
xmn1   vbn   vbn   vss   vss   sg13_lv_nmos w=4u l=1u ng=1          $ vbn reference unit, 5.1 uA at tt
xmn2   vbp   vbn   rtop  vss   sg13_lv_nmos w=4u l=1u ng=1 m=16     $ K = 16, twice the voltage across R of K = 4, so mismatch spreads the current half as much
xr1    rtop  vss   vss         rppd w=1u l=91.7u                    $ about 24 kohm for 5.1 uA at tt, 3.9 uA at slow, 6.9 uA at fast

* ----------------------------------------------------------------------------
* Start-up leg
* ----------------------------------------------------------------------------
xms1   start vss   vdd   vdd   sg13_lv_pmos w=0.3u l=20u ng=1       $ weak pull-up, 0.5 uA at tt
xms2   start vbn   vss   vss   sg13_lv_nmos w=4u l=1u ng=1          $ switch, one unit outruns the pull-up and holds start near vss
xms3   vbp   start vbn   vss   sg13_lv_nmos w=1u l=1u ng=1          $ small kick into vbn, Vgs near -0.3 V once running

.ends noaci_bias

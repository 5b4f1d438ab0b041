* ============================================================================
* noaci_bias.spice    Constant-gm bias with start-up leg and power-down holds
* ============================================================================

.subckt noaci_bias vdd vss vbn vbp en enb

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------
xmp1   vbn   vbp   vdd   vdd   sg13_lv_pmos w=8u l=1u ng=1          $ vbp unit mirrored into the vbn diode
xmp2   vbp   vbp   vdd   vdd   sg13_lv_pmos w=8u l=1u ng=1          $ vbp reference unit, 4.9 uA at tt
xmn1   vbn   vbn   vss   vss   sg13_lv_nmos w=4u l=1u ng=1          $ vbn reference unit, 5.1 uA at tt
xmn2   vbp   vbn   rtop  vss   sg13_lv_nmos w=4u l=1u ng=1 m=16     $ K = 16, twice the voltage across R of K = 4, so mismatch spreads the current half as much
xr1    rtop  rbot  vss         rppd w=1u l=91.7u                    $ about 24 kohm for 5.1 uA at tt, 3.9 uA at slow, 6.9 uA at fast
xrsw   rbot  en    vss   vss   sg13_lv_nmos w=10u l=0.13u ng=2      $ opens xmn2's leg with en low, which puts a second off device under xmn2's 64 squares; about 0.1 kohm on, 0.4% of xr1

* ----------------------------------------------------------------------------
* Start-up leg
* ----------------------------------------------------------------------------
xms1   start vss   sup   vdd   sg13_lv_pmos w=0.3u l=20u ng=1       $ weak pull-up, 0.5 uA at tt
xmsg   sup   enb   vdd   vdd   sg13_lv_pmos w=1u l=0.13u ng=1       $ opens the pull-up with en low, since the leg's own off condition (loop current) never comes
xmsh   start enb   vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1     $ holds start low with en low, so xms3 cannot join the held rails
xms2   start vbn   vss   vss   sg13_lv_nmos w=4u l=1u ng=1          $ switch, one unit outruns the pull-up and holds start near vss
xms3   vbp   start vbn   vss   sg13_lv_nmos w=1u l=1u ng=1          $ small kick into vbn, Vgs near -0.3 V once running

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
xenp   enb   en    vdd   vdd   sg13_lv_pmos w=1u l=0.13u ng=1       $ en inverter, enb for every block's NMOS holds
xenn   enb   en    vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1     $ static
xhp    vbp   en    vdd   vdd   sg13_lv_pmos w=1u l=0.13u ng=1       $ holds vbp at vdd with en low, so every PMOS mirror is off
xhn    vbn   enb   vss   vss   sg13_lv_nmos w=1u l=0.13u ng=1       $ holds vbn at vss with en low, so every NMOS mirror is off

.ends noaci_bias

* ============================================================================
* noaci_load1.spice    Folded-cascode loads of the first stage
* ============================================================================

.subckt noaci_load1 fp fn dp dn vcmfb vbn vbp vcn vdd vss

* top sources
* The whole 40 uA of each top source follows the CMFB, so its current at zero
* error is mirrored from the CMFB tail on vbn and tracks the fold sinks and
* the pair tail. Most of it comes through xrlp, which keeps the fast share
* small and the common-mode crossover near 1.5 MHz.
xcsp   fp     vcms   vdd    vdd  sg13_lv_pmos w=16u l=2u ng=2 m=7    $ 7 CMFB units, 35 uA; l 2u for matching and ro at 0.19 V across it
xcsn   fn     vcms   vdd    vdd  sg13_lv_pmos w=16u l=2u ng=2 m=7    $ same as xcsp
xcmp   fp     vcmfb  vdd    vdd  sg13_lv_pmos w=16u l=2u ng=2        $ one CMFB unit, 5 uA; fast share
xcmn   fn     vcmfb  vdd    vdd  sg13_lv_pmos w=16u l=2u ng=2        $ same as xcmp

* slow share filter
xrlp   vcmfb  vcms   vss         rppd w=0.5u l=2000u                 $ about 1 Mohm into 3 pF of xcsp and xcsn gates, pole near 50 kHz

* PMOS cascodes
xcasp  dp     vcp    fp     vdd  sg13_lv_pmos w=40u l=1u ng=4        $ L 1u for gm*ro near 30; wide for a small Vsg, leaves 0.2 V across the top source
xcasn  dn     vcp    fn     vdd  sg13_lv_pmos w=40u l=1u ng=4        $ same as xcasp

* NMOS cascodes
xcnp   dp     vcn    sinkp  vss  sg13_lv_nmos w=32u l=1u ng=4        $ L 1u, lifts the sink's 50 kohm ro above 1 Mohm
xcnn   dn     vcn    sinkn  vss  sg13_lv_nmos w=32u l=1u ng=4        $ same as xcnp

* bottom sinks
xsinkp sinkp  vbn    vss    vss  sg13_lv_nmos w=4u l=1u ng=1 m=4     $ 4 bias units, 20 uA fold branch
xsinkn sinkn  vbn    vss    vss  sg13_lv_nmos w=4u l=1u ng=1 m=4     $ same as xsinkp

* cascode bias
xbcn   vcn    vbp    vdd    vdd  sg13_lv_pmos w=8u l=1u ng=1         $ one bias unit, 5 uA
xdcn   vcn    vcn    vss    vss  sg13_lv_nmos w=1u l=2u ng=1         $ W/L 0.5 sets vcn near 0.47 V, 0.2 V across the sink; vcn also holds the core's tail cascode
xbcp   vcp    vbn    vss    vss  sg13_lv_nmos w=4u l=1u ng=1         $ one bias unit, 5 uA
xdcp   vcp    vcp    vdd    vdd  sg13_lv_pmos w=2u l=2u ng=1         $ W/L 1 sets vcp near vdd - 0.78 V, fp near vdd - 0.22 V

.ends noaci_load1

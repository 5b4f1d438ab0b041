* ============================================================================
* noaci_load1.spice    Folded-cascode loads of the first stage
* ============================================================================

.subckt noaci_load1 fp fn dp dn vcmfb vbn vbp vdd vss

* top sources
xtopp fp vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=7    $ 7 bias units, 35 uA of the 40 uA that the pair and fold branch draw
xtopn fn vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=7    $ same as xtopp
xcmp fp vcmfb vdd vdd sg13_lv_pmos w=5u l=2u ng=1    $ CMFB share, 5 uA; a small share keeps the CM loop near 1 MHz
xcmn fn vcmfb vdd vdd sg13_lv_pmos w=5u l=2u ng=1    $ same as xcmp

* PMOS cascodes
xcasp dp vcp fp vdd sg13_lv_pmos w=40u l=1u ng=4    $ L 1u for gm*ro near 30; wide for a small Vsg, leaves 0.3 V across the top source
xcasn dn vcp fn vdd sg13_lv_pmos w=40u l=1u ng=4    $ same as xcasp

* NMOS cascodes
xcnp dp vcn sinkp vss sg13_lv_nmos w=32u l=1u ng=4    $ L 1u, lifts the sink's 50 kohm ro above 1 Mohm
xcnn dn vcn sinkn vss sg13_lv_nmos w=32u l=1u ng=4    $ same as xcnp

* bottom sinks
xsinkp sinkp vbn vss vss sg13_lv_nmos w=4u l=1u ng=1 m=4    $ 4 bias units, 20 uA fold branch
xsinkn sinkn vbn vss vss sg13_lv_nmos w=4u l=1u ng=1 m=4    $ same as xsinkp

* cascode bias
xbcn vcn vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=1    $ one bias unit, 5 uA
xdcn vcn vcn vss vss sg13_lv_nmos w=1u l=2u ng=1    $ W/L 0.5 sets vcn near 0.47 V, 0.2 V across the sink
xbcp vcp vbn vss vss sg13_lv_nmos w=4u l=1u ng=1    $ one bias unit, 5 uA
xdcp vcp vcp vdd vdd sg13_lv_pmos w=2u l=2u ng=1    $ W/L 1 sets vcp near vdd - 0.78 V, fp near vdd - 0.28 V

.ends noaci_load1

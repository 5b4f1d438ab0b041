* ============================================================================
* noaci_cmfb.spice    Output common-mode sense and error amplifier
* ============================================================================

.subckt noaci_cmfb outp outn vcm vcmfb vbn vdd vss

* output CM sense
xrsp outp vocm vss rppd w=0.5u l=960u    $ about 500 kohm, light load beside Rf
xrsn outn vocm vss rppd w=0.5u l=960u    $ same as xrsp

* error amplifier
xma vcmfb vocm tail vss sg13_lv_nmos w=10u l=1u ng=1    $ 10 uA, sense side
xmb ref vcm tail vss sg13_lv_nmos w=10u l=1u ng=1    $ 10 uA, reference side
xtail tail vbn vss vss sg13_lv_nmos w=4u l=1u ng=1 m=4    $ 4 bias units, 20 uA

* diode loads
xda vcmfb vcmfb vdd vdd sg13_lv_pmos w=10u l=2u ng=1    $ twice a CMFB share in load1, so 10 uA sets 5 uA there
xdb ref ref vdd vdd sg13_lv_pmos w=10u l=2u ng=1    $ matches xda

.ends noaci_cmfb

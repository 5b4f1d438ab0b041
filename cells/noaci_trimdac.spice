* ============================================================================
* noaci_trimdac.spice    Sign-magnitude trim DAC, typed out by typeout.py
* ============================================================================

.subckt noaci_trimdac fp fn trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vbp vdd vss

* reference, 32 units at 0.9 uA
xref vdac vbp vdd vdd sg13_lv_pmos w=1.35u l=1u ng=1    $ a sixth of a bias unit, 0.9 uA into 32 units
xdiode vdac vdac vss vss sg13_lv_nmos w=0.5u l=20u ng=1 m=32    $ 32 units, so one unit mirrors 28 nA, 55 uV at the input

* binary-weighted sinks, trim6 to trim0
xsink0 b0 vdac vss vss sg13_lv_nmos w=0.5u l=20u ng=1 m=1    $ 1 unit, 28 nA
xsw0 sum trim0 b0 vss sg13_lv_nmos w=0.5u l=0.5u ng=1    $ bit switch, also cascodes the sink
xsink1 b1 vdac vss vss sg13_lv_nmos w=0.5u l=20u ng=1 m=2    $ 2 units, 56 nA
xsw1 sum trim1 b1 vss sg13_lv_nmos w=0.5u l=0.5u ng=1    $ bit switch, also cascodes the sink
xsink2 b2 vdac vss vss sg13_lv_nmos w=0.5u l=20u ng=1 m=4    $ 4 units, 112 nA
xsw2 sum trim2 b2 vss sg13_lv_nmos w=0.5u l=0.5u ng=1    $ bit switch, also cascodes the sink
xsink3 b3 vdac vss vss sg13_lv_nmos w=0.5u l=20u ng=1 m=8    $ 8 units, 224 nA
xsw3 sum trim3 b3 vss sg13_lv_nmos w=0.5u l=0.5u ng=1    $ bit switch, also cascodes the sink
xsink4 b4 vdac vss vss sg13_lv_nmos w=0.5u l=20u ng=1 m=16    $ 16 units, 448 nA
xsw4 sum trim4 b4 vss sg13_lv_nmos w=0.5u l=0.5u ng=1    $ bit switch, also cascodes the sink
xsink5 b5 vdac vss vss sg13_lv_nmos w=0.5u l=20u ng=1 m=32    $ 32 units, 896 nA
xsw5 sum trim5 b5 vss sg13_lv_nmos w=0.5u l=0.5u ng=1    $ bit switch, also cascodes the sink
xsink6 b6 vdac vss vss sg13_lv_nmos w=0.5u l=20u ng=1 m=64    $ 64 units, 1792 nA
xsw6 sum trim6 b6 vss sg13_lv_nmos w=0.5u l=0.5u ng=1    $ bit switch, also cascodes the sink

* sign steering
xsp fp trim7 sum vdd sg13_lv_pmos w=2u l=0.5u ng=1    $ on at trim7 low, positive code sinks at fp
xsn fn trim7b sum vdd sg13_lv_pmos w=2u l=0.5u ng=1    $ on at trim7 high, negative code sinks at fn
xinvp trim7b trim7 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    $ sign inverter, static
xinvn trim7b trim7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    $ sign inverter, static

.ends noaci_trimdac

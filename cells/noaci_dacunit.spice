* ============================================================================
* noaci_dacunit.spice    Trim DAC unit, sink with steering switches
* ============================================================================

.subckt noaci_dacunit sum dump on off vdac vss

xsink  mid   vdac  vss  vss  sg13_lv_nmos w=1u   l=50u  ng=1    $ 50 um^2 for a unit sigma near 1% at 31 nA
xon    sum   on    mid  vss  sg13_lv_nmos w=0.5u l=0.5u ng=1    $ each unit has its own switch, so every sink sits at one drain voltage
xoff   dump  off   mid  vss  sg13_lv_nmos w=0.5u l=0.5u ng=1    $ same as xon; an off unit's current goes to the dump node

.ends noaci_dacunit

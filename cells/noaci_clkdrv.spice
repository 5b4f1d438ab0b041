* ============================================================================
* noaci_clkdrv.spice    Chopper switch drivers, true and complement
* ============================================================================

.subckt noaci_clkdrv vdd vss ph1 ph2 en c1 c1b c2 c2b

* The clock pins have 5 ns edges, so each phase is first squared by one
* gate with en. Both outputs of a phase then come from that sharp edge, one
* through a pass gate and one through an inverter, which keeps c1 and c1b
* within 0.1 ns at every corner and lets the switch charges cancel.

* With en low, phase 1 is held closed and phase 2 open while the SAR's clock
* runs, so the choppers keep the pair gates on the summing nodes and the
* second-stage gates on the first-stage drains instead of leaving them floating.

* local enb, so the clock driver keeps its ports
xebp  enb  en   vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1    $ static
xebn  enb  en   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1  $ static

* phase 1 input, NOR with enb
xn1i  p1   ph1  vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1    $ ph1 pin load near phase 2's NAND
xn1e  p1   enb  vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1    $ pulls p1 low with en low, so c1 is high and c1b low
xp1i  p1   ph1  e1   vdd  sg13_lv_pmos w=4u l=0.13u ng=1    $ series pair four times the NMOS for a centred threshold
xp1e  e1   enb  vdd  vdd  sg13_lv_pmos w=4u l=0.13u ng=1    $ same as xp1i

* phase 1 true, c1
xn1t  t1   vdd  p1   vss  sg13_lv_nmos w=1u l=0.13u ng=1    $ always on, delay matched to xn1a and xp1a
xp1t  t1   vss  p1   vdd  sg13_lv_pmos w=1u l=0.13u ng=1    $ always on, delay matched to xn1a and xp1a
xn1b  c1   t1   vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1    $ 0.3 pF of switch gates in under 1 ns at slow
xp1b  c1   t1   vdd  vdd  sg13_lv_pmos w=4u l=0.13u ng=1    $ twice the NMOS for equal edges

* phase 1 complement, c1b
xn1a  m1   p1   vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1    $ inverter, delay matched to the pass gate
xp1a  m1   p1   vdd  vdd  sg13_lv_pmos w=2u l=0.13u ng=1    $ twice the NMOS for a centred threshold
xn1c  c1b  m1   vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1    $ same as xn1b
xp1c  c1b  m1   vdd  vdd  sg13_lv_pmos w=4u l=0.13u ng=1    $ same as xp1b

* phase 2 input, NAND with en
xn2i  p2   ph2  e2   vss  sg13_lv_nmos w=2u l=0.13u ng=1    $ same as xn1i
xn2e  e2   en   vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1    $ same as xn1e
xp2i  p2   ph2  vdd  vdd  sg13_lv_pmos w=2u l=0.13u ng=1    $ same as xp1i
xp2e  p2   en   vdd  vdd  sg13_lv_pmos w=2u l=0.13u ng=1    $ same as xp1e

* phase 2 true, c2
xn2t  t2   vdd  p2   vss  sg13_lv_nmos w=1u l=0.13u ng=1    $ same as xn1t
xp2t  t2   vss  p2   vdd  sg13_lv_pmos w=1u l=0.13u ng=1    $ same as xp1t
xn2b  c2   t2   vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1    $ same as xn1b
xp2b  c2   t2   vdd  vdd  sg13_lv_pmos w=4u l=0.13u ng=1    $ same as xp1b

* phase 2 complement, c2b
xn2a  m2   p2   vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1    $ same as xn1a
xp2a  m2   p2   vdd  vdd  sg13_lv_pmos w=2u l=0.13u ng=1    $ same as xp1a
xn2c  c2b  m2   vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1    $ same as xn1b
xp2c  c2b  m2   vdd  vdd  sg13_lv_pmos w=4u l=0.13u ng=1    $ same as xp1b

.ends noaci_clkdrv

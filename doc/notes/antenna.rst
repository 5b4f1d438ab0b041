Antenna rules of the drawn core
===============================

Failure
-------
The sign-off command runs no antenna rules. The kit's KLayout antenna deck (`run_drc.py --antenna_only`, on one thread), run on build/layout/noaci_core.gds, reported Ant.b on 13 gates: the cumulative ratio of metal area to connected gate area was over 200 with no protection diode, at Metal3 and at every layer above. The 13 gates are on three nets:

- trim0: the bit inverter's two gates and the one unit's on switch, ratio 532;
- trim1: the inverter and two on switches, ratio 346 to 352;
- trim2: the inverter and four on switches, ratio 211 to 218.

The gates of each net differ a little at Metal1 and Metal2, where the deck counts only what each gate reaches through those layers; from Metal3 on they share one net. trim3 to trim6 have 8 to 64 switches each and stay under 200.

Cause
-----
trim0 to trim2 are input pins that in this block reach only gates: the bit inverter (0.195 um^2) and the units' 0.5 um x 0.5 um on switches. Each runs as a Metal3 row bus through all three rows of the 3 x 45 unit array and on across the periphery to its pad, some 230 um^2 of Metal3, so the few gates of the low bits carry far more than 200 times their area. The deck grows its connectivity one layer at a time, and the bus joins the gates through Metal2 stubs, so the whole bus counts from Metal3 on.

Fix
---
Each of trim0, trim1 and trim2 carries a kit dantenna (SG13_dev PCell, 0.78 um x 0.78 um of N+ in the substrate, 0.61 um^2) under the bit's bottom pad, joined on Via1 to the input's Metal2 riser (layout/noaci_core.py, ANTENNA_BITS). The diode moves the whole net to Ant.e, whose limit is 20000. The PCell's Metal1 ends at its contacts' edges, so a Metal1 box 0.05 um larger goes over it (M1.c1). The diode lies 0.57 um below the periphery's substrate rail, so the N+ area has a tie well within 20 um (LU.b).

The other way, a jump to Metal4 beside each of the 13 gates, was not used. It would cut the buses at seven units only, so those units would no longer be drawn like the rest of the array, and any later Metal3 link to a gate would open the rule again. A diode guards the whole line wherever it runs. The diode is reverse-biased at both levels of the code and adds a junction of about 0.6 um^2 to a static input.

A diode is a device, so it stands in the schematic too: cells/typeout.py types out xant0 to xant2 (dantenna, substrate vss first, then the trim line) into cells/noaci_trimdac.spice, and tests/test_typeout.py checks them and that the layout guards the same bits. Magic extracts them as dantenna with the same pins and size, and ngspice takes the kit's subcircuit from the diode corner section (cornerDIO.lib) of the sign-off header; the schematic run of core_headroom gives the same figure as before.

`make antenna` runs the deck on every GDS under build/layout/ with layout/antenna.py, which prints one line per GDS and fails on a violation, on a deck that cannot run or exits abnormally, on a missing or unreadable report and when there is no GDS. `make check` runs it after the layout. tests/test_antenna.py draws a 0.25 um^2 gate on a 200 um Metal3 wire (tests/cases/antenna_wire.py), which the deck fails at a ratio of 402, and its twin with a dantenna, which passes.

Result
------
On the first drawing `make antenna` printed `build/layout/noaci_core.gds: 13 gates over the limit, worst cumulative ratio 532 (Ant.b_Metal3)`; it now prints `build/layout/noaci_core.gds: clean`. `signoff run signoff/noaci_core.toml` passes drc, lvs, pex, core_headroom and the planted layout fault (caught by drc on LU.b). The core keeps its size, 200.66 um x 275.34 um (55,250 um^2); lvs matches 439 devices and 20 ports (436 before, the three diodes added), and the wiring capacitance is 4150.5 fF against 4150.2 fF before.

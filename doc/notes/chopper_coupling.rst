Clock coupling of the drawn input chopper
=========================================

Failure
-------
The first drawing of the chopper and pair passed drc and lvs, but its extraction coupled the clocks unequally to the two sides. The capacitance from c1 to gp was 0.91 fF against 0.48 fF to gn, and from c1 to sump 0.69 fF against 0.19 fF to sumn. Every chopper edge then injects a differential charge at the pair's gates, which the trim must cancel and which changes with the clock edges over corners. The figures come from signoff's extraction of the chopper and pair drawn alone, in a configuration of that block kept outside the project.

Cause
-----
Each of c1 and c2 came down to its gate line on one Metal3 riser beside the pair's axis, so one riser ran next to the gp side's wiring only. Two smaller imbalances had the same kind of cause. The fn drain strap was the outermost strap of one pair row and lay next to the c2 line (0.26 fF from c2 to fn against 0.005 fF to fp). The c2 line also ran 1.7 um above the poly ends of that row's units, which are all of the gn side (0.74 fF to gp against 0.81 fF to gn).

Fix
---
Each clock comes down on a mirrored pair of risers, and the sump and sumn strap lies between the gp and gn straps. In both pair rows the tail strap is outermost, and the chopper sits 1.5 um higher, which costs 2% of the block's area. The committed core gives the coupling below (`make layout`, then `signoff run signoff/noaci_core.toml`, extracted).

.. list-table::
   :header-rows: 1

   * - Coupling
     - To gp
     - To gn
   * - c1
     - 1.072 fF
     - 1.066 fF
   * - c2
     - 0.738 fF
     - 0.762 fF
   * - total on the node
     - 65.46 fF
     - 65.39 fF

The total on sump and sumn is 20.25 fF each, on fp and fn 30.7 and 32.9 fF. The routes of fp and fn from the sign switches to the pair were later drawn as mirror images with the same length and crossings, which gives 33.55 and 33.58 fF.

First-stage gain with simple loads
==================================

Failure
-------
The first cut of the first stage was the NMOS pair with PMOS current-source loads. An operating point at tt and 27 C gave A1 of 30 dB against the 46 dB of section 4.2 of the plan, so the second-stage offset over A1 and the static gain error both missed their budgets.

Cause
-----
The sg13_lv_nmos output resistance is low at the pair's current. A probe of single devices at 20 uA gave 55 kohm at L = 1 um and 80 kohm at L = 2 um, so the pair's own ro sets A1 near gm x 55 kohm whatever the load. A telescopic NMOS cascode does not fit either. The second-stage PMOS gate sits at vdd - 0.45 V to vdd - 0.6 V, which leaves about 0.3 V above the pair's source at 1.14 V and 0 C with a 0.65 V common mode.

Fix
---
The first stage is a folded cascode. The pair's drains (fp, fn) are held near vdd - 0.28 V by PMOS cascodes, and the first-stage outputs (dp, dn) are NMOS-cascoded current sinks below them. The first cascodes at L = 0.5 um gave only gm x ro of 6, so they were lengthened to 1 um. Then the PMOS cascode was pushed into triode at fast and 70 C, where the stage-2 gate rose to 0.82 V, so the cascode bias diode was widened to W/L 1 (vcp near vdd - 0.78 V) and the stage-2 PMOS narrowed to 100 um for a larger Vsg.

An operating point of the macro with the choppers held in phase 1, before the top-source split of cmfb_loop.rst, then gave an open-loop gain of 84 dB at tt, 85 dB at slow and 79 dB at fast (schematic, an operating point run by hand outside CI). The trim DAC was moved to the fold nodes, where its PMOS sign switches see about 0.9 V of drive.

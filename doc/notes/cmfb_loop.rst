Common-mode loop phase margin
=============================

Failure
-------
The stability bench gave a common-mode loop crossover of 4.7 MHz with a phase margin of 8 degrees at tt (schematic, signoff sim of the stability bench). The first cut drove the whole 40 uA of each folded-cascode top source from the CMFB diode.

Cause
-----
With the whole top current under CMFB control the common-mode transconductance into the first-stage outputs was close to that of the pair, so the common-mode loop, whose feedback factor is near 1, crossed over near the second-stage pole. The CMFB diode also carried the gate capacitance of both 40 um by 2 um top devices, which put the error amplifier's pole near 10 MHz.

Fix
---
Each top source is split. Seven bias units (35 uA) are mirrored from vbp, and only 5 uA comes from a small device on the CMFB line. The common-mode loop then crosses at 0.92 MHz with 76 degrees of margin, and the error amplifier's pole moved to 51 MHz, 55 times the crossover (stability bench, tt, schematic, with the 20 fF wire load of the CMFB line). The CMFB can correct up to about 5 uA of imbalance a side between the vbp and vbn mirrors.

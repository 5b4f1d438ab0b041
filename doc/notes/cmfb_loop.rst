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
Only one of the eight units of each top source (xcmp, xcmn, 5 uA) is driven from the CMFB line directly. The other seven (xcsp, xcsn) take their gate through xrlp, 1 Mohm of rppd into their 3 pF, so they follow the CMFB below about 50 kHz and add no transconductance near the crossover. Above the zero of this pole-zero pair, near 400 kHz, the loop sees one unit a side, and the gates behind xrlp no longer load the CMFB diode. The 0.6 pF capacitors across the sense resistors (xcfp, xcfn) cancel the pole that the sense network makes with the gate of xma. Without them the margin at tt falls from 66.9 to 52.0 degrees (stability bench, tt, schematic, run by hand without the two capacitors).

A first fix mirrored the seven units from vbp, which gave 76 degrees at tt, but it left the CMFB too little range (cmfb_range.rst). The filtered share keeps that range and the margin below (stability bench, schematic, with the 20 fF wire load of the CMFB line).

.. list-table::
   :header-rows: 1

   * - Corner
     - Common-mode crossover
     - Phase margin
     - Error amplifier pole
   * - tt
     - 1.42 MHz
     - 66.9 degrees
     - 24.3 MHz
   * - slow
     - 1.09 MHz
     - 64.7 degrees
     - 21.4 MHz
   * - fast
     - 1.81 MHz
     - 68.0 degrees
     - 27.5 MHz

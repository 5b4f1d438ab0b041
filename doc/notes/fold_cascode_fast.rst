PMOS fold cascode at the fast corner
====================================

Failure
-------
An operating point of the amplifier at fast (ff, 1.26 V, 70 C) with the choppers held in phase 1 put the PMOS cascodes of load1 at a Vds of 169 mV against a Vdsat of 176 mV, so they were 7 mV into triode (schematic, an operating point run by hand outside CI). The stability bench gave a differential loop gain at DC of 37.8 dB at fast against 45.7 dB at tt (schematic), which is an open-loop gain near 78 dB.

Cause
-----
The top source and the cascode share the voltage from vdd down to the stage-2 gate (dp), which is the Vsg of the stage-2 PMOS. At fast that Vsg was 444 mV, while the two Vdsat values add up to 357 mV. The cascode bias sets the top source's Vds to 276 mV at fast against 186 mV at slow, so nearly the whole remainder went to the top source and none to the cascode.

Fix
---
The stage-2 PMOS devices are 50 um wide instead of 100 um, which raises their Vsg to 526 mV at fast and to 548 mV at tt. The stage-2 current is set by its loads and does not change. The margins (Vds - Vdsat) below come from the same operating point run on the present cells.

.. list-table::
   :header-rows: 1

   * - Corner
     - Stage-2 Vsg
     - Top source
     - PMOS cascode
     - NMOS cascode
     - Fold sink
   * - tt
     - 548 mV
     - 75 mV
     - 179 mV
     - 325 mV
     - 71 mV
   * - slow
     - 571 mV
     - 57 mV
     - 260 mV
     - 285 mV
     - 59 mV
   * - fast
     - 526 mV
     - 97 mV
     - 73 mV
     - 338 mV
     - 92 mV

The differential loop gain at DC is now 43.8 dB at tt, 44.4 dB at slow and 41.4 dB at fast (stability bench, schematic). The stage-2 gain falls with its gm, so tt and slow lose about 2 dB, and the worst corner gains 3.6 dB. The phase margins moved by less than 1 degree.

Trim DAC linearity at the major carry and the sign change
==========================================================

Failure
-------
The first trim DAC had one sink per bit, binary-weighted by its multiplier, with one bit switch between the sink and the sum node. The dnl bench (choppers held in phase 1, inputs shorted) was run on a copy of the present amplifier with that DAC put back in place of the unit-cell DAC (signoff sim of dnl, nominal, schematic, outside CI). It gave the figures below, against the dac_dnl rows' range of -0.9 to +0.4 LSB.

.. list-table::
   :header-rows: 1

   * - Corner
     - LSB of the held output
     - Smallest DNL
     - Largest DNL
   * - tt
     - 5.46 mV
     - -0.617 LSB at 63/64 and -64/-63
     - +0.064 LSB
   * - fast
     - 6.31 mV
     - -0.185 LSB at 63/64 and -64/-63
     - +0.993 LSB at -1/0

Cause
-----
At the major carry the bit switch cascoded its own sink. Its Vgs grew with the bit's current, so a wide bit's sink sat at a lower drain voltage than bit 0's, and the channel-length modulation of the 20 um sinks gave the wide bits less current per unit. Bit 6 (64 units) fell short of bits 0 to 5 (63 units) by most of an LSB.

At code 0 every bit switch was off, but at fast and 70 C the seven off switches still leaked into the sum node, and the sign switch passed that current to one side of the first stage. The step from -1 to 0 then carried about one extra LSB.

Fix
---
The DAC is built from one unit cell, noaci_dacunit: a 1 um by 50 um sink with two switches of its own. One switch connects the sink to the sum node when the unit is on, the other to a dump node (vdd) when it is off. Every unit then carries the same current into the same drain voltage, whichever bit it belongs to, and an off unit's current never reaches the sum node. The reference is four diode-connected units of the same cell, and cells/typeout.py types out the 127 bit units, the reference and the bit inverters.

The same dnl bench on the present DAC gave the figures below (signoff sim of dnl, nominal, schematic). With the ten fixed-seed mismatch samples the DNL lay between -0.178 and +0.148 LSB at tt (the dac_dnl rows in the sign-off run of CI that the README names) and between -0.151 and +0.117 LSB at fast (signoff sim of dnl at fast, seeds 1 to 10, schematic, outside CI).

.. list-table::
   :header-rows: 1

   * - Corner
     - LSB of the held output
     - Smallest DNL
     - Largest DNL
   * - tt
     - 5.58 mV
     - -0.0006 LSB
     - +0.0036 LSB
   * - fast
     - 5.57 mV
     - -0.0007 LSB
     - +0.0164 LSB

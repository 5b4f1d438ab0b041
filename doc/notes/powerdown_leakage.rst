Leakage with en low
===================

Failure
-------
The first power-down circuit held the bias rails, gated the start-up leg and the clock drivers, pulled the second-stage gates to vdd and joined the outputs. At fast (ff, 1.26 V, 70 C, extracted core) the powerdown deck read 1.07 uA from vdd, over the 1 uA limit, in both its runs (en falling at 20 us, and from the en-low operating point). Each bridge leg fed 0.53 uA into the amplifier, and the joined outputs sat at 63 mV. At tt the same deck read 0.144 and 0.073 uA.

Cause
-----
An operating point with en low at fast, with the drain current of each device printed, showed three paths in which a single off device stood between the supply and ground.

.. list-table::
   :header-rows: 1

   * - Path
     - Off device
     - Current
   * - vbp hold (xhp) into the beta multiplier's xmn2 and its resistor
     - xmn2, 16 units of 4u/1u, 1.25 V across it
     - 421 nA from vdd
   * - xdb and xmb of the CMFB, on because vcm stays at half the supply
     - the CMFB tail, 4 units of 4u/1u
     - 99 nA from vdd
   * - bridge legs through Rin and Rf into the joined outputs
     - the second-stage loads, 24 units of 8u/4u a side
     - 539 nA a side from the bridge

Long NMOS devices at zero Vgs leak 6 to 7 nA for each unit of W/L at fast and 70 C. The loads' 96 squares each side pulled the joined outputs down to 63 mV, so the bridge, not vdd, supplied their leakage.

Fix
---
Each of the three paths now has a second off device in series, an NMOS switch whose gate is en.

.. list-table::
   :header-rows: 1

   * - Switch
     - Size
     - Drop with en high
   * - xrsw under the bias resistor
     - 10u/0.13u
     - about 0.1 kohm, 0.4% of the 24 kohm resistor
   * - xtsw under the CMFB tail
     - 10u/0.13u
     - about 2 mV at 20 uA
   * - xlsw under both second-stage loads, with xdsw under their diode
     - 40u/0.13u and 0.84u/0.13u
     - about 6 mV at fast, the same under the diode

The first diode switch, 0.6u wide, dropped 8.4 mV where the loads' switch dropped 5.8 mV at fast, so the loads carried 28.4 times the diode's current in place of 26.3, and the supply at tt rose from 399.4 to 405.9 uA (sample 6 to 436.5 uA). At 0.84u, 1/48 of xlsw for 1/48 of its current, the supply at tt read 398.8 uA and sample 6 428.7 uA (`signoff sim ... supply --corner tt`, schematic cells with the extracted core).

After the fix the powerdown deck at fast read 0.561 uA from vdd in both runs, bridge legs 20 and 15 nA, outputs 5 uV apart (`signoff sim ... powerdown --corner fast` on d42db1e). The largest remaining paths at fast are the pull-ups of xp and xn through the open output chopper into the fold sinks (45 nA a side) and the NMOS cascode bias leg (33 nA); every other device carries less than 20 nA.

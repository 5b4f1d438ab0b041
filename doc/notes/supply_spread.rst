Supply current on every mismatch sample
=======================================

Failure
-------
The supply bench at tt over the ten fixed-seed mismatch samples of CI gave 387.2 to 464.1 uA, against 415.6 uA for the nominal part and a limit of 450 uA (`signoff sim signoff/noaci.toml supply --corner tt --samples 10` on 2dca883, extracted core). Sample 6 drew 464.1 uA and sample 5 446.1 uA. The sigma of the ten was 23 uA, so nominal plus three sigma came to 485 uA, and about one part in fifteen would miss the limit. The second-stage loads carried 143.1 uA a half at tt with the outputs at vcm, where the cell stated 120 uA.

Cause
-----
Two things set the figure.

The second-stage loads mirror one 8u/2u unit 24 times. At 5.1 uA that unit runs in weak inversion with vbl at 0.27 V, where the drain voltage moves the current through the threshold. A 24:1 mirror of these units on its own (nominal, tt) gave 1.017, 1.171 and 1.277 times 24 times the diode's current with the outputs at 0.3, 0.6 and 0.85 V. The supply bench's 5 mV bridge puts the outputs at 0.35 and 0.85 V, 128 and 156 uA.

The spread comes from the two reference diodes of the beta multiplier. An operating point of the schematic over seeds 1 to 20 gave a reference current sigma of 3.79%, and sample 6 decomposed as follows (schematic, tt, 5 mV bridge).

.. list-table::
   :header-rows: 1

   * - Current
     - Nominal
     - Sample 6
   * - Reference (xmn1)
     - 4.94 uA
     - 5.41 uA
   * - Pair tail
     - 41.7 uA
     - 50.5 uA
   * - Top source, one side
     - 34.7 uA
     - 42.3 uA
   * - Second stage, both halves
     - 283.8 uA
     - 309.4 uA
   * - Supply
     - 415.5 uA
     - 465.1 uA

A Vth offset of xmn1 raises the voltage across the resistor, about 73 mV with K = 4, and raises vbn with it, so the reference and every NMOS mirror of vbn move the same way. The vbp diode does the same to the second stage through xbl.

Attempts
--------
Each variant was run as an operating point of the whole amplifier on the schematic at tt with the 5 mV bridge, nominal and over seeds 1 to 20. The draws of a variant with another device count fall on other devices, so the sigma is compared and not each seed.

.. list-table::
   :header-rows: 1

   * - Variant
     - Nominal
     - Sigma
     - Nominal plus three sigma
   * - Cells of 2dca883
     - 415.5 uA
     - 20.2 uA
     - 476.3 uA
   * - Second-stage units 8u/4u, 24 a half
     - 398.3 uA
     - 19.2 uA
     - 455.9 uA
   * - K = 16, resistor 87 um (5.3 uA)
     - 441.4 uA
     - 15.0 uA
     - 486.3 uA
   * - K = 16 with both legs at 10 uA
     - 450.5 uA
     - 11.8 uA
     - 485.9 uA
   * - K = 16 and 8u/4u units (adopted)
     - 399.3 uA
     - 12.7 uA
     - 437.4 uA
   * - K = 16, legs at 10 uA, 22 units of 8u/4u
     - 387.2 uA
     - 9.1 uA
     - 414.6 uA

K = 16 doubles the voltage across the resistor (about 24 kohm, rppd 1u by 91.7u, for 5.1 uA), so the same Vth offsets move the reference half as much, and the reference sigma falls from 3.79% to 2.00%. Legs of 10 uA halve the diodes' mismatch variance but cost 10 uA, which the narrower spread does not repay. Units of 8u/4u carry 1.099 times the diode's current at 0.6 V against 1.171 for 8u/2u, and their sigma in a 24:1 mirror falls from 1.44% to 0.84%.

Fix
---
The beta multiplier has 16 units in xmn2 and a 24 kohm resistor, and the second-stage loads and their diode are 8u/4u units, 24 a half. At the outputs' common mode the second stage carries 134.5 uA a half at tt, 102.9 uA at slow and 182.1 uA at fast, against 143.1, 105.1 and 199.5 uA before, and the cell states these currents. The reference is 5.10, 3.92 and 6.92 uA at tt, slow and fast, against 5.09, 3.79 and 7.09 uA.

The supply bench at tt on the extracted core and the ten samples of CI gave 399.4 uA nominal and 386.5 to 431.3 uA over the samples, sample 6 the highest (`signoff sim signoff/noaci.toml supply --corner tt --samples 10` on 9a77b43). The project row supply_samples holds every sample at 450 uA. The second stage at slow keeps nearly its former current, so settling_sar_1us at slow moved from 0.642 to 0.598 mV.

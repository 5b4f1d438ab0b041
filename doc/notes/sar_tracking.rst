Settling into the SAR's switched sampling capacitor
===================================================

Failure
-------
The SAR resets its 2 pF between samples and joins it to outp and outn only for a tracking window that ends at the sample instant. The settling_sar bench (benches/settling_sar.sp, code 12, 5 mV bridge, the window ending 9.5 us after each chopper edge) gave the following errors at the sample instant against the settled output, worst of two edges of opposite direction, on the cells with 4 pF Miller capacitors and 70 uA in each second-stage half (`signoff sim` of settling_sar at each corner, extracted core, other cells from the schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - 2 us window
     - 1 us window
   * - tt
     - 0.298 mV
     - 1.251 mV
   * - slow
     - 0.638 mV
     - 1.773 mV
   * - fast
     - 0.091 mV
     - 0.686 mV

The 2 us window met 0.8 mV at every corner, and the 1 us window missed it at tt and slow.

Cause
-----
A waveform of the run at slow with 2 pF Miller capacitors (attempt 1 below) shows the sequence. Joining the reset capacitor halves the differential output within 2 ns (570 to 261 mV), and the second stage restores it within about 50 ns, but to 577.7 mV, 8 mV beyond the settled value. That excess then decays with the time constant of the differential loop, 0.53 us at a crossover of 297 kHz, and it is in proportion to the output (8.0 mV of 570 mV and 5.8 mV of 427 mV at the two edges). The common mode jumps by up to 65 mV at the connection and is back within 0.2 us, before the excess has decayed. The figures agree with the dip reaching the summing nodes through the 1 Mohm feedback resistors: a dip of about 150 mV on each output for 15 ns puts 2.25 fC on each summing node of about 90 fF, 25 uV a side and 50 uV across them, which the gain of 100 makes 5 mV at the output.

The error at the sample therefore falls with a faster differential loop (a shorter tail) and with a stronger second stage (a shorter, shallower dip).

Attempts
--------
Each attempt was run with `signoff sim` at slow for settling_sar, at slow and fast for stability, and at tt for supply, on the extracted core and the other cells from the schematic. The first line holds the cells before any change, with the margins of the CI run of 1ef1eeb.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - 2 us, slow
     - 1 us, slow
     - Crossover, slow
     - Margin dm, slow / fast
     - Margin cm, slow / fast
     - Supply, tt
   * - none
     - 4 pF, 70 uA
     - 0.638 mV
     - 1.773 mV
     - 151 kHz
     - 87.0 / 85.4 deg
     - 64.5 / 67.7 deg
     - 297.3 uA
   * - 1
     - Miller 2 pF
     - 0.167 mV
     - 1.441 mV
     - 297 kHz
     - 83.9 / 80.6 deg
     - 66.3 / 65.8 deg
     - not run, no current changed
   * - 2
     - Miller 2 pF, second stage 110 uA a half
     - 0.113 mV
     - 0.938 mV
     - 295 kHz
     - 84.3 / 81.2 deg
     - 66.6 / 66.8 deg
     - 391.9 uA
   * - 3
     - Miller 1.5 pF, second stage 120 uA a half
     - 0.031 mV
     - 0.601 mV
     - 388 kHz
     - 82.5 / 78.3 deg
     - 65.4 / 64.6 deg
     - 415.6 uA

Halving the Miller capacitors alone doubled the crossover but deepened the dip, so the 1 us error fell only from 1.77 to 1.44 mV. A second stage 1.57 times stronger at the same crossover brought it to 0.94 mV. The PMOS widths grew with the current, so Vsg stays near 0.55 V.

Fix
---
Attempt 3 is the design: 1.5 pF Miller capacitors and 120 uA in each second-stage half (cells/noaci_stage2.spice). With it the settling_sar bench gave 0.0016 and 0.163 mV at tt and 0.00017 and 0.0041 mV at fast for the 2 us and 1 us windows, so settling_sar_1us is met at every corner. At slow the noise bench gave 27.83 nV/rtHz, the headroom bench 175.96 mV, the settling bench 0.0001 mV and the function bench 498.6 mV. The supply at tt rose by 118 uA, to 34 uA under its limit. Every row was then run by CI.

The second gain range is not built yet, and its loop crosses about nine times higher. A scratch copy of the stability deck at fast, with an ideal 111.1 kohm resistor across each Rf to give range 2's feedback ratio, gave differential margins of 57.5, 61.6 and 54.9 degrees at crossovers of 4.3, 4.3 and 5.4 MHz for attempts 1, 2 and 3, and common-mode margins of 65.7, 66.5 and 64.5 degrees. That estimate leaves the range switch's own resistance and capacitance out.

Step bound
----------
The runs above bounded the transient's step at 100 ns. On the cells before the change that read within 0.004 mV of a 20 ns bound at slow (0.638 and 1.773 mV against 0.642 and 1.777 mV). On attempt 3 it did not: the 1 us error at slow read 0.601 mV at 100 ns, 0.633 mV at 50 ns, 0.642 mV at 20 ns and 0.644 mV at 10 ns, because the dip after each connection now recovers within 50 ns. The deck bounds its step at 20 ns, and CI's figures come from that bound. A run at 20 ns took 216 CPU seconds at slow, against 91 s at 100 ns and 487 s at 10 ns.

The phases of the bench were first held for 50 us, as in the settling bench, a 260 us run. Held for 20 us, a 110 us run, they gave the same settled outputs within 0.1 uV and the same errors within 0.00001 mV at tt, slow and fast (`signoff sim` against the CI run of ced329b), at about half the CPU time, so the deck runs 20 us phases.

Bench failure: the held plates
------------------------------
The first settling_sar deck read the plates 10 ns after the track switches opened. At slow it gave 3.30 mV with the 2 us window, against 0.64 mV read at the sample instant, because the switches inject their channel charge as they open, and that charge follows the plate voltage (2.7 mV at 570 mV). That error belongs to the sampler, and a SAR that samples on its bottom plates does not see it. The deck now reads the plates at the sample instant, while the switches are still closed.

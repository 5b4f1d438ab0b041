Output common-mode range of the CMFB
====================================

Failure
-------
With the inputs shorted and the choppers running, the cm bench put the output common mode of the nominal amplifier above vcm by the amounts in the table below. The runs used the cells in which the CMFB drove 5 uA of each 40 uA top source (cm bench, nominal, schematic, the bench's deck run by hand outside CI). The output_cm row allows 50 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bridge common mode 0.55 V
     - Bridge common mode 0.65 V
   * - tt
     - 35.6 mV
     - 66.6 mV
   * - fast
     - 101.7 mV
     - 145.0 mV

Cause
-----
Seven units of each top source were mirrored from vbp, while the pair's tail and the fold sinks are mirrored from vbn. The two mirrors drift apart over the corners, so the first stage needed 3 to 13 uA a side from the CMFB, against 5 uA at zero error and a ceiling near 10 uA. At fast the error amplifier was almost fully steered and xcmp was in triode. The tail is not cascoded, so its current rises with the bridge common mode, and the weak loop let that move the output common mode by 31 mV at tt and 43 mV at fast for 100 mV at the bridge.

Fix
---
The whole 40 uA of each top source now follows the CMFB. The error amplifier's diodes are two CMFB units each, and load1 mirrors eight units a side from them, one directly (xcmp, xcmn) and seven (xcsp, xcsn) through xrlp, a 1 Mohm rppd into the 3 pF of their gates. At zero error the CMFB tail of four vbn units sets 40 uA a side, so the top current follows the fold sinks and the pair's tail over the corners, and the CMFB can move it by 40 uA either way. The filter keeps the fast share at one unit, which holds the common-mode crossover near 1.4 MHz (cmfb_loop.rst).

The bridge common mode now moves the output common mode by 3.1 to 3.6 mV for 100 mV over the samples below, so the tail was left without a cascode and keeps its 176 mV of headroom margin at slow.

The cm bench gave the figures below for ten mismatch samples at each corner (the cm bench in the sign-off run of CI that the README names, seeds 1 to 10, schematic). The worst error is the larger of the two magnitudes, and sample 6 gives it at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bridge common mode 0.55 V
     - Bridge common mode 0.65 V
     - Worst error
   * - tt
     - -4.07 to 6.58 mV
     - -0.80 to 9.95 mV
     - 9.95 mV
   * - slow
     - -1.80 to 8.92 mV
     - 1.63 to 12.49 mV
     - 12.49 mV
   * - fast
     - -4.90 to 5.89 mV
     - -1.76 to 9.11 mV
     - 9.11 mV

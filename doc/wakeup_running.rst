Wake-up with the chopper clock running
======================================

1. Design
---------
The wakeup bench (benches/wakeup.sp) holds the choppers in phase 1 and reads the trim current at codes +127 and -127 in range 1, against a bridge counter-voltage. `make wakeup-running` runs benches/wakeup_running.sp once at tt with the 50 kHz clock running, beside the held-phase bench, outside CI. It checks that holding the clock does not change the wake-up time.

The running deck works in range 2, where full code moves the output by about 80 mV in each phase and both phases stay within the output swing. Each read point lies in phase 1 or phase 2 and at least 1 us after the clock edge that began its phase. The wake-up time runs from the start of the supply ramp, or from the en edge, until every read point stays within half an LSB of its phase's value in the last period of the run and the output common mode within 5 mV of it. The LSB is the distance between the two phases at the end of the run over 2 x 127. The held operating points that the held-phase bench uses did not converge in range 2 at tt (phase 2 at code 127, phase 1 at code -126), so the running deck reads its final values from the run itself.

2. Result
---------
The following table compares the two benches at tt, nominal part, on the cells with the trim DAC's power-down holds, extracted core. The held-phase figures come from `signoff sim signoff/noaci.toml wakeup --corner tt` and the running figures from `signoff sim sweeps/wakeup_running.toml wakeup_running --corner tt`, the two benches that `make wakeup-running` runs.

.. list-table::
   :header-rows: 1

   * - Case
     - Held phase (us)
     - Clock running (us)
     - Difference
   * - Supply ramp from 0 V in 10 us, worse of codes +127 and -127
     - 38.00
     - 37.90
     - -0.3%
   * - en rising from the en-low operating point, worse of codes +127 and -127
     - 29.30
     - 30.14
     - +2.9%

Both cases agree within 10%, so the held-phase bench stands for the running amplifier. The running deck read an output LSB of 0.628 mV in range 2. Its run took 228 s from its first file to its last, against 69 s for the held-phase bench, both run by one `make wakeup-running` on a machine with no other load.

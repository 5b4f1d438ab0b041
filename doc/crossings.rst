NOACI block benches at the crossings of the ranges
==================================================

The sign-off corners pair the slow process with worst-case passives, cold and low supply, and the fast process with best-case passives, hot and high supply. The specification's ranges also allow the crossings below, which sign-off does not run. `make crossings` runs each block's shortest bench once at each of them, from sweeps/crossings.toml, outside CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Resistors, capacitors, HBT
     - Supply
     - Temperature
   * - fast_hot_low
     - ff
     - typical
     - 1.14 V
     - 70 C
   * - slow_bcs
     - ss
     - bcs
     - 1.14 V
     - 0 C
   * - fast_wcs
     - ff
     - wcs
     - 1.26 V
     - 70 C

Every figure below comes from one run of the commands of `make crossings` (with -j 5) on commit f353d05, whose cells have the beta multiplier with K = 16 and the second stage's 8u/4u loads, with the drawn core from its extraction and every other cell from its schematic, nominal devices (no mismatch). The output common mode of the differential benches is measured against vcm. Rows named in the last column are the sign-off rows, read at these crossings against the same limits. No block stopped working and no row was missed at any crossing, so nothing from this run stands in signoff/pending. The run took 4.1 minutes of wall time and 14.9 CPU minutes on 8 cores, beside other runs. The earlier run, on the schematic of the core before it was drawn and the slower second stage, gave differential crossovers of 194 to 228 kHz where this one gives 498 to 609 kHz, with margins of 79.7 to 80.2 degrees against 86.3 to 86.4.

Blocks and their benches: startup (bias), chopper (clock driver and switches), span and dnl (trim DAC), stability (OTA, CMFB and feedback), cm (common mode of the whole), function at both bridge common modes (the whole).

fast_hot_low
------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Value
     - Row and limit
   * - startup
     - bias settling, ramp and zero-current start
     - 7.35 us
     - startup_time, at most 50 us
   * - startup
     - bias reference current
     - 5.92 uA
     - startup_current, at least 1 uA
   * - chopper
     - on-resistance, input and output switches
     - 0.158 and 0.356 kohm
     -
   * - chopper
     - slowest edge, largest skew, clock driver current
     - 0.300 ns, 0.073 ns, 0.067 uA
     -
   * - span
     - offset at codes -127 and +127
     - -7.00 and 7.00 mV
     - span_low at most -6 mV, span_high at least 6 mV
   * - dnl
     - smallest and largest DNL, LSB of the held output
     - -0.0005 and 0.0109 LSB, 5.47 mV
     - dac_dnl (held at tt): -0.9 to 0.4 LSB
   * - stability
     - differential loop: phase margin, crossover, DC loop gain
     - 79.7 deg, 572 kHz, 43.5 dB
     - stability_dm, at least 45 deg
   * - stability
     - common-mode loop: phase margin, crossover, error amplifier pole
     - 68.0 deg, 3.51 MHz, 25.1 MHz
     - stability_cm, at least 45 deg
   * - cm
     - output common mode against vcm, bridge at 0.55 and 0.65 V
     - 3.31 and 6.51 mV
     - output_cm, at most 50 mV
   * - function
     - settled output, phase step, output common mode, bridge at 0.55 V
     - 496.2 mV, 0.056 mV, 3.31 mV
     - function, 472 to 529.7 mV
   * - function
     - the same, bridge at 0.65 V
     - 496.0 mV, 0.054 mV, 6.51 mV
     - function, 472 to 529.7 mV

slow_bcs
--------

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Value
     - Row and limit
   * - startup
     - bias settling, ramp and zero-current start
     - 7.96 us
     - startup_time, at most 50 us
   * - startup
     - bias reference current
     - 4.73 uA
     - startup_current, at least 1 uA
   * - chopper
     - on-resistance, input and output switches
     - 0.848 and 1.495 kohm
     -
   * - chopper
     - slowest edge, largest skew, clock driver current
     - 0.331 ns, 0.106 ns, 0.027 uA
     -
   * - span
     - offset at codes -127 and +127
     - -7.63 and 7.63 mV
     - span_low at most -6 mV, span_high at least 6 mV
   * - dnl
     - smallest and largest DNL, LSB of the held output
     - -0.0009 and 0.0018 LSB, 5.92 mV
     - dac_dnl (held at tt): -0.9 to 0.4 LSB
   * - stability
     - differential loop: phase margin, crossover, DC loop gain
     - 80.0 deg, 609 kHz, 46.8 dB
     - stability_dm, at least 45 deg
   * - stability
     - common-mode loop: phase margin, crossover, error amplifier pole
     - 65.8 deg, 3.66 MHz, 24.7 MHz
     - stability_cm, at least 45 deg
   * - cm
     - output common mode against vcm, bridge at 0.55 and 0.65 V
     - 4.87 and 8.36 mV
     - output_cm, at most 50 mV
   * - function
     - settled output, phase step, output common mode, bridge at 0.55 V
     - 494.3 mV, 0.004 mV, 4.87 mV
     - function, 472 to 529.7 mV
   * - function
     - the same, bridge at 0.65 V
     - 494.3 mV, 0.004 mV, 8.37 mV
     - function, 472 to 529.7 mV

fast_wcs
--------

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Value
     - Row and limit
   * - startup
     - bias settling, ramp and zero-current start
     - 7.21 us
     - startup_time, at most 50 us
   * - startup
     - bias reference current
     - 5.47 uA
     - startup_current, at least 1 uA
   * - chopper
     - on-resistance, input and output switches
     - 0.093 and 0.267 kohm
     -
   * - chopper
     - slowest edge, largest skew, clock driver current
     - 0.284 ns, 0.069 ns, 0.081 uA
     -
   * - span
     - offset at codes -127 and +127
     - -6.95 and 6.95 mV
     - span_low at most -6 mV, span_high at least 6 mV
   * - dnl
     - smallest and largest DNL, LSB of the held output
     - -0.0002 and 0.0177 LSB, 5.46 mV
     - dac_dnl (held at tt): -0.9 to 0.4 LSB
   * - stability
     - differential loop: phase margin, crossover, DC loop gain
     - 80.2 deg, 498 kHz, 45.3 dB
     - stability_dm, at least 45 deg
   * - stability
     - common-mode loop: phase margin, crossover, error amplifier pole
     - 69.2 deg, 3.18 MHz, 24.1 MHz
     - stability_cm, at least 45 deg
   * - cm
     - output common mode against vcm, bridge at 0.55 and 0.65 V
     - -1.23 and 1.92 mV
     - output_cm, at most 50 mV
   * - function
     - settled output, phase step, output common mode, bridge at 0.55 V
     - 499.0 mV, 0.096 mV, -1.22 mV
     - function, 472 to 529.7 mV
   * - function
     - the same, bridge at 0.65 V
     - 498.9 mV, 0.092 mV, 1.92 mV
     - function, 472 to 529.7 mV

Not run at the crossings: the trim, drift, psrr, gain, noise, settling, supply and headroom benches, and mismatch. The dac_dnl and output_cm rows are judged in sign-off with ten mismatch samples; here they are read on nominal devices only.

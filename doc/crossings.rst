NOACI block benches at the crossings of the ranges
==================================================

The sign-off corners pair the slow process with worst-case passives, cold and low supply, and the fast process with best-case passives, hot and high supply. The specification's ranges also allow the crossings below, which sign-off does not run. `make crossings` runs each block's shortest bench once at each of them, from sweeps/crossings.toml, outside CI. The figures below were made on the schematic, before the core was drawn; the target now runs on the extracted core and was not run again.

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

Every figure below comes from one `make crossings` run on the schematic of the committed cells, nominal devices (no mismatch), with the output common mode of the differential benches measured against vcm. Rows named in the last column are the sign-off rows, read at these crossings against the same limits. No block stopped working and no row was missed at any crossing, so nothing from this run stands in signoff/pending. The run took 5.3 minutes of wall time and 19.1 CPU minutes on 8 cores, while a ten-sample trim bench ran beside it.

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
     - 8.18 us
     - startup_time, at most 50 us
   * - startup
     - bias reference current
     - 5.96 uA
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
     - -7.06 and 7.06 mV
     - span_low at most -6 mV, span_high at least 6 mV
   * - dnl
     - smallest and largest DNL, LSB of the held output
     - -0.0006 and 0.0135 LSB, 5.50 mV
     - dac_dnl (held at tt): -0.9 to 0.4 LSB
   * - stability
     - differential loop: phase margin, crossover, DC loop gain
     - 86.3 deg, 221 kHz, 40.6 dB
     - stability_dm, at least 45 deg
   * - stability
     - common-mode loop: phase margin, crossover, error amplifier pole
     - 67.8 deg, 1.45 MHz, 25.2 MHz
     - stability_cm, at least 45 deg
   * - cm
     - output common mode against vcm, bridge at 0.55 and 0.65 V
     - 3.34 and 6.55 mV
     - output_cm, at most 50 mV
   * - function
     - settled output, phase step, output common mode, bridge at 0.55 V
     - 494.8 mV, 0.070 mV, 3.34 mV
     - function, 472 to 529.7 mV
   * - function
     - the same, bridge at 0.65 V
     - 494.6 mV, 0.068 mV, 6.55 mV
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
     - 8.70 us
     - startup_time, at most 50 us
   * - startup
     - bias reference current
     - 4.59 uA
     - startup_current, at least 1 uA
   * - chopper
     - on-resistance, input and output switches
     - 0.848 and 1.496 kohm
     -
   * - chopper
     - slowest edge, largest skew, clock driver current
     - 0.331 ns, 0.106 ns, 0.027 uA
     -
   * - span
     - offset at codes -127 and +127
     - -7.62 and 7.62 mV
     - span_low at most -6 mV, span_high at least 6 mV
   * - dnl
     - smallest and largest DNL, LSB of the held output
     - -0.0009 and 0.0018 LSB, 5.90 mV
     - dac_dnl (held at tt): -0.9 to 0.4 LSB
   * - stability
     - differential loop: phase margin, crossover, DC loop gain
     - 86.4 deg, 228 kHz, 43.8 dB
     - stability_dm, at least 45 deg
   * - stability
     - common-mode loop: phase margin, crossover, error amplifier pole
     - 64.8 deg, 1.51 MHz, 24.4 MHz
     - stability_cm, at least 45 deg
   * - cm
     - output common mode against vcm, bridge at 0.55 and 0.65 V
     - 4.70 and 8.19 mV
     - output_cm, at most 50 mV
   * - function
     - settled output, phase step, output common mode, bridge at 0.55 V
     - 493.4 mV, 0.005 mV, 4.70 mV
     - function, 472 to 529.7 mV
   * - function
     - the same, bridge at 0.65 V
     - 493.4 mV, 0.005 mV, 8.19 mV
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
     - 8.11 us
     - startup_time, at most 50 us
   * - startup
     - bias reference current
     - 5.58 uA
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
     - -7.00 and 7.00 mV
     - span_low at most -6 mV, span_high at least 6 mV
   * - dnl
     - smallest and largest DNL, LSB of the held output
     - -0.0003 and 0.0216 LSB, 5.49 mV
     - dac_dnl (held at tt): -0.9 to 0.4 LSB
   * - stability
     - differential loop: phase margin, crossover, DC loop gain
     - 86.4 deg, 194 kHz, 42.3 dB
     - stability_dm, at least 45 deg
   * - stability
     - common-mode loop: phase margin, crossover, error amplifier pole
     - 68.6 deg, 1.32 MHz, 24.4 MHz
     - stability_cm, at least 45 deg
   * - cm
     - output common mode against vcm, bridge at 0.55 and 0.65 V
     - -1.10 and 2.05 mV
     - output_cm, at most 50 mV
   * - function
     - settled output, phase step, output common mode, bridge at 0.55 V
     - 497.9 mV, 0.117 mV, -1.09 mV
     - function, 472 to 529.7 mV
   * - function
     - the same, bridge at 0.65 V
     - 497.8 mV, 0.112 mV, 2.05 mV
     - function, 472 to 529.7 mV

Not run at the crossings: the trim, drift, psrr, gain, noise, settling, supply and headroom benches, and mismatch. The dac_dnl and output_cm rows are judged in sign-off with ten mismatch samples; here they are read on nominal devices only.

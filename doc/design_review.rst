NOACI design review
===================

The plan was reviewed before design work began, and again later by reading the plan and the specification. Each finding below gives its failing case, how serious it is, what changed, and the test or run that covers it. Figures named in the last column of findings 1 to 17 come from the schematic in the runs of the sign-off configuration signoff/noaci.toml, and those of findings 18 and 19 from the extracted core.

Findings of the plan review
---------------------------

The first review gave the following seven findings.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Trim reads at codes -32 and +32 drive any core offset above 3.35 mV past full scale. A clipped read at 4.5 mV gives a slope of 0.032 instead of 0.050 mV per code, a code of 122 instead of 90, and a step near 320 mV reported as a success.
     - serious
     - Code 0 is read first, then 32 (or 64) codes toward the null. Reads within 5% of full scale count as clipped and are never interpolated. The interpolation repeats from the two in-range reads nearest the null, three rounds at most. The neighbour check is clamped to plus or minus 127, and a part whose best step exceeds 8 mV is a reject.
     - tests/test_trim.py, with a reader that clips at plus or minus 0.5 V at offsets of plus and minus 4, 5, 5.5 and 6.3 mV and parts out of range.
   * - 2
     - At code 127 the held-phase output would have to move 0.64 V differential. An output that stops at 0.5 V reads 4.95 mV, and both span rows fail with a good DAC.
     - serious
     - The span bench drives a counter-voltage from the bridge and reports the bridge voltage that returns the output to its code-0 value.
     - span bench in CI. It prints the output (swing_mv) at code 0, which the counter-voltage restores.
   * - 3
     - The settling reference at 9.95 us has itself settled only 84% at tt and 70% at slow, so a 1.1 mV error prints as 0.77 mV and passes.
     - moderate
     - Each measured edge is followed by a phase held for 50 us, and the 8 us value is compared with the end of that phase.
     - settling bench in CI at every corner.
   * - 4
     - A 70 C transient that stops with 'timestep too small' would void a sample's binding offset and ripple figures if drift shared the trim bench.
     - moderate
     - Drift has its own command bench.
     - drift bench in CI, apart from the trim bench.
   * - 5
     - Rin and Rf sit outside the choppers, so a feedback-ratio mismatch times the 80 mV between vcm and the bridge common mode is a DC offset. 1% of ratio mismatch gives 8 uV sigma.
     - moderate
     - The term is in the offset budget, Rin is drawn 2 um wide from unit segments, and the offset bench runs at the bridge common mode farthest from vcm.
     - Mismatch run of one Rin and Rf pair (30 seeds, res_typ_mismatch, 27 C), recorded in doc/notes/rppd_mismatch.rst: the term is 1.59 uV sigma. Offset row in CI at the worst common mode.
   * - 6
     - The CPU budget counted every planted fault as one gain bench. The model fault reruns the model bench at three corners, and a layout fault that only the offset row caught would rerun 30 trim runs.
     - moderate
     - Each fault is listed with its row and runs. The layout fault is a missing substrate tie, which the kit's DRC catches.
     - Measured CPU time of each bench, in the table below.
   * - 7
     - The pole rule was set for a unity-gain loop, and the common-mode loop had no pole budget.
     - moderate
     - The differential loop crosses near 150 kHz with a margin near 90 degrees. The common-mode loop crosses near 1 MHz with its error amplifier pole at least three times higher.
     - stability bench in CI at every corner. It prints both crossovers and the error amplifier's pole. The differential loop crossed at 101 to 190 kHz and the common-mode loop at 0.74 to 0.92 MHz, with the error amplifier's pole at 38 to 62 MHz.

Findings of the second review
-----------------------------

The second review gave three cases.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 8
     - The psrr row runs nominal devices, so a 20 mV supply tone moves both halves alike and the row passes however strongly the supply couples in. Supply-dependent first-stage offset is chopped up to 40 and 60 kHz, which a 10 kHz Fourier term of the continuous output misses, while the meter's averaged sample pairs return part of it at 10 kHz.
     - serious
     - The psrr deck takes the 10 kHz term of both the continuous output and the averaged sample pairs. A command bench trims fixed-seed mismatch samples at tt and 27 C and measures both terms at each corner.
     - psrr row (plain deck) and the project's psrr_trimmed row (bench psrr_trim, 5 samples at each corner) in CI, until finding 17 moved the trimmed draws into the bench named psrr and removed both.
   * - 9
     - A 10 us supply ramp can start the bias loop through the lagging mirror gate line, so a start-up leg that is missing or too weak passes both start-up rows. In the meter the supply rises over 10 ms.
     - serious
     - The startup bench runs a second start-up with vdd at its final value and the loop held at zero current, and prints the worse result.
     - startup bench in CI at every corner. A copy of the bias without its start-up leg, run outside CI, never started at the slow corner and failed the ramp run at tt. At fast it started from leakage alone, so the rows catch a missing leg at slow.
   * - 10
     - When code 0 is clipped, the trim has only one in-range read (code 64) for a core offset between about 4.7 and 6.3 mV, so it rejects a good part or interpolates through a clipped read.
     - moderate
     - The code 96 away on the same side is read too, and the interpolation starts from codes 64 and 96.
     - tests/test_trim.py at offsets of plus and minus 5.5 mV.

Findings of the review of the first circuit
-------------------------------------------

The third review read the cells, benches and configuration of the circuit that met the rows at every corner, and made short runs at one corner each, nominal and with the fixed-seed mismatch samples. It gave the seven failing cases below. The figures in the last column come from one `signoff run signoff/noaci.toml` of CI on the cells committed here (schematic, 10 fixed-seed mismatch samples where a row has samples), unless the column names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - The settling bench could not fail. Its 5 mV DC bridge on the nominal amplifier made a phase step near 0.3 mV, while in operation the SAR's capacitor, which holds the previous sample, sees the whole phase step at every edge. With a step near 120 mV the slow corner gave 0.646 mV against 0.8 mV with the 6 pF Miller capacitors (settling_margin.rst).
     - serious
     - The bench sets code 12 on the nominal amplifier, which makes a phase step above 100 mV, and prints step_mv beside error_mv and the output common mode. The project row settling_step holds the step at least 100 mV at every corner. The Miller capacitors are 4 pF, which raises the differential crossover by half at slow.
     - settling and settling_step rows at every corner: steps 133.8, 141.2 and 133.7 mV at tt, slow and fast, errors 0.0016, 0.047 and 0.00002 mV.
   * - 12
     - The trimmed step moves with the corner, since the code is found at tt and 27 C. It sets how large a step the settling bench must cover.
     - moderate
     - The project row trim_step_extremes holds the trimmed step of every sample at most 100 mV at slow and fast.
     - trim bench, 10 samples: the largest step is 24.4 mV at slow (sample 5) and 31.5 mV at fast (sample 5), under the 133.7 mV of the settling stimulus.
   * - 13
     - The CMFB ran out of range. With 5 uA of each 40 uA top source under its control, the output common mode of the nominal amplifier missed vcm by 35.6 and 66.6 mV at tt and by 101.7 and 145.0 mV at fast, with the bridge at 0.55 and 0.65 V (cmfb_range.rst).
     - serious
     - The whole 40 uA of each top source follows the CMFB, one unit directly and seven through an rppd filter that keeps the common-mode crossover near 1.4 MHz; feed-forward capacitors across the sense resistors hold its phase margin (cmfb_loop.rst). The bridge common mode now moves the output common mode by about 3 mV for 100 mV, so the tail needs no cascode and keeps its headroom.
     - cm bench and project row output_cm, 10 samples at every corner: worst error 12.5 mV (slow, sample 6), 9.95 mV at tt (sample 6) and 9.11 mV at fast (sample 6). stability_cm: 66.9, 64.7 and 68.0 degrees at tt, slow and fast.
   * - 14
     - Every mismatch figure was differential, so a saturated amplifier read near zero offset and passed. The trim procedure checked for clipped reads but never for the size of the slope.
     - serious
     - The trim bench prints each sample's output common-mode error beside its offset and step. The trim procedure rejects a part whose slope differs from 2 x 101 x 55 uV per code by more than 30%.
     - tests/test_trim.py: a reader whose two phases read flat and one with half the slope are rejected, slopes 20% off nominal either way pass. Trim bench, 10 samples at each corner: slope ratios 0.906 to 1.075, common-mode errors 0.11 to 8.01 mV at tt, 2.17 to 13.91 mV at slow and 0.32 to 7.44 mV at fast, no part rejected.
   * - 15
     - The trim DAC lost monotonicity at the major carry. Each bit switch also cascoded its sink, so the wide bits carried less current per unit. The dnl bench on the first DAC inside the present amplifier gave a DNL of -0.617 LSB at 63/64 at tt (trim_dac.rst).
     - serious
     - The DAC is built from one unit cell, noaci_dacunit, a sink with its own switches, so every unit sees the same drain voltage; the layout repeats the same cell.
     - dnl bench and project rows dac_dnl_max and dac_dnl_min, 10 samples at tt: DNL from -0.178 LSB (sample 1) to +0.148 LSB (sample 8), against -0.9 and +0.4.
   * - 16
     - At fast the off bit switches leaked into the sum node through the sign switch, so the step from code -1 to 0 was a DNL of +0.993 LSB (dnl bench on the first DAC, fast, nominal, outside CI).
     - moderate
     - An off unit's current goes through its own switch to a dump node (vdd), so the sum node sees only the units that are on.
     - dnl bench at fast, outside CI: DNL from -0.0007 to +0.016 LSB nominal, and from -0.151 (sample 1) to +0.117 LSB (sample 8) with the ten samples. The dac_dnl rows are held at tt.
   * - 17
     - The locked psrr row ran the nominal, symmetric circuit, which has nothing to reject, so it read solver residue.
     - moderate
     - The bench named psrr trims five fixed-seed mismatch draws at tt and 27 C, measures each at the corner, and prints the worst draw as rejection_db. The draws run side by side, one ngspice thread each in a folder of their own. The plain psrr deck and the project's psrr_trimmed row are gone.
     - locked psrr row at every corner: worst draw 81.6, 78.0 and 83.6 dB at tt, slow and fast (draw 5 each time), best draw 96.5 dB. Each draw's figure is the smaller of the continuous-output term (109 to 141 dB) and the sample-pair term (78.0 to 96.5 dB).

Finding of the review before the layout
---------------------------------------

One more finding came before the core was drawn.

.. list-table::
   :header-rows: 1

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 18
     - The rows that the specification holds on the extracted core ran on the schematic. noaci_core carried estimated wire loads, and its children were listed as leaves, so a drawn core would have been hidden and never simulated. The headroom bench probed the tail by its schematic hierarchy, which extraction flattens.
     - serious
     - layout/noaci_core.py draws the core. noaci_core lost its wire loads and is listed with its layout key in place of its children, in the command benches too, and the headroom benches probe the extracted tail node xpair_tail. signoff/noaci_core.toml gives the core its layout, so drc, lvs and pex run on it, and holds core_headroom. The chopper bench, which no row reads, takes the chopper's schematic itself.
     - every row of signoff/noaci.toml on the extracted core in the CI run of the commit that drew it: offset -4.64 to 3.07 uV (30 runs), settling error 0.0016, 0.046 and 0.000016 mV at tt, slow and fast, worst psrr draw 77.9 dB at slow. signoff/noaci_core.toml: drc, lvs and pex passed, core_headroom 175.96 mV at slow, and the layout fault (the tie strip on the chopper's side of the pair left out) failed drc on LU.b.

Findings of the review before the model
---------------------------------------

Two findings came before the model was written.

.. list-table::
   :header-rows: 1

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 19
     - noaci/bench.py held 630 lines of header rewriting, deck building, Fourier terms and three command benches, so a change to one bench meant reading all of them, and the model bench would have made it larger.
     - minor
     - noaci/deck.py holds the bench conditions, header rewriting and the deck template, noaci/runs.py the readings and the shared trim and measurement runs, and noaci/tones.py the supply tone. Each command bench (trim, drift, psrr, model) is a file of its own, and noaci/bench.py holds only the command line. No file of noaci/ is over 300 lines.
     - trim and drift at tt with samples 1 and 2, and psrr at tt, run after the split (`signoff sim`, outside CI): every printed line equals that of the CI run before the split, for example offset 1.07395 and -3.22168 uV, drift -0.0102194 uV/C for sample 2 and psrr 81.8711 dB.
   * - 20
     - Nothing said why the project has no logic, or that no own measurement of LU.b and the wide-line spacing is written, so a reader who expects a logic bench, an OpenROAD flow, a logic fault or an own rule script found nothing and no reason.
     - minor
     - The README and the datasheet say that the clock comes from the SAR, the trim bits are pins and the trim procedure runs on the tester, so no logic is synthesised, and that the kit's KLayout deck that sign-off runs holds LU.b and the wide-line spacing rules, so no second checker is written.
     - README sections 1 and 3, datasheet sections 1 and 6.

Measured CPU time
-----------------

The whole CI run with the model (`bash .ci/run` on a clean clone, empty HOME, 8 cores, one ngspice thread a run) took 48.4 minutes of wall time and 364 CPU minutes (362.7 user, 1.1 system), pytest, the layout and both configurations included. The run that first drew the core took 54.5 minutes and 405 CPU minutes, and the last run on the schematic 49.6 minutes and 318 CPU minutes. The table gives, for each bench of the run with the model, the time from the first file to the last file of each run folder on the loaded machine, which is wall time and not CPU time alone.

==========  ====  ===========  ===========
Bench       Runs  Each (s)     Total (min)
==========  ====  ===========  ===========
trim        30    220          109.8
drift       10    528          88.1
psrr        3     1236         61.8
cm          30    54           27.1
settling    3     467          23.4
dnl         10    130          21.6
gain        3     104          5.2
model       3     103          5.2
function    3     81           4.1
supply      1     115          1.9
noise       3     29           1.5
stability   3     20           1.0
span        1     22           0.4
headroom    1     7            0.1
startup     3     2            0.1
==========  ====  ===========  ===========

The two planted circuit faults, which rerun the gain bench and the model bench at three corners, took 127 s together. In the core's configuration signoff reported drc 15 s, lvs 7 s, pex 7 s, core_headroom 13 s and the layout fault 20 s. `make datasheet` after that run took 4.3 minutes of wall time and 7.5 CPU minutes.

The run is well over the 30 minutes aimed at. The extracted core holds 598 MOS against 434 MOS instances in its schematic: the pair's 40 fingers, the tail's 8 units and 110 dummies, each a device that ngspice evaluates although the dummies carry no current. Every run that simulates the whole amplifier also pays for the trim DAC's 131 unit cells of three transistors each, and trim, drift and psrr repeat the trim at tt and 27 C for every corner of a sample.

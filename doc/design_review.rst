NOACI design review
===================

The plan was reviewed before design work began, and again later by reading the plan and the specification. Each finding below gives its failing case, how serious it is, what changed, and the test or run that covers it. Figures named in the last column come from the schematic in the runs of the sign-off configuration signoff/noaci.toml.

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
     - psrr row (plain deck) and the project's psrr_trimmed row (bench psrr_trim, 5 samples at each corner) in CI.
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

Measured CPU time
-----------------

The CPU time of each bench was read from the run folders of one `signoff run signoff/noaci.toml` on 8 cores, one ngspice thread a run. The whole CI run took 7.0 minutes of wall time and 50 CPU minutes, with pytest included.

==========  ====  ===========  ===========
Bench       Runs  Each (s)     Total (min)
==========  ====  ===========  ===========
psrr_trim   15    66           16.5
trim        30    32           16.1
drift       10    56           9.4
psrr        3     76           3.8
settling    3     26           1.3
gain        3     18           0.9
function    3     18           0.9
stability   3     4            0.2
startup     3     2            0.1
supply      1     6            0.1
noise       3     2            0.1
span        1     4            0.1
headroom    1     1            0.0
==========  ====  ===========  ===========

The planted output-chopper fault reruns the gain bench at three corners, about one CPU minute (17 s of wall time).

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
     - The whole 40 uA of each top source follows the CMFB, one unit directly and seven through an rppd filter that keeps the common-mode crossover near 1.4 MHz; feed-forward capacitors across the sense resistors hold its phase margin (cmfb_loop.rst). The bridge common mode now moves the output common mode by about 3 mV for 100 mV.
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

Findings of the review of the drawn core and the model
------------------------------------------------------

The review of the drawn core and the model read its cells, layout script, benches and model and made short runs at one corner each. Its five findings are covered below. The figures of findings 21 and 24 come from the CI run of a59864b (`bash .ci/run` on a clean clone, extracted core) unless the column names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 21
     - The trim current settled long after power-up, while every trimmed figure is read from an operating point. The wake-up bench (supply ramped from 0 V in 10 us, codes +127 and -127 against a bridge counter-voltage, choppers held in phase 1) gave 126.1, 126.8 and 128.2 us at tt, slow and fast until the current stayed within half an LSB, against 100 us. The kick released with vdac 75 to 88 mV short, and 4 reference diode units at 31 nA charged the rest of the line (131 unit gates) with a time constant of 22 us.
     - serious
     - The reference has 16 diode units at four times the current (xptat 2u/4.5u of the same gate area, one share unit in place of four in series), so each unit keeps its 31 nA and the LSB, and the line settles four times faster. The sinks keep their 50 um^2. The unit array grows to 3 by 49 positions, the core to 210.66 um wide. Project row wakeup, at most 100 us at every corner. doc/notes/dac_powerup.rst.
     - wakeup row: 38.5, 39.5 and 39.6 us at tt, slow and fast. The 100 ns step bound gave 38.592 us at tt against 38.549 us at 200 ns. Before the mend, `signoff sim ... wakeup` at each corner on d9494b0. With the kick removed (one run at tt, not a planted fault): 148.7 us on the DAC with 4 reference units, which fails the row, and 44.5 us on the mended DAC, which meets it without the kick.
   * - 23
     - The trim procedure read as a noiseless simulator does. A tester reads through the SAR with 1.89 mV rms of noise a sample (27.83 nV/rtHz at slow times 101 over pi/2 times the 287 kHz crossover at fast) and 0.98 mV steps, so a single pair misjudges a good part's step near the 8 mV reject.
     - moderate
     - find_code takes a count of running sample pairs (pairs, default 16), which the reader averages for each code; a step read from 16 pairs has 0.67 mV rms of error, and the largest good step of 5.6 mV sits 3.6 times that under the reject. A reader that takes only the code, as the trim bench's held reads, is read as it stands. noaci/tester.py holds a seeded SAR reader with that noise and 10-bit quantization and seeded parts.
     - tests/test_tester.py over 1000 seeded parts (seed 1): with 16 pairs, 0 codes more than one from the noiseless code and 0 of 1000 good parts rejected; with 1 pair, 1 and 14. No test sets a bar of zero. The datasheet's trim section gives the counts.
   * - 24
     - The 2% model row could not catch a model without its amplifier term: the finite open-loop gain moves the closed-loop gain by 0.64, 0.60 and 0.84% at tt, slow and fast (the model bench's gain_error_pct).
     - moderate
     - Project row model_agreement holds model.error_pct at 0.2% at every corner.
     - model_agreement row: 0.0051, 0.0020 and 0.019% at tt, slow and fast.
   * - 22
     - CI took 48.4 minutes and 364 CPU minutes against its 30-minute aim. trim, drift and psrr took 260 of them. Each trim search started five ngspice processes that each loaded the kit, and every measurement transient bounded its step at 10 or 20 ns, at least 10,000 steps through flat phases.
     - moderate
     - Each trim search runs in one ngspice process in pipe mode, which alters the trim sources and repeats the two held operating points for each read (now noaci_bench/ngspice.py, Session). The measurement transient of trim and drift follows one settled clock period instead of four and bounds its step at 200 ns. The psrr tone run and the model's check run bound theirs at 200 ns, settling at 100 ns, gain, function and supply at 200 ns and cm at 1 us, and dnl alters the trim sources in place instead of reloading the netlist for each code. The five psrr draws run one after another. Each change was adopted only where a run at the old setting on the same sample and corner gave the same figures (table below). The DAC units keep their own switches, since the run met the time without the shared-switch DAC.
     - CI run of the commit that made these changes: 20.7 minutes of wall time and 131.9 CPU minutes, with every row met (tables below).
   * - 25
     - fp and fn were routed unequally in the drawn core (30.70 and 32.95 fF extracted), because fn's Metal3 run to its steering switch was about 31 um longer. Both nodes sit between the choppers, so the difference moves ripple and not offset.
     - minor
     - The routes of fp and fn from the sign switches to the pair are drawn as mirror images of one length, each crossing the other and the vss track once. fp grows, because both switches sit on one side of the pair's axis.
     - pex of signoff/noaci_core.toml in the same CI run: fp 33.55 fF and fn 33.58 fF. drc, lvs and the layout fault passed.

Findings of the review of the SAR's sampling
--------------------------------------------

A review of the benches against the SAR that the amplifier drives gave two findings. The figures of finding 38 come from `signoff sim` runs of the settling_sar bench on the extracted core (doc/notes/sar_tracking.rst) and from the CI run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 37
     - A held read accepted an operating point from ngspice's transient fallback. When every stepping method fails, op prints "Transient op started" and goes on, and a DNL deck forced into the fallback printed a figure with no error.
     - moderate
     - The command benches' log check (noaci_bench/ngspice.py) fails a read whose log holds that line, which covers the trim, drift, psrr and model reads. The dnl, span, wakeup and fbmatch decks set `optran 1 1 1 0 0 0` before their first op, so a point that needs the fallback prints no figure.
     - tests/test_held_reads.py forces a diode divider into the fallback, with and without the line, and checks that every deck with an op sets it; tests/test_bench.py and tests/test_wakeup.py feed the line to the log checks. No CI log holds "Transient op".
   * - 38
     - Settling was signed off into a 2 pF that sits across the outputs for good, while the SAR resets its capacitor during each conversion and joins it only for a tracking window that ends at the sample instant. With 4 pF Miller capacitors the error at the sample was 0.64 mV at slow with a 2 us window and 1.77 mV with 1 us, and nothing told an integrator which window the amplifier needs.
     - serious
     - benches/sar_sampler.spice holds the SAR's sampling network (kit transmission gates, a 2 pF cap_cmim, reset to the reference outside the window, clocks through kit inverters), and benches/settling_sar.sp reads the plates at the sample instant for two edges with a 2 us window and two with 1 us. Project rows settling_sar, settling_sar_1us and settling_sar_cm. After three attempts the second stage has 1.5 pF Miller capacitors and, as its cell then stated, 120 uA a half (143 uA in an operating point, finding 39), which met the 1 us window at every corner. `make sar-window` sweeps the window for the datasheet.
     - settling_sar rows at every corner in CI; the shortest window at each corner before and after the change in the datasheet's section 3 and doc/notes/sar_tracking.rst.

Findings of the review of the SAR tracking change
-------------------------------------------------

The review of the faster second stage, the settling_sar bench and the shared trim reads gave six findings. The figures come from `signoff sim` runs on the extracted core and the other cells from the schematic, named in each row, and from the CI run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 39
     - The supply bench at tt over CI's ten mismatch samples gave 387.2 to 464.1 uA (sigma 23 uA, nominal 415.6 uA), so sample 6 missed 450 uA and about one part in fifteen would. The second stage drew 143 uA a half with the outputs at vcm where its cell stated 120 uA, because its 24:1 mirror of weak-inversion 8u/2u units gains 17% from the diode's drain voltage to vcm. The reference diodes' mismatch moves the beta multiplier and every mirror the same way.
     - serious
     - The beta multiplier has K = 16 in place of 4 with a 24 kohm resistor, which halves the reference's spread (3.79% to 2.00% sigma over 20 seeds). The second-stage loads are 8u/4u units, 24 a half, and the cell states the current of an operating point: 134.5, 102.9 and 182.1 uA a half at tt, slow and fast with the outputs at vcm. doc/notes/supply_spread.rst.
     - project row supply_samples (supply bench at tt on the ten samples, at most 450 uA); 386.5 to 431.3 uA over the samples and 399.4 uA nominal, the same in `signoff sim ... supply --samples 10` on 9a77b43 and in the CI run of 3e6f37a. settling_sar at slow on samples 1 to 3 outside CI: 0.588, 0.655 and 0.621 mV with a 1 us window (0.598 mV nominal).
   * - 40
     - The 1 us tracking window held only for plates that start at vcm, which no document stated. With the plates at the rails opposite to the output, as a bottom-plate SAR leaves them, the error at slow was 2.00 mV with 1 us.
     - moderate
     - benches/settling_sar.sp adds two edges of opposite direction whose plates are reset to the rails opposite to the output, in the same transient, now 150 us. The sampler takes a reset level for each plate. Datasheet section 3 and README section 1 state 1 us for plates at vcm (top-plate SAR) and 1.5 us for plates anywhere between the rails (bottom-plate SAR, and the first sample of any SAR after power-up).
     - project row settling_sar_rails at 1.5 us at every corner, 0.0038 to 0.390 mV (slow) in the CI run of 3e6f37a. `make sar-window` on d1ffeeb gave shortest windows of 1, 1.5 and 0.75 us at tt, slow and fast with the plates at the rails, 0.75, 1 and 0.75 us at vcm. At slow and 1.5 us the rails opposite to the output gave 0.390 mV, both plates at vss 0.130 mV, both at vdd 0.132 mV and the rails in the output's direction 0.165 mV. The 20 ns step bound read within 0.002 mV of 10 ns on every edge at slow.
   * - 41
     - Under `make signoff` the first run that trimmed a mismatch part stored its held reads in build/trim_reads, and the trim, psrr and drift runs of that part at every corner took its code from that file, so a corner's figures rested on a file that another run wrote.
     - moderate
     - The store, its key and NOACI_TRIM_READS are gone, and every run trims its own parts. The held reads of the trim searches, the model and the dnl deck take each point after the first within one paused DC sweep, Newton starting from the point before, in place of an op from nothing (below, "Runs that share nothing and stepped held points"). No corner, sample, draw or stimulus was dropped.
     - a test runs one part at slow and at fast and finds nothing written outside the two run folders; CI wall and CPU time below; the old and new reads on the same netlists in the table below.
   * - 42
     - On the system's own python3, marked externally managed, `make demo` and `bash .ci/run` stopped at their first pip install.
     - moderate
     - `make setup` makes build/venv with the host's python3 and installs requirements.txt there. Every Python call of the Makefile uses it, and the sign-off calls put its bin first in PATH, so the command benches run on it. .ci/run installs python3-venv where venv cannot run.
     - a clean clone with an empty HOME and only the system's directories in PATH: `make demo`, `make test` and `make antenna` pass (README section 4). tests/test_requirements.py holds every third-party import pinned.
   * - 43
     - The crossings of the ranges were not rerun on the faster second stage, and doc/crossings.rst gave the old cells' figures.
     - moderate
     - The block benches ran again at the crossings on the cells with K = 16 and the 8u/4u loads.
     - doc/crossings.rst.
   * - 44
     - The plan's loop figures were stale (a GBW near 15 MHz, a range-1 crossover near 150 kHz).
     - minor
     - The plan's loop sections give the landed figures, a GBW near 60 MHz and differential crossovers of 537 to 728 kHz, and the range-2 crossover of a scratch bench with a kit switch, 4.4 to 5.9 MHz.
     - stability rows in CI; the crossovers in the README.

Two items of earlier reviews were mended with these findings. find_code takes a HeldReader or an AveragingReader, so the caller states whether its reader averages running pairs, where the procedure used to read the function's signature, and tests/test_trim.py holds a bare function and each kind of reader called the wrong way, which fail. The top gate pad of xkup in layout/noaci_core.py is drawn by gate_top like every other gate, 0.19 um to the right at the gate's middle; `signoff run signoff/noaci_core.toml` passed drc, lvs and pex, core_headroom stayed 175.96 mV, `make antenna` reported the core clean, and the wiring capacitance moved from 4432.34 to 4432.38 fF, all of it on vbp.

Findings of the review of the modes
-----------------------------------

The review of the plan for the two modes and the drawn macro gave findings 26 to 36. The first eight concern the modes built here, and three concern later drawing steps. The figures below come from the CI run of d98b052 (`bash .ci/run` on a clean clone, extracted core) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 26
     - With en low the second stage and the start-up leg stayed on. The Miller capacitor carries each stage-2 PMOS gate down with its output, and the start-up leg's only off condition is loop current, which never comes with en low.
     - serious
     - The bias holds vbp at vdd and vbn at vss, gates its start-up leg and opens the beta multiplier's resistor leg. Stage 2 pulls both PMOS gates to vdd on its own side of the output chopper, opens its load and diode footers and joins outp to outn. The CMFB opens its tail, the range switch opens, and the clock driver ignores the SAR's clock. The trim DAC holds its Vgs-share node, its gate line vdac and its kick node at vss through three NMOS gated by enb, a new input of the drawn core, so the kick is off and every unit sink with it, which is what the plan's opened dump path was for. The plan opened both phases of both choppers, but the en-low operating point then failed to converge at slow, because the pair gates and the first-stage outputs were tied to nothing but off devices. The clock driver therefore holds phase 1 of both choppers closed and phase 2 open (doc/notes/powerdown.rst).
     - pd_current and pd_outputs at every corner, en falling inside a transient and from the en-low operating point: 0.031, 0.0027 and 0.591 uA, and at most 0.055 mV, at tt, slow and fast; pd_settled holds the two runs within 10 nA of each other (0.034, 0.049 and 0.002 nA). The startup bench's en-rise case: 0.41, 0.55 and 0.34 us.
   * - 27
     - Drawing a block disarms a circuit fault that patches its schematic.
     - serious
     - No block was drawn in this step. Both circuit faults still patch schematics that every bench simulates (noaci_fb and noaci_outchop), and the fault of the drawn core patches its layout script.
     - both circuit faults and the layout fault caught in the CI run.
   * - 28
     - The wake-up row read the trim current in range 1 beyond full scale and held the common mode tighter than output_cm allows, so a legal part could not meet it.
     - serious
     - The wakeup bench reads the trim current at codes +127 and -127 against the bridge counter-voltage of the span bench, which keeps the output near the code-0 level, and compares both it and the common mode with the en-high operating point of the same corner. The en-rise case starts from the en-low operating point. A case that never settles prints twice its run's length (tests/test_wakeup.py).
     - wakeup row at every corner, the worse of the ramp and en-rise cases: 38.00, 37.87 and 39.11 us, en rise alone 29.3, 28.5 and 31.3 us.
   * - 29
     - range_settling misses at the plan's slow GBW floor, and a 25 mV bridge would need 2.5 V in range 1.
     - serious
     - The range change runs with a 5 mV bridge in both directions at the middle of a chopper edge's gap. The differential crossover at slow is 407 kHz in range 1 (a GBW near 41 MHz), far above the floor of finding 29.
     - range_settling at every corner: the sample 9.5 us after the change equals the final value of the same phase to the seven printed digits in both directions (below 0.0001 mV), with a step of 442.8 to 447.3 mV (range_settling_step) and a common mode within 5.8 mV of vcm (range_settling_cm).
   * - 30
     - An own script for LU.b and the wide-line spacing would duplicate the sign-off command, and the macro's ring and straps are the first wide lines.
     - serious
     - No own script is written. The kit's KLayout deck that sign-off runs holds both rules. No new block was drawn here, so the macro's ring is not drawn yet.
     - drc of the core in the CI run.
   * - 31
     - The CPU budget did not add up.
     - moderate
     - Each new deck is timed, and its step bound is shown against a finer one (gain in range 2 at 20 ns, range_settling at 20 ns, powerdown at 50 ns).
     - CI wall and CPU time of the CI run, per bench, in the section below.
   * - 32
     - Leakage at fast and 70 C had no budget. A long NMOS at zero Vgs leaks several nA for each unit of W/L.
     - moderate
     - Each long device that saw the supply alone got a short series switch: the beta multiplier's resistor leg, the CMFB tail, the stage-2 load and diode footers (doc/notes/powerdown_leakage.rst). The largest paths left at fast are xpup and xpun through the closed output chopper into the pair tail.
     - pd_current at fast, 0.591 uA, with its leakage paths in doc/notes/powerdown.rst.
   * - 33
     - With the outputs pulled to vss, each bridge leg would feed 0.6 uA in range 1 and 5.9 uA in range 2.
     - moderate
     - The outputs are joined, not pulled down, and the range switch is open with en low.
     - the powerdown bench prints the bridge legs' currents: at most 3.2, 2.4 and 19.2 nA into inp and 1.8, 2.0 and 13.7 nA out of inn at tt, slow and fast.
   * - 34
     - A block's own common-mode or stage-2 row needs the whole loop or a servo.
     - moderate
     - Not built in this step, because it concerns the configurations of blocks not yet drawn.
     - none yet.
   * - 35
     - Sharing the DAC switches is a redesign of the signed-off core.
     - moderate
     - The DAC switches are not shared in this step, so the array is unchanged.
     - none needed; dnl, offset and the core's configuration ran in the CI run.
   * - 36
     - A listed parent seems to hide its child's layout.
     - moderate
     - Not built in this step, because the macro is not drawn yet.
     - none yet.

The range switch got no new fault, because a slip in it moves a row: its gate lines swapped or a switch left out moves gain or gain_range2. This was reasoned from the benches and not run as a patch. The trim DAC's three holds were tried one at a time by deleting each from a scratch copy of the schematic (powerdown at slow, `--schematic`, outside CI). Without xhsense the supply current 180 us after en falls read 0.112 uA, without xhvdac 0.024 uA, and without xhkick 0.0027 uA, against 0.0027 uA with all three, so each slip met pd_current and every other row. The row pd_settled therefore holds the en-falling run within 10 nA of the en-low operating point (0.034, 0.049 and 0.002 nA at tt, slow and fast), and the fault dac_sense_hold_missing deletes xhsense from the layout script and the schematic alike, which read 10.4 and 110.1 nA at tt and slow in a `signoff sim` run of the patched copy. Without xhkick the current did not move, so no row can see that hold, which keeps xkick's gate from floating, and no fault is planted for it.

The second range adds Rf2 (96 units at the summing node) and Rf1 (11 units at the output) with a transmission gate across Rf2, NMOS and PMOS 12u/0.13u with two fingers. Its on-resistance is 0.31 to 0.52 kohm at tt over a bridge common mode of 0.55 to 0.65 V, 1.25 to 1.73 kohm at slow and 0.15 to 0.20 kohm at fast, which moves the range-2 gain by at most 0.15 dB. The range-2 rows gave gain_range2 20.25, 20.36 and 20.19 dB, stability_range2 58.9, 63.5 and 53.7 degrees with crossovers of 4.52, 3.40 and 5.86 MHz, and offset_range2 at most 53.4, 55.8 and 81.4 uV in magnitude over ten samples, at tt, slow and fast. The plan's scratch bench gave 54.0 degrees at fast with a switch of twice the width, so the smaller switch keeps the margin.

The mismatch samples of the CI run are other parts than those of the run of 3e6f37a, because the clock driver gained two devices for its local enb and the trim DAC three holds, and ngspice draws the mismatch in netlist order. The trimmed phase step at fast reads at most 22.4 mV (sample 2) against 15.7 mV (sample 2) before, and on the netlist before the holds a `signoff sim` run of the trim bench at fast gave 24.6 mV (sample 7) with the clock driver's NOR input gates and 15.6 mV (sample 10) with its earlier NAND gates, each sample trimming to another offset. With the holds' terminals tied to vss in the netlist of dnl sample 1 at tt, which keeps every draw, the deck read the same DNL within 0.000002 LSB as with the holds in place, so the holds do not move the DAC. The chopper bench at fast gave edges of 0.274 and 0.271 ns and the same skew of 0.067 ns with the NOR and the NAND gates, so the clock driver's change does not move the switch timing.

Finding of the review of the trim over the bridge's range
---------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 45
     - A trim found at 0.55 V left 8.71 mV at 0.65 V: the uncascoded tail's current, hence gm and the DAC's input-referred weight, followed the bridge.
     - serious
     - Cascoded tail on vcn (doc/notes/tail_cascode.rst).
     - ripple_cm_range: 5.62 mV at tt.

Measured CPU time
-----------------

The CI run of the commit that made the faster benches (`bash .ci/run` on a clean clone, empty HOME, 8 cores, one ngspice thread a run, timed with /usr/bin/time) took 20.7 minutes of wall time and 131.9 CPU minutes (131.2 user, 0.7 system), pytest, the layout, the antenna check and both configurations included. The run with the model took 48.4 minutes and 364 CPU minutes. The table gives, for each bench, the time from the first file to the last file of each run folder on the loaded machine in both runs, which is wall time and not CPU time alone.

==========  ====  ==========  =========  ============  ===========
Bench       Runs  Before (s)  After (s)  Before (min)  After (min)
==========  ====  ==========  =========  ============  ===========
trim        30    220         55         109.8         27.7
drift       10    528         69         88.1          11.5
psrr        3     1236        893        61.8          44.7
cm          30    54          36         27.1          18.2
settling    3     467         43         23.4          2.2
dnl         10    130         87         21.6          14.4
gain        3     104         41         5.2           2.1
model       3     103         58         5.2           2.9
function    3     81          35         4.1           1.7
supply      1     115         16         1.9           0.3
noise       3     29          9          1.5           0.4
stability   3     20          18         1.0           0.9
span        1     22          16         0.4           0.3
headroom    1     7           4          0.1           0.1
startup     3     2           1          0.1           0.1
Total                                    351.3         127.5
==========  ====  ==========  =========  ============  ===========

The spec check of signoff/noaci.toml took 18.9 minutes and the two circuit faults 60 s. In the core's configuration signoff reported drc 11 s, lvs 6 s, pex 6 s, core_headroom 10 s and the layout fault 14 s. The step bounds gave most of the gain: the measurement transient of trim and drift fell from about 105 to 14 CPU seconds, the psrr tone run from 287 to 132 s and settling from 117 to 32 s. One ngspice process for each trim search saves only the kit's load, about 1.4 s of each read of 5 to 7 s, because each held operating point still needs gmin stepping, about 2.5 s. psrr is the longest chain of the run: its three runs of five draws started 3.5 minutes in and ended 4 minutes after every other bench, at 18.9 minutes. Running its draws side by side would shorten the tail by a few minutes and load the machine beyond its cores while the other benches run, so they run one after another.

The CI run of a59864b, which added the wakeup bench and mended the DAC, ran on a slower machine: 50.5 minutes of wall time and 326.7 CPU minutes (325.4 user, 1.2 system) with /usr/bin/time, on a clean clone with an empty HOME, 8 cores, one ngspice thread a run. The settling deck at slow, rerun alone on that machine from the run folders, took 81.5 user CPU seconds on ae1117f's core (a `signoff sim` run of 483ebc3) and 100.6 s on the mended core, against 31.5 s in the measurement above, so the machine is about 2.6 times slower on the same deck. The spec check took 45.2 minutes, the two circuit faults 190 s, and the core's configuration drc 34 s, lvs 19 s, pex 18 s, core_headroom 31 s and the layout fault 50 s. The table gives, for each bench of that run, the number of runs, the mean time from the first file to the last of a run folder, and their sum, which is wall time on a loaded machine and not CPU time alone. psrr's five draws a corner, one after another, ran from minute 5.9 to minute 45.0 of the spec check, while every other bench had ended by minute 36.1. The run missed the aim of 30 minutes and 200 CPU minutes, which stood as ci_time in signoff/pending until the run of 8c80458 below.

==========  ====  ============  ===========
Bench       Runs  Mean run (s)  Total (min)
==========  ====  ============  ===========
psrr        3     2301          115.1
cm          30    101           51.0
trim        30    97            48.9
dnl         10    255           42.6
drift       10    132           22.1
wakeup      3     163           8.2
model       3     110           5.5
settling    3     74            3.7
gain        3     74            3.7
function    3     73            3.7
stability   3     32            1.6
noise       3     12            0.6
span        1     32            0.5
supply      1     25            0.4
headroom    1     10            0.2
startup     3     2             0.1
Total                           307.9
==========  ====  ============  ===========

The CI run of 8c80458, on the same machine and in the same way, took 26.2 minutes of wall time and 182.7 CPU minutes (181.9 user, 0.8 system) and met the aim; ci_time left signoff/pending. The spec check took 22.7 minutes, the two circuit faults 114 s, and the core's configuration drc 21 s, lvs 11 s, pex 10 s, core_headroom 17 s and the layout fault 24 s. Every row gave the same worst figure and range as the run of a59864b. Two changes made the difference, and no row runs at fewer corners, samples or draws:

- Shared trim reads. The code of a part is found at typical and 27 C, so the trim runs of one sample at tt, slow and fast, its drift run and the psrr draw of the same seed each simulated the same reads deck, up to five searches a part (55 in all). Under `make signoff` the first run of a part keeps its held reads in build/trim_reads under a SHA-256 of the reads deck with every included file in place and comment lines left out (noaci_bench/shared_reads.py); a later run of the part waits on the same lock, then repeats find_code on those reads and writes reads_shared.txt, which names the run that simulated each read. In the run, 10 searches simulated (trim at tt, samples 1 to 10) and 45 took every read from them. A `signoff sim` or `signoff run` without NOACI_TRIM_READS simulates every search as before. The run of a59864b simulated all 55 searches and that of 8c80458 only 10, and the offset, ripple, trim_step_extremes, psrr and drift rows gave the same worst figure and range in both.
- A shorter supply-tone window. The psrr run takes its continuous and pair terms over 2 tone periods after 60 us of settling instead of 4 periods after 100 us, a 260 us transient instead of 500 us. The 15 waveforms of the a59864b run (5 draws at each corner, 500 us, extracted core) were read over both windows: the continuous term moved by at most 0.016 dB and the pair term by at most 0.0001 dB. After 40 us of settling the terms moved by at most 0.017 dB and after 20 us by up to 0.55 dB, so 60 us keeps one clock period beyond the shortest settling that held 0.02 dB. The run of 8c80458 gave the same worst draw at each corner, 92.30, 89.30 and 82.56 dB at tt, slow and fast.

==========  ====  ============  ===========
Bench       Runs  Mean run (s)  Total (min)
==========  ====  ============  ===========
cm          30    76            38.1
psrr        3     750           37.5
trim        30    61            30.4
dnl         10    165           27.4
drift       10    66            11.0
model       3     122           6.1
wakeup      3     102           5.1
gain        3     94            4.7
function    3     78            3.9
settling    3     73            3.6
stability   3     40            2.0
noise       3     18            0.9
supply      1     39            0.7
span        1     30            0.5
headroom    1     11            0.2
startup     3     3             0.1
Total                           172.3
==========  ====  ============  ===========

psrr ran from minute 4.1 to 17.1 of the spec check and is no longer its longest chain; dnl, which starts late, ended at minute 22.5. A held operating point still takes about 900 Newton iterations through dynamic gmin stepping (895 at code 0 of sample 1, tt), against about 2.5 iterations a transient step. Two ways to cut that were tried at tt and not adopted: a dc sweep that steps the trim code by continuation fell back to gmin stepping at most codes, because the DAC's switch inverters jump at their threshold; source stepping alone (noopiter, gminsteps=0) took 586 iterations and moved the DNL of the 10 samples by up to 0.004 LSB, and it leaves one fewer method before ngspice's transient operating point. The held operating points of the deck benches now refuse that fallback: dnl, span, wakeup and fbmatch set `optran 1 1 1 0 0 0` before their first op, which keeps direct iteration, gmin and source stepping and turns the transient method off, so an op that fails prints no figure. The command benches already fail a read whose log holds "Transient op started". tests/test_held_reads.py forces a diode divider into the fallback: without the line ngspice prints the fallback's point, with it no figure; a test also checks that every bench deck with an op sets the line first. No log of the CI run of cc912ae holds "Transient op", so the line changes no figure that CI prints. The CI run of 1ef1eeb, with the line, took 25.0 minutes of wall time and 177.1 CPU minutes (176.3 user, 0.8 system), and every row gave the same worst figure and range.

Each change was adopted only where a run at the old setting, on the same extracted netlist, corner and sample, gave every printed figure within 0.1 uV of offset, 0.01 mV of a step, settling error or common mode, 0.01 dB and 0.1 degree. The table gives those runs, each a run folder of `signoff sim` rerun with ngspice after changing only the analysis, with the user CPU seconds of each ngspice process on the shared machine (load average 1 to 9 on 8 cores). These runs were made on the core before its fp and fn routes were mirrored. The trim reads of one process matched those of separate processes within 20 nV at codes 0, 24, 25, 26 and 32 of sample 1 at tt.

.. list-table::
   :header-rows: 1
   :widths: 12 12 18 40 18

   * - Bench
     - Corner, sample
     - Old and new setting
     - Figures, old / new
     - CPU s, old / new
   * - trim, drift (measurement)
     - tt, 1
     - 4 settling periods, 10 ns / 1 period, 200 ns
     - offset 1.07395 / 1.07181 uV, step 5.60838 / 5.60837 mV, common mode 2.7146 / 2.7162 mV
     - 100 (loaded) / 13.6
   * - trim
     - fast, 1
     - same
     - offset 1.52923 / 1.55113 uV, step 21.3311 / 21.3313 mV, common mode 1.9273 / 1.9283 mV
     - 104.6 / 13 to 14
   * - trim
     - fast, 2
     - same
     - offset -4.64068 / -4.63814 uV, step 15.2471 / 15.2471 mV, common mode 1.0492 / 1.0504 mV
     - 105.1 / 13 to 14
   * - trim
     - slow, 1
     - same
     - offset -1.65259 / -1.64669 uV, step 2.02720 / 2.02715 mV, common mode 8.4906 / 8.4916 mV
     - 107.5 / 13 to 14
   * - trim
     - slow, 2
     - same
     - offset 0.85059 / 0.85478 uV, step 1.48020 / 1.48024 mV, common mode 7.1992 / 7.1996 mV
     - 101.9 / 13 to 14
   * - drift
     - tt, 1
     - same
     - offset at 0 C 1.15409 / 1.14008 uV, at 70 C 0.88381 / 0.88453 uV, drift -0.00386 / -0.00365 uV/C
     - 106.8 / 13 to 14
   * - drift
     - tt, 2
     - same
     - offset at 0 C -2.97515 / -2.97711 uV, at 70 C -3.69051 / -3.69455 uV, drift -0.01022 / -0.01025 uV/C
     - 106.8 / 13 to 14
   * - psrr (tone run)
     - slow, draw 1, code 25
     - 20 ns / 200 ns
     - rejection (sample pairs) 77.8742 / 77.8740 dB, continuous output 113.94 / 113.83 dB, common mode 5.0538 / 5.0549 mV
     - 286.8 / 131.8
   * - model (check run)
     - fast
     - 20 ns / 200 ns
     - phase samples 492.6453 and 492.5759 mV, the same to seven digits
     - 65.1 / 30.4
   * - settling
     - slow, tt, fast
     - 20 ns / 100 ns
     - error 0.0462 / 0.0450, 0.00156 / 0.00143 and 0.000016 / 0.000043 mV; step 141.161, 133.776 and 133.600 mV at both
     - 117.3 / 31.5 (slow, lightly loaded)
   * - cm
     - slow, tt, fast, 10
     - 50 ns / 1 us
     - error 10.3014 / 10.3017, 7.7147 / 7.7153 and 6.6235 / 6.6238 mV
     - 42.3 / 32.9 (slow)
   * - dnl
     - tt, 3 and 7
     - alterparam and reset / trim sources altered in place
     - DNL -0.167949 / -0.167953 and 0.234507 / 0.234506 LSB, LSB 5.658047 / 5.658048 and 5.269361 / 5.269361 mV
     - 83.1 / 64.0 (sample 3)
   * - gain
     - fast, tt, slow
     - 20 ns / 200 ns
     - 39.8711, 39.9321 and 39.9726 / 39.8711, 39.9321 and 39.9727 dB; common mode within 0.003 mV
     - 66.1 / 28.8 (fast)
   * - function
     - fast, tt, slow
     - 20 ns / 200 ns
     - 492.611, 496.145 and 498.503 mV at both; step and common mode within 0.003 mV
     - 56.1 / 27.8 (fast)
   * - supply
     - tt, slow, fast
     - 20 ns / 200 ns
     - 296.933, 214.195 and 422.066 uA at both
     - 23.4 / 11.1 (tt)

The continuous-output term of the psrr bench is the one printed figure that moved by more than 0.01 dB: 113.94 dB at 20 ns and 113.83 dB at 200 ns. It is the 10 kHz term of about 4 uV of output, and it moves by 0.05 dB between 10 ns (113.89 dB) and 20 ns as well, so the old bound did not fix it to 0.01 dB either. The row takes the smaller of the two terms, and the sample-pair term that sets it agreed within 0.0002 dB, 36 dB below the continuous term.

The figures of the whole run against the run with the model, both on the extracted core, are given below for every row. The mirrored fp and fn routes and the antenna diodes change the extracted netlist between the two runs, so the mismatch rows may move slightly apart from the bounds.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Row
     - Run with the model
     - This run
     - Moved by
   * - gain, worst (fast)
     - 39.871 dB
     - 39.871 dB
     - none
   * - offset, 30 runs
     - -4.64 to 3.07 uV
     - -4.637 to 3.065 uV
     - within the rounding of the earlier record; 0.003 uV at fast, sample 2, against the rerun at the old setting
   * - ripple, 10 samples at tt
     - 1.23 to 5.61 mV
     - 1.228 to 5.608 mV
     - within the rounding of the earlier record
   * - psrr, worst draw (slow)
     - 77.9 dB
     - 77.876 dB
     - 0.002 dB against the rerun at 20 ns (77.874 dB)
   * - noise (slow)
     - 27.832 nV/rtHz
     - 27.832 nV/rtHz
     - none
   * - settling (slow)
     - 0.0462 mV
     - 0.0450 mV
     - 0.0012 mV (the bound, table above)
   * - supply (tt)
     - 296.93 uA
     - 296.93 uA
     - none
   * - drift, 10 samples
     - -0.010 to 0.010 uV/C
     - -0.0103 to 0.0098 uV/C
     - 0.00003 uV/C at sample 2 (-0.01022 and -0.01025 uV/C)
   * - function (fast)
     - 492.61 mV
     - 492.611 mV
     - none
   * - stability_dm, stability_cm
     - 85.44 and 64.51 deg
     - 85.439 and 64.510 deg
     - none
   * - output_cm, 30 runs
     - 1.84 to 10.30 mV
     - 1.841 to 10.302 mV
     - 0.002 mV (the bound, table above)
   * - dac_dnl, 10 samples
     - -0.168 to 0.235 LSB
     - -0.168 to 0.235 LSB
     - under 0.0001 LSB
   * - trim_step_extremes
     - 21.33 mV (fast, sample 1)
     - 21.331 mV (fast, sample 1)
     - none
   * - model, model_gain
     - 0.0190 %, 39.872 dB
     - 0.0190 %, 39.872 dB
     - none
   * - core_headroom, headroom
     - 175.96 mV
     - 175.96 mV
     - none

The CI run of acde361, with the faster second stage and the settling_sar bench, took 25.4 minutes of wall time and 180.8 CPU minutes (180.0 user, 0.8 system), on the same machine and in the same way. The spec check took 21.9 minutes, the two circuit faults 113 s, and the core's configuration drc 19 s, lvs 10 s, pex 10 s, its spec check (core_headroom) 16 s and the layout fault 23 s. The run of ced329b before it, whose settling_sar deck held its phases for 50 us (a 260 us run), took 28.7 minutes and 202.0 CPU minutes, over the aim. Held for 20 us (110 us), the phases gave the same settled outputs within 0.1 uV and the same errors within 0.00001 mV at every corner, and every other row gave the same figure in both runs. The table gives, for each bench of the run of acde361, the number of runs, the mean time from the first file to the last of a run folder, and their sum, which is wall time on a loaded machine and not CPU time alone.

============  ====  ============  ===========
Bench         Runs  Mean run (s)  Total (min)
============  ====  ============  ===========
psrr          3     729           36.4
cm            30    71            35.4
dnl           10    167           27.8
trim          30    55            27.6
drift         10    55            9.2
settling_sar  3     163           8.1
wakeup        3     113           5.6
model         3     100           5.0
gain          3     87            4.3
settling      3     80            4.0
function      3     54            2.7
stability     3     29            1.5
noise         3     17            0.9
span          1     29            0.5
supply        1     26            0.4
headroom      1     10            0.2
startup       3     2             0.1
Total                             169.7
============  ====  ============  ===========

The step bounds of the other benches were shown on the cells before the faster second stage (table above). On the new cells only function was rerun at a finer bound: at slow, 20 ns gave 498.586 mV, a step of 0.00604 mV and a common mode of 3.538 mV, the same as 200 ns within 0.001 mV. The other benches were not rerun at their finer bounds on the new cells.

Runs that share nothing and stepped held points
-----------------------------------------------

The trim, psrr and drift runs of one mismatch part no longer share trim reads. Each run finds its parts' codes from its own held reads and writes nothing that another run reads, so CI simulates all 55 trim searches where the run of acde361 simulated 10. noaci_bench/shared_reads.py and build/trim_reads are gone. The held operating points were made cheaper instead. ngspice sets the circuit up anew for every analysis command, so every op started from nothing and took about 880 Newton iterations through dynamic gmin stepping, even at a point that it had just found.

The trim reads, the model's reads and the dnl deck now take their held points within one DC sweep of vsweep, a source that drives nothing, paused after each point (`stop after 2`, then `step`). The first point is found from nothing, as op finds it. The trim and clock sources then move in the fractions of noaci_bench/held.py, one sweep point each, and Newton starts every point from the one before, in 9 to 13 iterations. The earlier dc sweep of the trim code (above) stepped a whole code at a time. The fractions step by 1 to 2% of the supply near its half, where the switch inverters turn, and steps of 3 to 5% there sent some points of tt, sample 1 back to gmin stepping from nothing. The last level is taken twice, because the first pass there stops within reltol but up to 0.66 uV of output from the point that op finds (dnl, tt, sample 1), and the second pass closes that to 0.06 uV. Between the phases of a code both clocks are high, which keeps the loop closed; swapping them together in steps of 5% failed as they crossed. Each code is read first in the phase that the last read left, so a read moves the trim sources once and each clock once.

A point whose Newton fails still falls back to gmin and source stepping from nothing, with the transient method off (`optran 1 1 1 0 0 0`). A point that fails altogether prints an error and ends the sweep. The command benches then fail on the error or on a count of sweep points other than the points taken, and the dnl deck keeps its marks and prints no figure. tests/test_held_reads.py checks a divider and a diode against op, the steps, a point with no operating point and a point that the reader did not take, and a copy of the dnl run of tt, sample 1 with one sweep point more than the deck counted printed no figure. Over the ten parts at tt, eight trim searches took every point after the first by Newton; samples 5 and 8 fell back to gmin stepping at five and three points, each near half the supply on a clock or on the sign and bit 5 together. No point of the dnl runs fell back.

The first table gives the user CPU seconds of one run of each changed bench at tt on this machine (load average about 7 on 8 cores from other work), before (2dca883) and after (84c4cd1). Each run was made by hand with /usr/bin/time from the header and netlist of a `signoff sim` run folder, trim, drift and dnl on sample 1, psrr and model on the nominal header as CI runs them. CI has not been run on these changes.

=====================  ===========  ==========  =========
Bench                  Runs in CI   Before (s)  After (s)
=====================  ===========  ==========  =========
trim, sample 1         30           57.0        42.0
drift, sample 1        10           78.8        52.0
psrr, five draws       3            768.2       626.9
model                  3 and 3      69.5        63.9
dnl, sample 1          10           100.7       16.9
=====================  ===========  ==========  =========

The model runs three more times under the model fault. The second table gives the runs at the old setting (ops from nothing, 2dca883) and the new (stepped points, 84c4cd1) on the same extracted netlist, corner and sample. trim, dnl and model are `signoff sim` runs, drift and psrr the runs of the first table. The trim measurement, and so its offset, step and common mode, is the same transient at the same code in both.

.. list-table::
   :header-rows: 1
   :widths: 12 14 44 14

   * - Bench
     - Corner, sample
     - Figures, old / new
     - CPU s, old / new
   * - trim
     - tt, 1 to 10
     - codes 0, 24, 10, 2, -6, 3, -10, 14, 9 and -5 and read counts at both; read step within 0.00001 mV in every sample (0.338493 / 0.33849 mV in sample 1); offset, step and common mode unchanged
     - 57.0 / 42.0 (sample 1)
   * - drift
     - tt, 1
     - code 0 at both; offset at 0 C -1.2885 uV and at 70 C -1.59033 uV, drift -0.00431186 uV/C at both
     - 78.8 / 52.0
   * - psrr
     - tt, draws 1 to 5
     - codes 0, 24, 10, 2 and -6 at both; read step within 0.00001 mV; rejection 100.144, 91.9347, 102.302, 98.5426 and 94.447 dB at both, worst draw 2
     - 768.2 / 626.9
   * - model
     - tt, slow, fast
     - error 0.00483638 / 0.00483652, 0.00178068 / 0.00178042 and 0.0186307 / 0.0186306 %; gain 39.9347, 39.9756 and 39.8743 dB at both; offset within 0.00002 uV and step within 0.00001 mV
     - 69.5 / 63.9 (tt)
   * - dnl
     - tt, 1 to 10
     - DNL within 0.000015 LSB in every sample, largest 0.3505002 / 0.3504993 LSB (sample 4) and smallest -0.1410453 / -0.1410323 LSB (sample 1); LSB within 0.000001 mV and common mode within 0.0001 mV
     - 100.7 / 16.9 (sample 1)

The CI run of 3e6f37a, with these reads, runs that share nothing, the 8u/4u second-stage loads, K = 16 and the two new rows, took 18.3 minutes of wall time and 125.7 CPU minutes (124.9 user, 0.8 system), on a clean clone with an empty HOME and only the system's directories in PATH, 8 cores, one ngspice thread a run, timed with /usr/bin/time. The spec check took 15.6 minutes, the two circuit faults 88 s, and the core's configuration drc 15 s, lvs 9 s, pex 9 s, its spec check (core_headroom) 16 s and the layout fault 19 s. Every row was met. The table gives, for each bench of that run, the number of runs, the mean time from the first file to the last of a run folder, and their sum, which is wall time on a loaded machine and not CPU time alone, beside the same figures of the run of acde361.

============  ====  ============  ===========  ==================
Bench         Runs  Mean run (s)  Total (min)  acde361 total (min)
============  ====  ============  ===========  ==================
psrr          3     642           32.1         36.4
cm            30    46            22.9         35.4
trim          30    43            21.5         27.6
drift         10    67            11.1         9.2
settling_sar  3     142           7.1          8.1
wakeup        3     74            3.7          5.6
supply        11    18            3.3          0.4
model         3     59            2.9          5.0
dnl           10    17            2.8          27.8
settling      3     56            2.8          4.0
gain          3     52            2.6          4.3
function      3     38            1.9          2.7
stability     3     21            1.0          1.5
noise         3     10            0.5          0.9
span          1     24            0.4          0.5
headroom      1     7             0.1          0.2
startup       3     1             0.1          0.1
Total                             116.8        169.7
============  ====  ============  ===========  ==================

The benches whose decks did not change (cm, gain, settling, function) also ran faster per run than in the run of acde361, so these totals compare two whole runs on a shared machine and not the benches alone. The CPU seconds of single runs before and after the stepped reads are in the first table above. settling_sar runs 150 us in place of 110 us for its two edges from the rails, and supply runs eleven times for the supply_samples row.

CPU time with the modes
-----------------------

The CI run of d98b052, with both modes and the pd_settled row, took 21.2 minutes of wall time and 136.1 CPU minutes (135.2 user, 0.9 system) on a clean clone with an empty HOME and only the system's directories in PATH, 8 cores, one ngspice thread a run, timed with /usr/bin/time. The spec check took 16.5 minutes, the three circuit faults 226 s, and the core's configuration drc 10 s, lvs 6 s, pex 5 s, its spec check (core_headroom) 10 s and the layout fault 14 s. Every row was met. The CI run of 03ff2df before it, without pd_settled and its fault, printed the same figure for every other row and took 18.1 minutes and 118.9 CPU minutes, with a spec check of 14.9 minutes and two circuit faults in 124 s. The table gives, for each bench of the run of d98b052, the number of runs, the mean time from the first file to the last of a run folder, and their sum, beside the sums of the run of 3e6f37a. These are wall times of runs that shared the machine, not CPU time alone.

============== ====  ============  ===========  ==================
Bench          Runs  Mean run (s)  Total (min)  3e6f37a total (min)
============== ====  ============  ===========  ==================
psrr           3     528           26.4         32.1
trim           30    47            23.3         21.5
cm             30    42            21.1         22.9
drift          10    55            9.1          11.1
settling_sar   3     175           8.8          7.1
wakeup         3     133           6.7          3.7
gain           3     95            4.8          2.6
model          3     92            4.6          2.9
powerdown      3     86            4.3          no bench
range_settling 3     71            3.5          no bench
supply         11    18            3.3          3.3
settling       3     48            2.4          2.8
dnl            10    13            2.2          2.8
function       3     37            1.9          1.9
stability      3     33            1.7          1.0
noise          3     8             0.4          0.5
span           1     18            0.3          0.4
startup        3     3             0.1          0.1
headroom       1     6             0.1          0.1
Total                              124.8        116.8
============== ====  ============  ===========  ==================

The new benches cost 7.8 minutes (powerdown and range_settling), and the range-2 and en-rise cases lengthen gain (a second run of 120 us in range 2), trim (a range-2 period after each measurement), stability (a second differential pass), wakeup (the en-rise case of each side), startup (the en-rise run) and model (the range-2 runs). The fault dac_sense_hold_missing adds one powerdown run at each corner to the fault check. Benches whose decks did not change moved by up to a third between runs (settling_sar 6.3 minutes in the run of 03ff2df, 8.8 here), so the totals compare whole runs on a shared machine and not the benches alone.

CPU time with the tail's cascode
--------------------------------

The CI run of ba45ed2, which cascoded the pair's tail and added ripple_cm_range, took 25.9 minutes of wall time and 166.2 CPU minutes (165.2 user, 1.0 system) on a clean clone with an empty HOME and only the system's directories in PATH, 8 cores, one ngspice thread a run, timed with /usr/bin/time. The spec check took 19.2 minutes, the three circuit faults 329 s, and the core's configuration drc 16 s, lvs 10 s, pex 9 s, its spec check (core_headroom) 16 s and the layout fault 20 s. Every row was met. The table gives the same sums as above for this run beside those of d98b052; they are wall times of runs that shared the machine, not CPU time alone.

============== ====  ============  ===========  ==================
Bench          Runs  Mean run (s)  Total (min)  d98b052 total (min)
============== ====  ============  ===========  ==================
psrr           3     647           32.4         26.4
trim           30    63            31.5         23.3
cm             30    53            26.4         21.1
drift          10    59            9.8          9.1
settling_sar   3     160           8.0          8.8
wakeup         3     126           6.3          6.7
gain           3     103           5.2          4.8
model          3     102           5.1          4.6
supply         11    21            3.9          3.3
powerdown      3     74            3.7          4.3
range_settling 3     66            3.3          3.5
settling       3     51            2.5          2.4
dnl            10    15            2.5          2.2
function       3     41            2.0          1.9
stability      3     33            1.6          1.7
noise          3     10            0.5          0.4
span           1     20            0.3          0.3
startup        3     2             0.1          0.1
headroom       1     4             0.1          0.1
Total                              145.3        124.8
============== ====  ============  ===========  ==================

The trim bench's run at 0.65 V took 20 to 24 s at each tt sample, about 3.6 minutes in all. cm and psrr, whose decks did not change apart from the core's netlist, took a fifth to a quarter longer than in the run of d98b052, and so did trim apart from its new run. `signoff sim signoff/noaci.toml cm --corner tt -j 4` on d94a55e and on ba45ed2, run side by side on the same machine, took 560 and 565 user CPU seconds, so the cascode does not slow the cm deck, and the difference between the two CI runs comes mostly from the machine.

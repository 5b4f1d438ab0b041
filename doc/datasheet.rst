NOACI chopper-stabilized instrumentation amplifier
==================================================

1. Description
--------------

NOACI is a chopper-stabilized instrumentation amplifier hard macro on IHP SG13G2 for a portable glucose meter. It amplifies the output of a 1 kohm resistive test-strip bridge by 100 and drives the 2 pF differential sampling capacitor of a 10-bit, 100 kS/s SAR converter from a 1.2 V supply. The SAR samples once in each phase of the 50 kHz chopper clock and the meter averages the pair, so the core offset cancels. An 8-bit sign-magnitude trim nulls the step between the phases, so that little ripple reaches the SAR. A second gain range of 10 serves bridges of up to about 48 mV, and the macro can be powered down between readings (section 5).

The core is a fully differential two-stage Miller OTA in an inverting rppd feedback network (Rs 500 ohm a leg in the bridge, Rin 9.5 kohm, Rf 1 Mohm). The input chopper sits between the summing nodes and the NMOS pair, and the output chopper between the folded-cascode first stage and the PMOS second stage, so both are inside the loop. The trim DAC sinks current at the pair's drains, between the choppers. A continuous-time CMFB holds the outputs at vcm, and a constant-gm beta multiplier with a start-up leg supplies every current.

::

                Rs 500     Rin 9.5k              +--------- Rf 1M -----------+
    bridge p ---/\/\---+---/\/\/\---+ sump       |                           |
                       |            |  +---------+-------+  +-----------+    |
                       |          +-+--+ inchop  pair    +==+ folded    +=outchop=+ stage 2 +== outp/outn
                       |          +-+--+ trim DAC        |  | cascode   |         | Miller C|   to SAR 2 pF
    bridge n ---/\/\---+---/\/\/\---+ sumn +-------------+  +-----+-----+         +----+----+
                Rs 500     Rin 9.5k        noaci_core (drawn)       |                  |
                                                                    +---- CMFB <-------+  vcm
      ph1, ph2 --> clock driver --> both choppers            bias: beta multiplier + start-up

The macro holds no synthesised logic. The chopper clock comes from the SAR, the trim bits are pins, and the trim procedure runs on the tester, so the only digital parts are the transistor inverters of the clock driver and the DAC's bit switches inside the analog blocks. No logic bench, OpenROAD flow or logic fault applies to it.

2. Ports
--------

The macro noaci_amp (cells/noaci_amp.spice) has the following ports.

.. list-table::
   :header-rows: 1
   :widths: 20 12 50

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V, ground
   * - inp, inn
     - input
     - bridge legs, common mode 0.55 to 0.65 V
   * - outp, outn
     - output
     - to the SAR sampling capacitor, common mode at vcm
   * - vcm
     - input
     - output common-mode reference from the SAR
   * - ph1, ph2
     - input
     - non-overlapping 50 kHz chopper clock, CMOS levels
   * - trim7 to trim0
     - input
     - static trim code, sign (trim7 high is negative) and 7-bit magnitude
   * - range
     - input
     - gain 100 (40 dB) when low, gain 10 (20 dB) when high, CMOS levels
   * - en
     - input
     - amplifier on when high; low powers every block down and joins outp to outn, CMOS levels

The drawn core noaci_core (cells/noaci_core.spice, layout/noaci_core.py) holds the input chopper, the pair with its tail and the trim DAC. Its ports are the following.

.. list-table::
   :header-rows: 1
   :widths: 20 12 50

   * - Port
     - Direction
     - Description
   * - sump, sumn
     - input
     - summing nodes of the feedback network, to the input chopper
   * - fp, fn
     - output
     - pair drains, to the folded-cascode load, where the DAC sinks its current
   * - c1, c1b, c2, c2b
     - input
     - chopper phases and their complements from the clock driver
   * - trim7 to trim0
     - input
     - trim code, as at the macro
   * - vbn, vbp
     - input
     - bias of the tail and of the DAC reference
   * - vcn
     - input
     - gate of the tail's cascode, the fold cascodes' bias from the first-stage load
   * - enb
     - input
     - complement of en from the bias. While it is high, the DAC nodes sense, vdac and kick are held at vss
   * - vdd, vss
     - supply
     - supply and ground, vss also ties the substrate ring and the dummies

3. SAR interface
----------------

The SAR samples once in each chopper phase, with its sample clock in step with ph1 and ph2, and the benches place the sample instant 9.5 us after each chopper edge. A charge-redistribution SAR resets its sampling capacitor during each conversion and joins it to outp and outn only for a tracking window that ends at the sample instant, so the amplifier recharges 2 pF from the reset level to the whole output within that window. The window that the SAR must give depends on where it leaves its plates, as the following table states.

.. list-table::
   :header-rows: 1

   * - Plates at the start of the window
     - Kind of SAR
     - Tracking window
   * - Both at vcm
     - top-plate sampling, plates reset to the common-mode reference
     - at least 1 us
   * - Anywhere between the rails
     - bottom-plate sampling, plates left at the references after a conversion; the first sample after power-up of any SAR
     - at least 1.5 us

The next table gives, for each reset level, the shortest swept window from which every longer one holds the error at the sample instant within 0.8 mV of the settled output, and the error at 1 and 2 us.

.. include:: datasheet/sar_window.rst

The figures come from `make sar-window` on commit d1ffeeb, which runs benches/settling_sar.sp at tt, slow and fast with windows from 0.5 to 4 us on the extracted core and the other cells from the schematic. The bench drives a 2 pF cap_cmim through kit transmission gates (NMOS 10 um, PMOS 20 um, both 0.13 um long) and reads the plates at the sample instant for a 5 mV bridge at code 12, on edges of both directions. Four edges start from plates reset to vcm and two from plates reset to the rails opposite to the output (platep at vss, platen at vdd), the largest differential step that a reset can leave. At slow with a 1.5 us window that case gave 0.390 mV, against 0.130 mV with both plates at vss, 0.132 mV with both at vdd and 0.165 mV with the rails in the direction of the output (the sweep's deck run by hand with those levels). The charge that the track switches inject as they open is left out, since a SAR that samples on its bottom plates keeps it independent of the signal. The error falls with the closed loop's time constant, about 0.4 us at slow, after a dip that recovers within 0.1 us. At the connection the output common mode moves by up to 46 mV from vcm with plates at vcm and 335 mV with plates at the rails (slow), and is back within 4.4 mV of vcm by the sample. The sign-off rows settling_sar and settling_sar_1us hold the error at 2 us and 1 us with plates at vcm, and settling_sar_rails at 1.5 us with plates at the rails, at every corner. Before the change that made the second stage faster (doc/notes/sar_tracking.rst), plates at vcm needed 1.5, 2 and 1 us at tt, slow and fast.

.. figure:: datasheet/sar_window.png

   Error at the sample instant against the SAR's tracking window for plates reset to vcm (solid) and to the rails (dashed), extracted core (make sar-window).

4. Electrical characteristics
-----------------------------

Every figure in the table below comes from the last sign-off run of signoff/noaci.toml (`make check`), whose spec/values.csv the table is generated from. Those rows simulate the drawn core from its extraction, with the wiring capacitance of its layout, and every other cell from its schematic with estimated wire loads, which the Source column calls the extracted core. The corners are tt (1.2 V, 27 C), slow (ss, 1.14 V, 0 C, worst-case passives) and fast (ff, 1.26 V, 70 C, best-case passives). Rows with samples ran fixed-seed mismatch draws. The worst figure is the one nearest its limit, and the margin is its distance from that limit in the row's unit, negative where the limit is missed. A row without a figure is open, stands in signoff/pending and is written as such.

.. include:: datasheet/characteristics.rst

The noise row is estimated from .noise of the unchopped amplifier at 50 kHz, because ngspice's devices are silent in transient. The model row compares the model of section 9 with the whole-circuit run of the same corner, and the model_agreement row holds the same figure at 0.2%, which a model without its amplifier term (0.59 to 0.82% apart in the CI run of acde361) misses. The model_agreement_range2 row compares the two in range 2 with a 47.5 mV bridge, whose output is near that of 5 mV in range 1 and within full scale at every corner. Its amplifier term is only about 0.06%, so that row cannot catch a model that drops it.

Wake-up. The wakeup row holds the time after which the trim current at codes +127 and -127 stays within half an LSB of its value at the en-high operating point, and the output common mode within 5 mV of its own. It is the worse of two cases, a supply ramp from 0 V in 10 us and en rising from the en-low operating point, each given at every corner in section 5. The bench holds the choppers in phase 1 and reads the trim current at the output, with a bridge counter-voltage that keeps the output within full scale. A trimmed part is read after that time; every trimmed figure of the table is read from an operating point.

5. Gain ranges and power-down
-----------------------------

The range pin selects the gain. Each feedback resistor is a chain of 107 rppd units, of which the 96 at the summing node (Rf2) can be shorted by a transmission gate (NMOS and PMOS 12 um by 0.13 um, two fingers each). With range high the gate closes and Rf1, the 11 units at the output end (about 102.6 kohm), sets a gain of about 10.3 with the gate's on-resistance in series. Both ends of the gate sit near the bridge common mode, so its on-resistance does not move with the output swing. Rin is the same in both ranges, so the bridge sees the same load. The full scale of the output stays 0.5 V differential, which range 2 reaches with a bridge of about 48 mV. The trim code found in range 1 also serves range 2, because the DAC cancels the OTA's own offset. A range change settles within the range_settling row's limit when it is made at a chopper edge.

With en low every block is off. The bias holds vbp at vdd and vbn at vss, opens the beta multiplier's resistor leg and gates its start-up leg. The clock driver's input gates hold phase 1 of both choppers closed and phase 2 open while the SAR clock runs, so no switch moves and no chopper node floats. The trim DAC holds its gate line, its Vgs-share node and its kick at vss, so every unit sink is off. Stage 2 pulls its PMOS gates to vdd and joins outp to outn, so the SAR samples zero and no current flows from the bridge through the feedback network into vss. The CMFB opens its tail, and the range switch opens whatever the range pin. Rising en is a start from zero current, whose slowest part is the trim DAC's gate line.

The following table gives the function of the two pins. The gain and supply figures are typical values at tt, and the power-down current and output figures are those of the en-low runs at tt.

.. include:: datasheet/truth.rst

The range-high supply current comes from the supply bench run with range high (`make datasheet`, build/datasheet/modes), and the other figures from the sign-off run of section 4. The next table gives the figures of both ranges and of power-down at each corner, from the same sign-off run. For a row with mismatch samples it gives the figure of largest magnitude and its sample.

.. include:: datasheet/modes.rst

The power-down current is the average supply current over one chopper period with the clock running, the worse of a run in which en falls after the amplifier has settled and a run that starts from the en-low operating point. The bridge currents are those of the same runs, into inp and inn. The wake-up after en rises starts from the en-low operating point with the supply up, and is read against the en-high operating point of the same corner. Figure 2 in section 6 shows it.

6. Typical curves
-----------------

The curves below are made by `make datasheet`. The transistor curves come from short runs of the decks benches/plot_*.sp through sweeps/datasheet.toml at tt, on the same netlists as sign-off (extracted core, other cells from the schematic), into build/datasheet/runs and build/datasheet/phase. The model curves use the tt parameters that the model bench wrote in the last sign-off run. The figures printed by those runs are in the following table.

.. include:: datasheet/curves.rst

Figure 1 shows the power-up with a 5 mV bridge, the supply ramped from 0 V in 10 us and the choppers running. The differential output settles to the figure of the function row, and the output common mode follows vcm.

.. figure:: datasheet/powerup.png

   Power-up with a 5 mV bridge at tt, extracted core (plot_powerup).

Figure 2 shows the wake-up after en rises, with the supply up, range high, the inputs shorted, the choppers held in phase 1 and the trim at code +127. The run starts from the en-low operating point and en rises 10 us into it. The upper trace is the trim current as a share of its value at the en-high operating point, read at the output against the code-0 output, and the lower traces are the differential output and the output common mode against vcm. The dotted line marks the time after which the output stays within half an LSB of its en-high value and the common mode within 5 mV. That is the wakeup row's criterion, though the row reads the trim current in range 1 against a bridge counter-voltage, so its time can differ a little from the plot's.

.. figure:: datasheet/wakeup.png

   Wake-up after en rises, code +127 in range 2, tt, extracted core (plot_wakeup).

Figure 3 shows the differential output of mismatch sample 2 with the inputs shorted, at code 0 and at the code that the trim bench of the sign-off run found for that sample. Both runs start from the operating point with phase 1 held, as the trim bench's measurement does. A part read after power-up reads the same once its trim current has settled, which the wakeup row holds (section 4).

.. figure:: datasheet/phase_step.png

   Phase step before and after trim, sample 2 at tt, extracted core (plot_phase).

Figure 4 shows the trim transfer. The line is the model's phase step at all 255 codes with the nominal tt parameters. The dots are twice the held phase-1 output of the dnl bench's ten mismatch samples at its codes, and the squares are the span bench's end points on the nominal part, placed at twice the code-0 output plus the gain times the offset added, all from the sign-off run's folders. The dashed lines mark twice the output's full scale of 0.5 V, so the points beyond them are the span bench's input-referred figures carried to the output, not outputs that the amplifier reaches.

.. figure:: datasheet/trim_transfer.png

   Trim transfer at tt, model and extracted core (dnl and span benches).

Figure 5 shows the differential and common-mode loop gain, broken at the outputs by voltage and current injection with the choppers held in phase 1, as in benches/stability.sp.

.. figure:: datasheet/loop_gain.png

   Loop gain magnitude and phase at tt, extracted core (plot_loop).

Figure 6 shows the input-referred noise density of the unchopped amplifier from 1 Hz to 1 MHz, with the bridge's resistors, against the model's white density with its flicker term. Chopping moves the flicker part above 50 kHz, so the chopped band sees the white floor.

.. figure:: datasheet/noise_density.png

   Input noise density at tt, .noise of the extracted core and the model (plot_noise).

Figure 7 shows a 20 s record of the model, chopped and unchopped, at the meter's rate of one averaged pair each 20 us. The plot shows the means of 10 ms blocks, and the legend gives the 0.1 to 10 Hz rms of the full record. ngspice cannot simulate such a record, so this curve comes from the model alone.

.. figure:: datasheet/noise_record.png

   Low-frequency noise record at tt, model, seed 1.

7. Trim procedure
-----------------

The ripple trim runs once on the tester, at 27 C and the typical supply, with the inputs shorted at a bridge common mode of 0.55 V, the lower end of the bridge's range. The one code serves a bridge anywhere from 0.55 to 0.65 V: the project row ripple_cm_range, printed under the ripple row in section 4, reads the trimmed step at both ends. The pair's tail is cascoded, so that its current, the pair's gm and with it the trim DAC's input-referred weight do not follow the bridge. noaci/trim.py holds the procedure behind a tester-shaped interface, a function that returns the two held-phase outputs for a code. It reads code 0, then a code 32 away on the side that shrinks the step (64 away when code 0 is clipped), and interpolates the code that nulls the step. A reading within 5% of full scale counts as clipped and is never interpolated. The interpolation repeats from the two in-range readings nearest the null until the code stops moving, three rounds at most, and the code is confirmed against its neighbours, clamped to plus or minus 127. The procedure fails on a code beyond plus or minus 127, a slope of the wrong sign or a garbled reading, and rejects a part whose best step exceeds 8 mV. The trim code is then written to the trim pins. The README gives the trim bench that runs the procedure in sign-off.

A tester reads the outputs through the SAR, with the amplifier's noise on every sample and the SAR's 10-bit steps. The procedure therefore passes a count of sample pairs with each code, and the tester's reader returns the mean of that many running pairs of phase-1 and phase-2 samples. The count is a parameter of find_code (pairs), 40 unless given. It comes from the noise of one sample: the noise row's worst density, 27.83 nV/rtHz at slow, times the noise gain of 101 over the loop's noise bandwidth, pi/2 times the largest differential crossover of 727.5 kHz (fast, stability bench), is 3.00 mV rms, and with the SAR's step of 0.98 mV (0.28 mV rms of quantization) 3.02 mV rms a sample. The density comes from the CI run of ae1117f and the crossover from that of acde361, whose noise row gave the same 27.83 nV/rtHz. The CI run of 3e6f37a, with the second stage's 8u/4u loads, gave 27.71 nV/rtHz and 731.6 kHz, which make the same 3.00 mV rms. The faster loop that the SAR's tracking window needs (section 3) raised the crossover from 287 kHz, so the count rose from 16 pairs to keep the same error. A step read from 40 pairs then has 0.67 mV rms of error, and a good part's best step, at most half a code's slope or 5.6 mV, sits 3.6 times that under the 8 mV reject. The procedure is given the kind of its reader: a tester's is an AveragingReader, which takes the count with each code, and the trim bench of sign-off keeps held reads, which agree with running reads in simulation, through a HeldReader, which takes only the code.

tests/test_tester.py trims 1000 seeded parts (seed 1; core offset 1 mV rms, trim step spread 3% rms, unit spread 2% rms) once without noise and once through a seeded reader with 3.00 mV rms of noise a sample and 10-bit quantization, and counts the following (model parts, not transistor runs). No test requires a count of zero.

.. list-table::
   :header-rows: 1

   * - Pairs a code
     - Parts
     - Good parts (noiseless search)
     - Found code more than one from the noiseless code
     - Good parts rejected
     - Other parts accepted
     - Searches failed
   * - 40 (default)
     - 1000
     - 1000
     - 0
     - 0
     - 0
     - 0
   * - 1
     - 1000
     - 1000
     - 6
     - 65
     - 0
     - 5
   * - 40, trim step spread 30% rms
     - 1000
     - 664
     - 1
     - 4
     - 0
     - 5

8. Layout
---------

layout/noaci_core.py draws the core with the kit's PCells, and `make layout` writes build/layout/noaci_core.gds and the picture below. The core measures 210.66 um by 275.34 um. The trim DAC's 143 units (16 reference units, 127 bit units) and 4 spares form a common-centroid array of 3 rows by 49 columns inside a ring of dummies. The pair is split into four units a side in two rows, A B B A over B A A B, with the tail under them on the same axis, a row of twelve cascode units over a row of nine sink units, each row with a dummy at each end, and the four transmission gates of the input chopper are mirrored about that axis.

.. figure:: noaci_core_layout.png

   Drawn core, from `make layout`.

The project writes no measurement of its own for the latch-up rule LU.b or the wide-line spacing rules. The kit's KLayout deck that sign-off runs on the core holds both, and the layout script keeps them by construction, with a substrate-tie ring around the core, tie strips in every block and wide-line spacing between wide wires. The antenna rules are not run by sign-off; `make antenna` runs the kit's antenna deck on the core, which is clean with a dantenna on each of trim0 to trim2 (doc/notes/antenna.rst).

9. Model
--------

noaci/model.py computes the settled output as G (vin + Vos), with G = (Rf / (Rs + Rin)) / (1 + 1 / (A0 beta)) and beta = (Rs + Rin) / (Rs + Rin + Rf). The residual offset Vos is the chopped residue plus the feedback-ratio mismatch times the difference between the bridge and output common modes, divided by 1 + Rf / (Rs + Rin). The phase step is 2 G (Vos,core - code x LSB), and the noise is a white density with a flicker term. In range 2 the same equations hold with that range's own terms: Rf is Rf1 with the closed range switch across Rf2, measured on the feedback network alone with range and en at the corner's vdd, A0 is the OTA's gain in the range-2 loop, whose outputs Rf1 loads harder, and the residue and the feedback-ratio term come from held reads in range 2. The model makes what CI cannot simulate, the phase step at all 255 codes and seeded noise records of many seconds. Its parameters come only from the block runs of the model bench at each corner, which the following table gives with the model's predictions.

.. include:: datasheet/model.rst

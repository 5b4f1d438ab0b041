# NOACI

NOACI is a chopper-stabilized instrumentation amplifier hard macro on IHP SG13G2 for a portable glucose meter. It amplifies the millivolt output of a 1 kohm resistive test-strip bridge by 100 and drives the 2 pF differential sampling capacitor of a 10-bit, 100 kS/s SAR converter from a 1.2 V supply. The SAR samples once in each chopper phase and the meter averages the pair, so the core offset is chopped away, and an 8-bit ripple trim nulls what is left so that little ripple reaches the SAR.

The core is a fully differential two-stage Miller OTA in an inverting rppd feedback network. The first stage is an NMOS pair near weak inversion with folded-cascode loads, and the second stage is a pair of PMOS common-source stages. Transmission-gate choppers sit between the summing nodes and the pair and between the first-stage outputs and the second-stage gates, so both are inside the loop. The sign-magnitude trim DAC sinks current at the pair's drains, between the choppers. A continuous-time CMFB holds the outputs at vcm, and a constant-gm beta multiplier with a start-up leg supplies every current.

Two pins set its mode. With range high a transmission gate shorts most of each feedback resistor (Rf2, 896 kohm of the 998) and the gain is 10 for a bridge of plus or minus 50 mV. With en low every block is off: the bias rails are held, the clock driver ignores the SAR's clock and holds both choppers in phase 1, so no chopper node floats, the second stage's gates are pulled to vdd and its loads opened, and the outputs are joined, so the SAR samples zero.

The macro holds no synthesised logic. The chopper clock comes from the SAR, the trim bits are pins held static by the meter, and the trim procedure (noaci/trim.py) runs on the tester, so no logic bench, OpenROAD flow or logic fault applies.

```
             Rs 500     Rin 9.5k              +-- Rf2 896k --+-- Rf1 103k --+
 bridge p ---/\/\---+---/\/\/\---+ sump       +--- range sw ---+              |
                    |            |  +---------+-------+  +-----------+          |
                    |          +-+--+ inchop  pair    +==+ folded    +=outchop=+ stage 2 +== outp/outn
                    |          +-+--+ trim DAC        |  | cascode   |         | Miller C|   to SAR 2 pF
 bridge n ---/\/\---+---/\/\/\---+ sumn +-------------+  +-----+-----+         +----+----+
             Rs 500     Rin 9.5k        drawn core (layout/)     |                  |
                                                                 +---- CMFB <-------+  vcm
   ph1, ph2 --> clock driver (gated by en) --> both choppers      bias: beta multiplier + start-up
   range, en --> range switch (closed when both are high)          en low: every block off, outp joined to outn
```

## 1. Ports

The macro (`noaci_amp`, cells/noaci_amp.spice) has the following ports.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V, ground |
| inp, inn | input | bridge legs, common mode 0.55 to 0.65 V |
| outp, outn | output | to the SAR sampling capacitor, common mode at vcm |
| vcm | input | output common-mode reference from the SAR |
| ph1, ph2 | input | non-overlapping 50 kHz chopper clock, CMOS levels |
| trim7 to trim0 | input | static trim code, sign (trim7 high is negative) and 7-bit magnitude |
| range | input | gain 100 (40 dB) when low, gain 10 (20 dB) when high, CMOS levels |
| en | input | amplifier on when high; low powers every block down and joins outp to outn, CMOS levels |

The two mode pins give the following states. The trim code found with range low serves both ranges, because the DAC cancels the OTA's own offset.

| en | range | Gain | Bridge full scale | Outputs |
|---|---|---|---|---|
| high | low | 100 (40 dB) | plus or minus 5 mV | driven, common mode at vcm |
| high | high | 10 (20 dB) | plus or minus 50 mV | driven, common mode at vcm |
| low | either | none | | joined to each other, undriven; the range switch is open |

The SAR samples once in each chopper phase. A SAR that resets its sampling capacitor between samples must track outp and outn before each sample instant for at least the window below, which holds the error at the sample within 0.8 mV at every corner (datasheet section 3, `make sar-window`).

| Plates at the start of the window | Kind of SAR | Tracking window |
|---|---|---|
| Both at vcm | top-plate sampling, plates reset to the common-mode reference | at least 1 us |
| Anywhere between the rails | bottom-plate sampling, plates left at the references; the first sample after power-up of any SAR | at least 1.5 us |

## 2. Results

The figures below come from one run of `bash .ci/run` on a clean clone of the commit that cascoded the pair's tail (ba45ed2), so that the trim found at a bridge common mode of 0.55 V serves a bridge anywhere up to 0.65 V (project row ripple_cm_range, doc/notes/tail_cascode.rst). Its `make check` built the layout, ran the antenna check and ran `signoff run` on signoff/noaci.toml and signoff/noaci_core.toml. The drawn core (input chopper, pair and trim DAC) was simulated from its extraction, with the wiring capacitance of its layout, and every other cell from its schematic with estimated wire loads. The five model rows come from the model, whose parameters come from block runs on the same netlists, and are labelled so. Rows with samples ran a fixed-seed mismatch run. The worst figure and the corner or sample where it occurred are given first, then the range over all runs. The column Before gives the worst figure of the CI run of d98b052, the commit before, also on the extracted core, which added the two modes. The Before figure of ripple_cm_range comes from `signoff sim signoff/noaci.toml trim --corner tt` on cd96cdf, which added that row to the circuit of d98b052 (extracted core).

| Row | Limit | Worst (where) | Range | Before: worst | Status |
|---|---|---|---|---|---|
| Gain from the bridge's open-circuit voltage | 39.5 to 40.5 dB | 39.89 dB (fast) | 39.89 to 39.99 dB | 39.89 dB (fast) | met |
| Residual input offset after trim, 10 samples at each corner | -40 to 40 uV | 3.98 uV (fast, sample 6) | -3.59 to 3.98 uV | -5.07 uV (fast, sample 8) | met |
| Output step between phases after trim, 10 samples, code found and step read at a bridge common mode of 0.55 V | at most 8 mV | 5.62 mV (tt, sample 8) | 0.07 to 5.62 mV | 4.07 mV (tt, sample 8) | met |
| Output step after that trim, worse of a bridge common mode of 0.55 and 0.65 V (project row ripple_cm_range), 10 samples at tt | at most 8 mV | 5.62 mV (sample 8, at 0.55 V) | 0.97 to 5.62 mV | 8.71 mV (sample 8, at 0.65 V), trim run of cd96cdf | met |
| Rejection of a 20 mV, 10 kHz supply tone, worst of five trimmed mismatch draws | at least 60 dB | 85.7 dB (slow) | worst draw 85.7 to 88.3 dB over the corners | 86.7 dB (slow) | met |
| Input noise density at 50 kHz, estimated from .noise of the unchopped amplifier | at most 40 nV/rtHz | 27.9 nV/rtHz (slow) | 27.3 to 27.9 nV/rtHz | 27.7 nV/rtHz (slow) | met |
| Settling error 8 us after a chopper edge, phase step of at least 100 mV | at most 0.8 mV | 0.000049 mV (slow) | 0.0000015 to 0.000049 mV | 0.000038 mV (slow) | met |
| Supply current at typical | at most 450 uA | 398.0 uA (tt) | | 398.8 uA (tt) | met |
| Supply current at typical on every mismatch sample (project row supply_samples), 10 samples | at most 450 uA | 428.9 uA (sample 6) | 386.7 to 428.9 uA | 433.4 uA (sample 6) | met |
| Offset drift, 0 C to 70 C (stretch), 10 samples | -0.3 to 0.3 uV/C | 0.0082 uV/C (tt, sample 5) | -0.0051 to 0.0082 uV/C | 0.0079 uV/C (tt, sample 4) | met |
| Least Vds - Vdsat of the pair, the tail's cascode and its sinks | at least 0 mV | 22.01 mV (slow) | | 174.57 mV (slow) | met |
| Trim span at code -127 and +127 | at most -6 mV, at least 6 mV | -7.26 mV, 7.26 mV (tt) | | -7.15 mV, 7.15 mV (tt) | met |
| Settled output for a 5 mV bridge after power-up | 472 to 529.7 mV | 493.9 mV (fast) | 493.9 to 499.3 mV | 493.9 mV (fast) | met |
| Phase margin, differential loop | at least 45 deg | 77.7 deg (fast) | 77.7 to 81.9 deg | 77.7 deg (fast) | met |
| Phase margin, common-mode loop | at least 45 deg | 66.4 deg (fast) | 66.4 to 68.0 deg | 66.5 deg (fast) | met |
| Bias settling after a supply ramp, a zero-current start and en rising | at most 50 us | 7.96 us (slow) | 0.25 to 7.96 us | 7.96 us (slow) | met |
| Bias reference current | at least 1 uA | 3.75 uA (slow) | 3.75 to 6.90 uA | 3.75 uA (slow) | met |
| Model against transistors, settled output for a 5 mV bridge (model) | at most 2% | 0.0052% (fast) | 0.0002 to 0.0052% | 0.0052% (fast) | met |
| Output common mode against vcm, bridge at 0.55 and 0.65 V (project row output_cm), 10 samples at each corner | at most 50 mV | 9.03 mV (slow, sample 1) | 0.22 to 9.03 mV | 13.8 mV (slow, sample 8) | met |
| DNL at the major carries and the sign change (project rows dac_dnl_max and dac_dnl_min), 10 samples at tt | -0.9 to 0.4 LSB | -0.211 LSB (sample 3), 0.129 LSB (sample 4) | -0.211 to 0.129 LSB | -0.150 LSB (sample 8), 0.241 LSB (sample 1) | met |
| Phase step of the settling stimulus (project row settling_step) | at least 100 mV | 133.2 mV (fast) | 133.2 to 144.1 mV | 133.4 mV (fast) | met |
| Error at the SAR's sample instant, plates reset to vcm outside a 2 us tracking window (project row settling_sar) | at most 0.8 mV | 0.031 mV (slow) | 0.00009 to 0.031 mV | 0.028 mV (slow) | met |
| The same with a 1 us tracking window (project row settling_sar_1us) | at most 0.8 mV | 0.621 mV (slow) | 0.039 to 0.621 mV | 0.597 mV (slow) | met |
| The same with the plates reset to the rails opposite to the output and a 1.5 us window (project row settling_sar_rails) | at most 0.8 mV | 0.416 mV (slow) | 0.0039 to 0.416 mV | 0.392 mV (slow) | met |
| Output common mode against vcm at the SAR's sample instant (project row settling_sar_cm) | at most 50 mV | 5.36 mV (slow) | 3.43 to 5.36 mV | 6.36 mV (slow) | met |
| Trimmed phase step at slow and fast (project row trim_step_extremes), 10 samples | at most 100 mV | 21.6 mV (fast, sample 10) | 0.15 to 21.6 mV | 22.4 mV (fast, sample 2) | met |
| Closed-loop gain of the model (project row model_gain, model) | 39.5 to 40.5 dB | 39.89 dB (fast) | 39.89 to 39.99 dB | 39.89 dB (fast) | met |
| Model against transistors at 0.2% (project row model_agreement, model) | at most 0.2% | 0.0052% (fast) | 0.0002 to 0.0052% | 0.0052% (fast) | met |
| Gain in range 2, bridge at plus and minus 25 mV (project row gain_range2) | 19.5 to 20.5 dB | 20.36 dB (slow) | 20.19 to 20.36 dB | 20.36 dB (slow) | met |
| Residual input offset in range 2 with the code found in range 1, bridge common mode farthest from vcm (project row offset_range2), 10 samples at each corner | -100 to 100 uV | -54.9 uV (fast, sample 4) | -54.9 to 52.0 uV | -81.4 uV (fast, sample 8) | met |
| Differential phase margin in range 2 (project row stability_range2) | at least 45 deg | 53.7 deg (fast) | 53.7 to 64.0 deg | 53.7 deg (fast) | met |
| Error 9.5 us after a range change at a chopper edge, 5 mV bridge, both directions (project row range_settling) | at most 0.8 mV | below 0.0001 mV, printed as 0 (every corner) | | below 0.0001 mV, printed as 0 (every corner) | met |
| Output step of that range change, smaller direction (project row range_settling_step) | at least 400 mV | 442.8 mV (fast) | 442.8 to 447.2 mV | 442.8 mV (fast) | met |
| Output common mode against vcm at its samples (project row range_settling_cm) | at most 50 mV | 4.75 mV (slow) | 2.84 to 4.75 mV | 5.81 mV (slow) | met |
| Closed-loop gain of the model in range 2 (project row model_gain_range2, model) | 19.5 to 20.5 dB | 20.36 dB (slow) | 20.19 to 20.36 dB | 20.36 dB (slow) | met |
| Model against transistors in range 2, 47.5 mV bridge (project row model_agreement_range2, model) | at most 0.2% | 0.0030% (fast) | 0.0015 to 0.0030% | 0.0030% (fast) | met |
| Supply current with en low over one chopper period, clock running, worse of en falling and the en-low operating point (project row pd_current) | at most 1 uA | 0.493 uA (fast) | 0.0025 to 0.493 uA | 0.591 uA (fast) | met |
| outp and outn apart with en low (project row pd_outputs) | at most 10 mV | 0.055 mV (slow) | 0.005 to 0.055 mV | 0.055 mV (slow) | met |
| Supply current 180 us after en falls against the en-low operating point (project row pd_settled) | at most 10 nA | 0.088 nA (slow) | 0.002 to 0.088 nA | 0.049 nA (slow) | met |
| Wake-up: trim current at codes +127 and -127 within half an LSB and output common mode within 5 mV of their en-high operating-point values, worse of a 10 us supply ramp and en rising (project row wakeup) | at most 100 us | 39.0 us (fast) | 37.9 to 39.0 us | 39.1 us (fast) | met |
| Least Vds - Vdsat of the core's pair, tail cascode and tail sinks, signoff/noaci_core.toml (core_headroom) | at least 0 mV | 22.01 mV (slow) | | 174.57 mV (slow) | met |

The verdict was SIGNOFF PASS on both configurations, and signoff/pending lists no open item. drc, lvs (476 devices, 22 ports) and pex passed on the core, and `make antenna` reported the core clean. The planted faults were caught: the swapped output-chopper phases failed the gain row, the open Rf segment failed the model_gain row, the missing hold on the trim DAC's sense node failed the pd_settled row, and the missing tie strip on the chopper's side of the pair failed drc (LU.b).

In range 2 the stability bench gave differential crossovers of 4.46, 3.35 and 5.86 MHz at tt, slow and fast, against 541, 400 and 730 kHz in range 1. The range switch's on-resistance of 0.15 to 1.73 kohm over the corners and the bridge common mode moves the gain by at most 0.15 dB (the CI run of d98b052). In range 2 the ratio mismatch of the 11 Rf1 units against Rin enters about nine times more strongly than in range 1, and a residue at the output is divided by 10 instead of 100, so the offset spreads wider. Its ten samples spread with a standard deviation of 11.7, 17.9 and 18.3 uV at tt, slow and fast (23, 28 and 35 uV on the other samples of d98b052). With en low the supply current is 0.027, 0.0025 and 0.493 uA at tt, slow and fast, and the en-falling run agrees with the run from the en-low operating point within 2%. The bridge legs carry at most 3.2, 2.4 and 19.4 nA. On the circuit of d98b052 the largest paths at fast were the stage-2 gate pull-ups through the closed output chopper into the pair tail (doc/notes/powerdown.rst). The tail's cascode, whose gate vcn falls with the bias, now stands in series with that path, which is the likely cause of the drop from 0.591 to 0.493 uA at fast; no run has separated the paths since. After en rises the trim current settles in 29.3, 28.5 and 31.3 us, faster than after a supply ramp (38.0, 37.9 and 39.0 us), and the bias in 0.41, 0.55 and 0.34 us. With the chopper clock running in place of the held phase, the wake-up at tt took 37.90 us after the ramp and 30.14 us after en rose on the circuit of d98b052 (`make wakeup-running`, doc/wakeup_running.rst).

The mismatch samples are other parts than those of the run of d98b052, because the core gained the cascode and a ninth tail unit and ngspice draws the mismatch in netlist order, so the sample that sets a worst figure differs between the two runs. The tail's cascode holds the tail current within 0.3% from a bridge common mode of 0.55 to 0.65 V (nominal schematic at tt, 41.02 to 41.14 uA), and in the trim bench at tt each sample's trimmed step moved by at most 1.53 mV between those two ends. At slow, 1.14 V, 0 C and 0.55 V it leaves 22.01 mV over Vdsat on the tail's sinks and 39.05 mV on the cascode (doc/notes/tail_cascode.rst).

That run took 25.9 minutes of wall time and 166.2 CPU minutes (165.2 user, 1.0 system) on 8 cores (`bash .ci/run` on a clean clone, empty HOME, only the system's directories in PATH, one ngspice thread a run, /usr/bin/time), within the project's aim of 30 minutes and 200 CPU minutes. The spec check took 19.2 minutes and the three circuit faults 329 s. The run of c260d52, which only reworded two helpers (the layout script's unit rows and the header's one-value reads), printed the same value for every row in 27.7 minutes and 178.7 CPU minutes (177.7 user, 1.0 system). The run of d98b052 took 21.2 minutes and 136.1 CPU minutes. The trim bench's run at the far end of the bridge's range adds about 21 s to each sample at tt, 3.6 minutes in all. The rest of the difference comes from the machine and not the circuit, as far as one bench shows: the cm bench, whose deck did not change, took 53 s a run against 42 s in the run of d98b052, and `signoff sim signoff/noaci.toml cm --corner tt -j 4` on d94a55e and on ba45ed2, side by side on this machine, took 560 and 565 user CPU seconds. doc/design_review.rst gives the time of each bench. doc/crossings.rst gives the block benches at the crossings of the ranges on the cells of f353d05, which CI does not run.

## 3. Layout

layout/noaci_core.py draws the core with the kit's PCells, placed one at a time, and straight wires at coordinates that it computes. `make layout` writes build/layout/noaci_core.gds and doc/noaci_core_layout.png, the picture below.

![Drawn core](doc/noaci_core_layout.png)

The trim DAC's 143 units (16 reference units and 127 bit units) and 4 spares form one array of 3 rows by 49 columns inside a ring of dummies, with each bit's units in pairs placed point-symmetric about the array's centre, so every bit and the reference share that centroid. Bit 0 is the centre unit. The DAC's periphery (reference, Vgs share, kick, the three power-down holds, bit inverters and sign switches) sits to the right of the array, and the chopper and pair above it. The pair is split into four units a side in two rows, A B B A over B A A B, with a dummy at each row end. The tail sits under them on the same axis: a row of twelve cascode units over a row of nine sink units, each row with a tied dummy at each end, and vcn comes up to the core's edge on two mirrored Metal3 risers. The four transmission gates of the input chopper are mirrored about that axis. A substrate-tie ring surrounds the core, and each block carries its own tie strips, so every N+ area lies within 20 um of a tie. The project writes no own measurement of LU.b or of the wide-line spacing, because the kit's KLayout deck that sign-off runs holds both rules, and the script keeps them by construction with the tie ring and strips and wide spacing beside wide lines.

The following table gives the figures of the core's configuration in the CI run of section 2.

| Figure | Value |
|---|---|
| Size | 210.66 um x 275.34 um (58,003 um^2) |
| drc, lvs, pex | passed; 476 schematic devices and 22 ports match |
| Extracted devices | 657 MOS (120 of them dummies tied to vss), three antenna diodes, one rppd, one MIM capacitor |
| Wiring capacitance | 4472 fF in all (4437 fF before the tail's cascode); 1701 fF of it from vdac to vss, mostly the DAC sinks' gate poly beyond the active |
| Pair gates gp and gn | 66.39 and 66.39 fF (65.46 and 65.39 fF before) |
| Pair drains fp and fn | 34.59 and 34.65 fF (33.55 and 33.58 fF before) |
| Tail node, tail sinks' drains and vcn | 52.68, 15.89 and 26.96 fF |

The sign-off command does not run the antenna rules, so `make antenna` runs the kit's KLayout antenna deck on every GDS under build/layout/ (layout/antenna.py), and `make check` runs it before sign-off. On the first drawing the deck found trim0, trim1 and trim2, which reach only gates and run as Metal3 buses through the unit array, at cumulative ratios of 532, 346 and 211 against 200. Each of them now carries a kit dantenna under its pad, in the layout and in the schematic, and `make antenna` reports the core clean (doc/notes/antenna.rst). The routes of fp and fn between the sign switches and the pair are drawn as mirror images of one length, each crossing the other and vss once, so fp and fn extracted to 33.55 and 33.58 fF (30.70 and 32.95 fF with the earlier routes) before the tail's cascode lifted the pair by 5.5 um, and to 34.59 and 34.65 fF now.

## 4. Use

`make setup` makes a virtual environment in build/venv with the python3 first in PATH (or HOST_PYTHON) and installs the pinned packages of requirements.txt into it from PyPI. Every target that runs Python runs it first, and the sign-off calls put build/venv/bin first in PATH, so the benches that signoff starts as python3 run there too. On a fresh machine `make demo` does all set-up and one short run. On a clean clone of 87bd759, with an empty HOME and only the system's directories in PATH, where python3 is 3.13 and marked externally managed, `make demo`, `make test` and `make antenna` passed, and the model bench started by `signoff sim` ran on build/venv. `bash .ci/run` passed in the same way on a clean clone of ba45ed2 (section 2). Its install of python3-venv was not needed on this machine, where the package is present, so that step has not been run.

| Command | What it does |
|---|---|
| `make demo` | simulates the amplifier at the typical corner with a 5 mV bridge and prints the settled output |
| `make setup` | checks for the tools below and makes build/venv |
| `make test` | runs the unit tests |
| `make check` | runs the unit tests, draws the core, checks its antenna rules, then runs `signoff run` on every configuration in signoff/ |
| `make layout` | draws the core into build/layout/noaci_core.gds and doc/noaci_core_layout.png |
| `make antenna` | runs the kit's antenna deck on every GDS under build/layout/ and prints one line for each |
| `make datasheet` | after `make check`, rebuilds the tables and plots of doc/datasheet.rst from the last sign-off run, the model and short ngspice runs (installs matplotlib into build/venv) |
| `make cells` | types out the regular cells noaci_fb and noaci_trimdac from cells/typeout.py |
| `make crossings` | runs the block benches once at the crossings of the specification's ranges (sweeps/crossings.toml), outside CI; doc/crossings.rst holds the figures |
| `make sar-window` | sweeps the SAR's tracking window from 0.5 to 4 us at tt, slow and fast with the settling_sar deck, outside CI, and writes doc/datasheet/sar_window.png and sar_window.rst |
| `make wakeup-running` | runs the wake-up once at tt with the chopper clock running, beside the held-phase wakeup bench, outside CI; doc/wakeup_running.rst holds the comparison |
| `make pending` | prints the open items |

The project needs these tools, which the `chip` machine provides:

- `signoff`, the sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list in signoff/pending.
- ngspice 45 with the OSDI models of the kit.
- KLayout 0.30 with the kit's PCell library, which the Makefile finds through KLAYOUT_PATH.
- The IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk).
- Python 3.11 or later with its venv module, which Debian and Ubuntu ship as python3-venv and .ci/run installs where it is missing. The system's python3 may be marked externally managed, since nothing is installed into it.

## 5. Contents

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; noaci_core, noaci_ota and noaci_amp are the parents |
| layout/ | noaci_core.py, the KLayout script that draws the core, and antenna.py, which runs the kit's antenna deck |
| benches/ | plain ngspice decks, one a figure, around benches/fixture.spice, which holds the 2 pF across the outputs, or benches/fixture_sar.spice, which reaches it through the SAR's track and reset switches (sar_sampler.spice) |
| noaci/ | the product, which a tester or a system model imports: the production trim procedure (trim.py), the Python model (model.py) and a seeded model of the tester's noisy 10-bit reads with trim statistics over seeded parts (tester.py) |
| noaci_bench/ | the command line of the command benches (bench.py, run as `python3 -m noaci_bench trim`), the shared deck, header and ngspice code (deck.py, runs.py, tones.py, ngspice.py, and held.py, which steps held operating points within one DC sweep) and one file for each command bench |
| noaci_datasheet/ | the generator of the datasheet's tables (datasheet.py) and plots (plots.py), run by `make datasheet` |
| signoff/ | the sign-off configurations of the amplifier (noaci.toml) and of the core alone (noaci_core.toml), the locked limits and the list of open items |
| sweeps/ | runs outside sign-off: the crossings of the specification's ranges, the datasheet's curves and the wake-up with the clock running |
| tests/ | unit tests, test cases and the planted faults |
| doc/ | the datasheet with its generated tables and plots, the design review and the design notes |

noaci imports neither of the other two packages, and noaci_bench does not import noaci_datasheet; tests/test_imports.py holds that direction and finds no import cycle (with a cycle case in tests/cases/imports/). The packages were split by moving files only. The model bench at tt (`signoff sim signoff/noaci.toml model --corner tt`) printed the same figures on 483ebc3, before the split, and on d0a8056, after it. The datasheet generator of 483ebc3 and that of a59864b, run on the same run folders of the CI run of a59864b, wrote the same tables, but for the generator's name in their first line, and pixel-equal plots.

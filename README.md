# NOACI

NOACI is a chopper-stabilized instrumentation amplifier hard macro on IHP SG13G2 for a portable glucose meter. It amplifies the millivolt output of a 1 kohm resistive test-strip bridge by 100 and drives the 2 pF differential sampling capacitor of a 10-bit, 100 kS/s SAR converter from a 1.2 V supply. The SAR samples once in each chopper phase and the meter averages the pair, so the core offset is chopped away, and an 8-bit ripple trim nulls what is left so that little ripple reaches the SAR.

The core is a fully differential two-stage Miller OTA in an inverting rppd feedback network. The first stage is an NMOS pair near weak inversion with folded-cascode loads, and the second stage is a pair of PMOS common-source stages. Transmission-gate choppers sit between the summing nodes and the pair and between the first-stage outputs and the second-stage gates, so both are inside the loop. The sign-magnitude trim DAC sinks current at the pair's drains, between the choppers. A continuous-time CMFB holds the outputs at vcm, and a constant-gm beta multiplier with a start-up leg supplies every current.

```
             Rs 500     Rin 9.5k              +--------- Rf 1M -----------+
 bridge p ---/\/\---+---/\/\/\---+ sump       |                           |
                    |            |  +---------+-------+  +-----------+    |
                    |          +-+--+ inchop  pair    +==+ folded    +=outchop=+ stage 2 +== outp/outn
                    |          +-+--+ trim DAC        |  | cascode   |         | Miller C|   to SAR 2 pF
 bridge n ---/\/\---+---/\/\/\---+ sumn +-------------+  +-----+-----+         +----+----+
             Rs 500     Rin 9.5k        drawn core (noaci_core)  |                  |
                                                                 +---- CMFB <-------+  vcm
   ph1, ph2 --> clock driver --> both choppers            bias: beta multiplier + start-up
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

## 2. Results

The figures below come from one run of `bash .ci/run` on a clean clone, whose `make check` ran `signoff run` on signoff/noaci.toml and signoff/noaci_core.toml, on the cells as committed here. Every cell was simulated from its schematic with estimated wire loads, because no layout exists yet, so no figure comes from an extracted layout and none from the model. Rows with samples ran a fixed-seed mismatch run. The worst figure and the corner or sample where it occurred are given first, then the range over all runs.

| Row | Limit | Worst (where) | Range | Status |
|---|---|---|---|---|
| Gain from the bridge's open-circuit voltage | 39.5 to 40.5 dB | 39.87 dB (fast) | 39.87 to 39.97 dB | met |
| Residual input offset after trim, 10 samples at each corner | -40 to 40 uV | -3.24 uV (slow, sample 5) | -3.24 to 1.29 uV | met on the schematic; the extracted core is not built |
| Output step between phases after trim, 10 samples | at most 8 mV | 4.71 mV (tt, sample 4) | 0.04 to 4.71 mV | met |
| Rejection of a 20 mV, 10 kHz supply tone, worst of five trimmed mismatch draws | at least 60 dB | 78.0 dB (slow, draw 5) | 78.0 to 96.5 dB over the 15 draws; worst draw 81.6, 78.0 and 83.6 dB at tt, slow and fast | met |
| Input noise density at 50 kHz, estimated from .noise of the unchopped amplifier | at most 40 nV/rtHz | 27.8 nV/rtHz (slow) | 27.1 to 27.8 nV/rtHz | met |
| Settling error 8 us after a chopper edge, phase step of at least 100 mV | at most 0.8 mV | 0.047 mV (slow) | 0.00002 to 0.047 mV | met on the schematic; the extracted core is not built |
| Supply current at typical | at most 450 uA | 297 uA (tt) | | met |
| Offset drift, 0 C to 70 C (stretch), 10 samples | -0.3 to 0.3 uV/C | -0.009 uV/C (tt, sample 1) | -0.009 to 0.006 uV/C | met |
| Least Vds - Vdsat of the pair and tail | at least 0 mV | 176 mV (slow) | | met |
| Trim span at code -127 and +127 | at most -6 mV, at least 6 mV | -7.16 mV, 7.16 mV (tt) | | met |
| Settled output for a 5 mV bridge after power-up | 472 to 529.7 mV | 492.6 mV (fast) | 492.6 to 498.5 mV (496.1 mV at tt) | met |
| Phase margin, differential loop | at least 45 deg | 85.6 deg (fast) | 85.6 to 87.1 deg | met |
| Phase margin, common-mode loop | at least 45 deg | 64.7 deg (slow) | 64.7 to 68.0 deg | met |
| Bias settling after power-up, ramp and zero-current start | at most 50 us | 8.7 us (slow) | 0.33 to 8.7 us | met |
| Bias reference current | at least 1 uA | 3.64 uA (slow) | 3.64 to 7.09 uA | met |
| Model against transistors | at most 2% | | | open: the model is not built |
| Output common mode against vcm, bridge at 0.55 and 0.65 V (project row output_cm), 10 samples at each corner | at most 50 mV | 12.5 mV (slow, sample 6) | 1.8 to 12.5 mV | met |
| DNL at the major carries and the sign change (project rows dac_dnl_max and dac_dnl_min), 10 samples at tt | -0.9 to 0.4 LSB | -0.178 LSB (sample 1), 0.148 LSB (sample 8) | -0.178 to 0.148 LSB | met |
| Phase step of the settling stimulus (project row settling_step) | at least 100 mV | 133.7 mV (fast) | 133.7 to 141.2 mV | met |
| Trimmed phase step at slow and fast (project row trim_step_extremes), 10 samples | at most 100 mV | 31.5 mV (fast, sample 5) | 0.21 to 31.5 mV | met |
| Least Vds - Vdsat of the core's pair and tail, signoff/noaci_core.toml (core_headroom) | at least 0 mV | 176 mV (slow) | | met on the schematic; open until the core is drawn |

The verdict of both runs was SIGNOFF OPEN: in signoff/noaci.toml the model row, and in signoff/noaci_core.toml the core_headroom row, which waits for the core's layout, are on the list in signoff/pending. The planted fault, which swaps the output chopper's phases, failed the gain row as it must. The stability bench also gave differential crossovers of 210, 151 and 287 kHz and common-mode crossovers of 1.42, 1.09 and 1.81 MHz at tt, slow and fast, with the CMFB error amplifier's pole at 24.3, 21.4 and 27.5 MHz. The trim bench prints each sample's output common-mode error beside its offset; the largest was 13.9 mV (slow, sample 6). That run took 49.6 minutes of wall time and 318 CPU minutes on 8 cores, one ngspice thread a run. doc/crossings.rst gives the block benches at the crossings of the ranges, which CI does not run.

## 3. Use

Two commands do all set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make demo` | simulates the amplifier at the typical corner with a 5 mV bridge and prints the settled output |
| `make check` | runs the unit tests, then `signoff run` on every configuration in signoff/ |
| `make cells` | types out the regular cells noaci_fb and noaci_trimdac from cells/typeout.py |
| `make crossings` | runs the block benches once at the crossings of the specification's ranges (sweeps/crossings.toml), outside CI; doc/crossings.rst holds the figures |
| `make pending` | prints the open items |

The project needs these tools, which the `chip` machine provides:

- `signoff`, the sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list in signoff/pending.
- ngspice 45 with the OSDI models of the kit.
- The IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk).
- Python 3.11 with numpy and pytest, which `make` installs from PyPI where they are missing.

## 4. Contents

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; noaci_core, noaci_ota and noaci_amp are the parents |
| benches/ | plain ngspice decks, one a figure, around benches/fixture.spice |
| noaci/ | the production trim procedure and the command benches trim, drift and psrr |
| signoff/ | the sign-off configurations of the amplifier (noaci.toml) and of the core alone (noaci_core.toml), the locked limits and the list of open items |
| sweeps/ | corners outside sign-off: the crossings of the specification's ranges |
| tests/ | unit tests, test cases and the planted faults |
| doc/ | the design review and the design notes |

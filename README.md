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

The figures below come from one `signoff run signoff/noaci.toml`, the sign-off step of `make check` in CI, on the cells as committed here. Every cell was simulated from its schematic with estimated wire loads, because no layout exists yet, so no figure comes from an extracted layout and none from the model. Rows with samples ran a fixed-seed mismatch run. The worst figure and the corner or sample where it occurred are given first, then the range over all runs.

| Row | Limit | Worst (where) | Range | Status |
|---|---|---|---|---|
| Gain from the bridge's open-circuit voltage | 39.5 to 40.5 dB | 39.81 dB (fast) | 39.81 to 39.98 dB | met |
| Residual input offset after trim, 10 samples | -40 to 40 uV | 10.0 uV (fast, sample 9) | -3.6 to 10.0 uV | met on the schematic; the extracted core is not built |
| Output step between phases after trim, 10 samples | at most 8 mV | 5.74 mV (tt, sample 2) | 0.27 to 5.74 mV | met |
| Rejection of a 20 mV, 10 kHz supply tone | at least 60 dB | 121.2 dB (fast) | 121.2 to 127.4 dB | met |
| The same on trimmed mismatch samples (project row psrr_trimmed), 5 samples | at least 60 dB | 82.2 dB (fast, sample 5) | 82.2 to 111.5 dB | met |
| Input noise density at 50 kHz, estimated from .noise of the unchopped amplifier | at most 40 nV/rtHz | 31.5 nV/rtHz (slow) | 30.5 to 31.5 nV/rtHz | met |
| Settling error 8 us after a chopper edge | at most 0.8 mV | 0.0041 mV (slow) | 0.0003 to 0.0041 mV | met on the schematic; the extracted core is not built |
| Supply current at typical | at most 450 uA | 295 uA (tt) | | met |
| Offset drift, 0 C to 70 C (stretch), 10 samples | -0.3 to 0.3 uV/C | 0.033 uV/C (tt, sample 9) | -0.011 to 0.033 uV/C | met |
| Least Vds - Vdsat of the pair and tail | at least 0 mV | 176 mV (slow) | | met |
| Trim span at code -127 and +127 | at most -6 mV, at least 6 mV | -7.03 mV, 7.03 mV (tt) | | met |
| Settled output for a 5 mV bridge after power-up | 472 to 529.7 mV | 489.2 mV (fast) | 489.2 to 499.1 mV (496.6 mV at tt) | met |
| Phase margin, differential loop | at least 45 deg | 87.8 deg (fast) | 87.8 to 88.3 deg | met |
| Phase margin, common-mode loop | at least 45 deg | 75.7 deg (tt) | 75.7 to 77.3 deg | met |
| Bias settling after power-up, ramp and zero-current start | at most 50 us | 8.7 us (slow) | 0.33 to 8.7 us | met |
| Bias reference current | at least 1 uA | 3.64 uA (slow) | 3.64 to 7.09 uA | met |
| Model against transistors | at most 2% | | | open: the model is not built |

The verdict of that run was SIGNOFF OPEN, with the model row on the list in signoff/pending. The planted fault, which swaps the output chopper's phases, failed the gain row as it must. The stability bench also gave a differential crossover of 140 kHz and a common-mode crossover of 0.92 MHz at tt, with the CMFB error amplifier's pole at 51 MHz.

## 3. Use

Two commands do all set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make demo` | simulates the amplifier at the typical corner with a 5 mV bridge and prints the settled output |
| `make check` | runs the unit tests, then `signoff run` on every configuration in signoff/ |
| `make cells` | types out the regular cells noaci_fb and noaci_trimdac from cells/typeout.py |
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
| noaci/ | the production trim procedure and the command benches trim, drift and psrr_trim |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| tests/ | unit tests, test cases and the planted faults |
| doc/ | the design review and the design notes |

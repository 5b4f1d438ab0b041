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

RESULTS_TABLE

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
| cells/ | one SPICE subcircuit a block; noaci_core and noaci_amp are the parents |
| benches/ | plain ngspice decks, one a figure, around benches/fixture.spice |
| noaci/ | the production trim procedure and the command benches trim, drift and psrr_trim |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| tests/ | unit tests, test cases and the planted faults |
| doc/ | the design review and the design notes |

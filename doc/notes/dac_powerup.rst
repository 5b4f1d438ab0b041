Trim current after power-up
===========================

Observation
-----------
A trimmed part did not reach its trimmed phase step within 100 us of power-up. Mismatch sample 1 at tt, trimmed to code 25, gave a phase step of 0.34 mV at 90 and 100 us after a 10 us supply ramp from 0 V, against 5.61 mV when the same deck started from its operating point, which is what the trim bench reads (datasheet phase-step deck, benches/plot_phase.sp through sweeps/datasheet.toml, extracted core, run outside CI).

The wake-up bench (benches/wakeup.sp with noaci_bench/wakeup_post.py, row wakeup) then measured it: after the supply ramp, the output at codes +127 and -127, held against a bridge counter-voltage, stayed within half an LSB of its operating-point value only 126.1 us (tt), 126.8 us (slow) and 128.2 us (fast) after the start of the ramp, against the row's 100 us. These are `signoff sim signoff/noaci.toml wakeup --corner C` runs on the extracted core of the DAC with 4 reference units, one corner each.

Cause
-----
The gate line vdac holds the gates of all the DAC's sinks, 131 units of 50 um^2, some tens of picofarads (an estimate from the gate area). A scratch run of the DAC with the bias cell alone (schematic, tt) showed the kick releasing at 5 to 8 us with vdac 75 to 88 mV short of its final 254.5 mV, because the kick's sense device compares vdac with a threshold and not with its final value. The 0.12 uA reference then charged the rest through 4 diode units with a time constant of 22 us, read from the tail (24% short at 40 us, 9.6% at 60 us). Half an LSB at code 127 is 0.39% of the current, about 0.13 mV of vdac in weak inversion, which took some 120 us.

Fix
---
The reference has 16 diode units at four times the current (xptat 2u/4.5u in place of 1u/9.5u, the same gate area, and one share unit in place of four in series), so each unit still carries 31 nA and the LSB stays where it was (4.1806 against 4.1822 uA at code 127 at tt in the scratch run, within 1% at slow and fast). Four times the gm on the same line settles it four times faster. The sinks keep their 50 um^2. The unit array grows from 3 by 45 to 3 by 49 positions, 16 reference units and 4 spares among the bits, and the core from 200.66 to 210.66 um wide. drc, lvs and the kit's antenna deck pass on the new core. The first drawing of the new reference row failed drc once (M1.b, Metal1 space): xptat's drain, which rises over the device to the vdac riser, ran closer than the rule's 0.18 um to the top of its source strip; the drain line moved up by 0.08 um, into the gap between the device and the kick PMOS above, and drc passed.

The mended DAC gave 38.5 us at tt in the same bench (run wakeup_after_tt, extracted core). The figures at slow and fast come from the CI run and are in the README's results table.

The kick
--------
The bench was run once on each DAC with the kick device xkick removed from the layout script and the typed-out netlist (a working copy, not a planted fault). The DAC with 4 reference units gave 148.7 us at tt, and failed the row. The mended DAC gave 44.5 us at tt against 38.5 us with its kick, so it meets the row without the kick; the kick now saves 6 us and is kept.

Trim weight over the bridge's common-mode range
===============================================

Failure
-------
The tester trims once, with the inputs shorted at a bridge common mode of 0.55 V, and the one code must serve a bridge anywhere from 0.55 to 0.65 V. The trim bench read the step only at the trim's own common mode at tt. Read at both ends (project row ripple_cm_range, `signoff sim signoff/noaci.toml trim --corner tt`, extracted core, ten samples), the code found at 0.55 V left 4.07 mV at 0.55 V and 8.71 mV at 0.65 V on sample 8, and two of the ten samples exceeded 8 mV at 0.65 V.

Cause
-----
The trim DAC sinks a fixed current at the pair's drains, so its input-referred weight is that current over the pair's gm. The tail, eight 4u/1u units without a cascode, sits at the bridge common mode less the pair's Vgs, and its output conductance let its current follow the bridge. On the nominal schematic at tt the tail carried 41.70, 42.86 and 44.00 uA and each pair device had a gm of 0.610, 0.625 and 0.639 mS at 0.55, 0.60 and 0.65 V (operating points with phase 1 held, code 0). The part's own offset follows gm only in the share that comes from the loads' current mismatch, not in the pair's threshold mismatch, so the trim nulled the two at 0.55 V only. A longer tail was not enough: at the same W/L, a 16u/4u device's current rose 2.6% from 0.344 to 0.43 V across it against 5.5% for 4u/1u.

How much of the core's own movement remains with gm held was measured first. The tail's sinks were held at a fixed drain voltage and their current copied into the tail node by a current-controlled source, in a scratch copy of the schematic (trim bench at tt, `--schematic`, ten samples, outside CI). The step then moved by at most 1.29 mV between the ends of the range, against at most 9.7 mV on the same schematic samples with the plain tail.

Fix
---
The tail is now a cascode of twelve 4u/1u units over nine bias units (cells/noaci_pair.spice). The cascode's gate is vcn, the bias of the fold cascodes in noaci_load1, which the core takes as a new port. At 0.17 V across them the sinks carry what eight units did at 0.34 V, so the ninth unit keeps the pair's current. On the nominal schematic at tt the tail now carries 41.02, 41.08 and 41.14 uA and gm moves from 0.601 to 0.602 mS over the range.

The cascode takes headroom from the sinks. At slow, 1.14 V, 0 C and 0.55 V the tail node is at 0.29 V; ten cascode units left the sinks 15 mV over Vdsat and sixteen would not fit beside the pair's dummies, so twelve leave 39 mV to the cascode and 22 mV to the sinks (core_headroom, extracted core, against 174.6 mV before the cascode). layout/noaci_core.py draws the cascode row with a dummy at each end between the tail row and the pair, lifts the pair and the chopper by 5.5 um and brings vcn up on two mirrored Metal3 risers. drc, lvs (476 devices, 22 ports) and pex pass and `make antenna` reports the core clean.

On the extracted core the trim bench at tt read ripple_cm_range at most 5.62 mV (sample 8 at 0.55 V), with each sample's step moving by at most 1.53 mV between the two ends of the range. The mismatch samples are other parts than before, because the core gained devices and ngspice draws the mismatch in netlist order.

Trim current after power-up
===========================

Observation
-----------
A trimmed part does not reach its trimmed phase step within 100 us of power-up. Mismatch sample 1 at tt, trimmed to code 25, gave a phase step of 0.34 mV at 90 and 100 us after a 10 us supply ramp from 0 V, against 5.61 mV when the same deck starts from its operating point, which is what the trim bench reads. At code 0 both starts gave 277.8 mV. These figures come from the datasheet's phase-step deck (benches/plot_phase.sp through sweeps/datasheet.toml, extracted core, run outside CI). No row of the specification holds the trimmed output after power-up, since the function bench runs at code 0 and the trim bench starts from the operating point.

Cause
-----
The cause is not confirmed by a run. An estimate from the schematic points at the DAC's gate line vdac, which holds the gates of 131 sinks of 50 um^2 each, some tens of picofarads, fed by a reference of about 0.12 uA through diode units of a few microsiemens. Its time constant is some 20 us, and the power-up kick only charges the line most of the way, so the last percent of the trim current takes longer than the 100 us of the deck.

Next step
---------
The step after power-up was smaller than the trimmed one, so no row failed, but the trim current's settling time is not known. It stands as the item dac_powerup in signoff/pending, to be measured by a bench that powers up a trimmed part and to be settled, for example by a longer kick or a stronger reference.

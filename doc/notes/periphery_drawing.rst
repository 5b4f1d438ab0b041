First drawing of the trim DAC periphery
=======================================

Failure
-------
The first drawing of the DAC periphery failed drc in seven places and lvs on vdac. drc reported M2.c1, Metal2 ending 0.035 um past a Via1 where 0.05 um is needed. lvs found vdac open at xptat. Both come from signoff's drc and lvs of the periphery drawn alone, in a configuration of that block kept outside the project.

Cause
-----
The Metal2 risers were cut at the via's edge plus the minimum enclosure on the sides, which is less than the end enclosure. The drain contact of xptat was placed for a gate of 10 um, but the device has l = 9.5 um, so the Metal2 drop landed beside its drain.

Fix
---
Every Metal2 line ends at least 0.15 um past the centre of its last via. The drain contact and its Metal2 drop sit at the real drain, 37.03 um from the periphery's left edge. The periphery then passed drc, lvs and pex, and so does the committed core (`signoff run signoff/noaci_core.toml`).

Folded Vgs resistor of the trim DAC
===================================

Failure
-------
The Vgs resistor of the trim DAC (rppd, 0.5 um wide and 1750 um long, about 0.9 Mohm) was first drawn as the kit's PCell with 34 bends and a stripe length of 1750 um divided by 35. lvs read it as 1778 um long, 1.6% over the schematic and outside the 1% that the comparison allows. The figures come from signoff's lvs of the DAC periphery drawn alone, in a configuration of that block kept outside the project.

Cause
-----
The PCell's l is the length of one stripe, and each bend adds resistance of its own. The kit gives (b + 1) l plus 0.727 um for each bend, and the extractor counts each bend longer than that.

Fix
---
The stripe length is 49.29 um, so that the kit's formula gives 899.28 kohm against 899.35 kohm for the straight 1750 um resistor. The extracted netlist keeps the PCell's l and b, so the simulation sees the resistance of the schematic. lvs reads 1765.3 um, 0.87% over and inside the 1%. A stripe of 48.85 um would read 1749.9 um but make the simulated resistor 0.9% low, so the resistance was kept right instead of the lvs margin.

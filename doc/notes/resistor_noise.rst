Noise of the rppd resistors
===========================

The noise row counts on the kit's rppd model making thermal noise in .noise. One operating point of noaci_fb alone at tt and 27 C was run by hand outside CI, with both inputs and both outputs held at 0.6 V, and the output noise density at sump was read at 50 kHz. It was 12.487 nV/rtHz, equal within 0.01% to sqrt(4kTR) for Rin in parallel with Rf (9.496 kohm and 0.998 Mohm). The resistors are therefore noisy in .noise, and the 30.5 nV/rtHz of the noise bench at tt includes them.

Feedback-ratio mismatch of the rppd network
============================================

1. Network
----------

Each half of noaci_fb is a string of unit rppd segments of one length. Rin uses units 2 um wide, and Rf uses units 0.5 um wide of the same length. The rppd model adds one head resistance to each segment that scales as 1/w, like the body, so equal lengths give both resistors the same share of head resistance. Rf/Rin then follows the sheet resistance and the head temperature coefficient together, and only the fixed width bias of the model (weff = w + 6 nm) remains, which is fixed at design time.

The segments are listed in the following table.

=========  ==========  ======  =======  ===================  =================
Resistor   Units       w (um)  l (um)   Value at tt, 27 C    Body area (um^2)
=========  ==========  ======  =======  ===================  =================
Rin        4 a side    2.0     18.1     9.496 kohm           290 (both halves)
Rf         107 a side  0.5     18.1     0.998 Mohm           1937 (both halves)
=========  ==========  ======  =======  ===================  =================

The drawn bodies take about 2230 um^2 in all, before heads, spacing and the interleaving of the two halves. Drawing Rf 2 um wide as well would take about 31000 um^2.

2. Ratio over process and temperature
-------------------------------------

The ratio k = Rf / (Rin + 500 ohm) was read from an operating point of benches/fbmatch.sp with the kit's res_typ, res_bcs and res_wcs sections (no mismatch) at 0, 27 and 70 C. The results are given in the following table.

==========  ==========  ==========  ==========
Section     0 C         27 C        70 C
==========  ==========  ==========  ==========
res_typ     99.869      99.887      99.922
res_bcs     99.327      99.347      99.385
res_wcs     100.318     100.335     100.368
==========  ==========  ==========  ==========

At 27 C, Rf/Rin is 105.147 (typical), 105.150 (bcs) and 105.144 (wcs). The spread of k over the sections comes from the fixed 500 ohm bridge leg against a Rin that moves with the sheet resistance, and stays within 0.7% of 100.

3. Mismatch run
---------------

benches/fbmatch.sp loads the kit's res_typ_mismatch section at 27 C. The mismatch library draws each segment's sheet resistance, width and length with gauss() when the netlist is read, so each seed is a separate ngspice run. The deck was copied once for each seed with `.option seed=N` set to N = 1 to 30 and its include of cells/noaci_fb.spice made absolute, and each copy was run with `ngspice -b` in a run folder outside the repository, with a .spiceinit holding `set num_threads=1`, `set ngbehavior=hsa` and the kit's psp103 and r3_cmc OSDI files. Seed 1 was run twice and gave the same values, and seeds 1 and 2 differ, which confirms that the draw follows the seed.

Each run reads Rin and Rf of both halves at their working point (sump and sumn at 0.6 V, 10 mV across Rin, 100 mV across Rf) and prints k for each half, dk/k between the halves, and the offset term (dk/k) x 80 mV / 101. The 30 samples gave the following figures.

==========================================  ==========
Figure                                      Value
==========================================  ==========
sigma of dk/k between halves                0.201%
mean of dk/k                                -0.020%
sigma of Rin of one half                    0.143%
sigma of the offset term                    1.59 uV
largest offset term of the 30 samples       3.43 uV
==========================================  ==========

The offset term stays under the 5 uV sigma of the offset budget with Rin 2 um wide. Note that the kit's mismatch draws have a mean of one standard deviation, not zero, so every segment is shifted by the same amount and k reads 99.83 on average in this run against 99.887 without the mismatch section. That shift is common to both halves and does not enter dk/k.

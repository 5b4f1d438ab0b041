* ============================================================================
* model_fb_range.spice    Split feedback network with a range switch, test double
* ============================================================================

* Test double only. Rf2 of 900 kohm sits at the summing node and Rf1 at the
* output end, as in noaci_fb, and each switch is 1 kohm while range and en are
* both high, else 1 Tohm. The two Rf1 differ by 1 kohm.

.subckt noaci_fb inp inn sump sumn outp outn range en vdd vss
rinp  inp  sump 9.5k
rinn  inn  sumn 9.5k
rf2p  sump fp   900k
rf1p  fp   outn 100k
rf2n  sumn fn   900k
rf1n  fn   outp 99k
bswp  sump fp   i = v(sump, fp) * ((v(range) > 0.6 && v(en) > 0.6) ? 1m : 1p)
bswn  sumn fn   i = v(sumn, fn) * ((v(range) > 0.6 && v(en) > 0.6) ? 1m : 1p)
.ends noaci_fb

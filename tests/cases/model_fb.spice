* ============================================================================
* model_fb.spice    Plain-resistor feedback network for model bench tests
* ============================================================================

* Test double only. The p half's Rf runs from sump to outn, as in noaci_fb,
* and the two Rf differ by 1%.

.subckt noaci_fb inp inn sump sumn outp outn range en vdd vss
rinp inp  sump 9.5k
rinn inn  sumn 9.5k
rfp  sump outn 1meg
rfn  sumn outp 990k
.ends noaci_fb

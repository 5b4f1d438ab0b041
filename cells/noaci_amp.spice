* ============================================================================
* noaci_amp.spice    NOACI chopper-stabilized instrumentation amplifier
* ============================================================================

.subckt noaci_amp vdd vss inp inn outp outn vcm ph1 ph2 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 range en

xota sump sumn outp outn vcmfb vbn ph1 ph2 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 en vdd vss noaci_ota
xcmfb outp outn vcm vcmfb vbn en vdd vss noaci_cmfb
xfb inp inn sump sumn outp outn range en vdd vss noaci_fb

.ends noaci_amp

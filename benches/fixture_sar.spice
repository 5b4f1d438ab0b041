* ============================================================================
* fixture_sar.spice    NOACI driving the SAR's switched sampling capacitor
* ============================================================================

.include fixture_common.spice
.include sar_sampler.spice

xsar outp outn resetp resetn track reset vdd 0 sar_sampler

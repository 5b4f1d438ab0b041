NOACI drawn core, pair and tail saturation margin in the amplifier
* ============================================================================
* core_headroom.sp    Pair and tail saturation margin of the core
* ============================================================================

* Only the core is listed in its configuration, so the rest of the amplifier
* comes from its own cell files here.
.include ../cells/noaci_bias.spice
.include ../cells/noaci_clkdrv.spice
.include ../cells/noaci_load1.spice
.include ../cells/noaci_outchop.spice
.include ../cells/noaci_stage2.spice
.include ../cells/noaci_cmfb.spice
.include ../cells/noaci_fb.spice
.include fixture.spice
.include pair_margin.spice
.end

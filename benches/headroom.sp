NOACI input pair and tail saturation margin
* ============================================================================
* headroom.sp    Input pair and tail saturation margin
* ============================================================================

.include fixture.spice
.include pair_margin.spice
.end

* ============================================================================
* fixture.spice    NOACI with the SAR's sampling capacitor held across it
* ============================================================================

.include fixture_common.spice

xcsar outp outn cap_cmim w=36.5u l=36.5u

* ============================================================================
* behavioural_amp.spice    Chopped amplifier stand-in for bench tests
* ============================================================================

* Test double only. The part is set by .param lines in the header:
* part_offset (V, chopped), part_lsb (V per code at a bridge common mode of
* 0.55 V), part_lsb_cm (its relative change per volt of bridge common mode above
* 0.55 V), part_residual (V at the
* output, not chopped), part_residual2 (the same in range 2), part_drift
* (V per C at the output), part_supply_in (V per V of supply change, chopped,
* at the input), part_supply_out (V per V of supply change at the output, not
* chopped) and part_load. The range pin sets gain 100 (noise gain 101) when
* low and gain 10 (noise gain 11) when high.

.subckt noaci_amp vdd vss inp inn outp outn vcm ph1 ph2 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 range en

* trim code from the pins
bcode code vss v = (v(trim7) > 0.6 ? -1 : 1) * ((v(trim6) > 0.6) * 64 + (v(trim5) > 0.6) * 32
+ + (v(trim4) > 0.6) * 16 + (v(trim3) > 0.6) * 8 + (v(trim2) > 0.6) * 4 + (v(trim1) > 0.6) * 2
+ + (v(trim0) > 0.6))

* chopper sign, phase 1 positive, zero while both clocks are low
* The sign ramps across each clock edge, because a step in it stops long
* transients with 'timestep too small'.
bsign sign vss v = max(-1, min(1, v(ph1, ph2) / 0.6))

* supply change from its nominal value
bripple ripple vss v = v(vdd, vss) - {vdd}

* input common mode above 0.55 V
bcommon common vss v = (v(inp) + v(inn)) / 2 - 0.55

* range 2 while the range pin is high
brange high vss v = v(range, vss) > 0.6 ? 1 : 0

* differential output
bout diff vss v = (101 - 90 * v(high)) * (part_offset + part_lsb * (1 + part_lsb_cm * v(common)) * v(code) + part_supply_in * v(ripple)) * v(sign)
+ + (100 - 90 * v(high)) * v(inp, inn) + (v(high) > 0.5 ? part_residual2 : part_residual)
+ + part_drift * (temper - 27) + part_supply_out * v(ripple)
eoutp outp vcm diff vss 0.5
eoutn outn vcm diff vss -0.5

* supply load
rload vdd vss {part_load}
rinp inp vss 1g
rinn inn vss 1g

.ends noaci_amp

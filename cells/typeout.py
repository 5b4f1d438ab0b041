# ============================================================================
# typeout.py    Types out the regular cells noaci_fb and noaci_trimdac
# ============================================================================

from pathlib import Path

HERE = Path(__file__).resolve().parent

RULE = "* " + "=" * 76


def banner(name, text):
    return f"{RULE}\n* {name}    {text}\n{RULE}\n"


# ----------------------------------------------------------------------------
# Feedback network
# ----------------------------------------------------------------------------

RIN_UNITS = 4
RF_UNITS  = 107
RF1_UNITS = 11   # output end; 102.6 kohm over the 10 kohm of Rs and Rin gives gain 10.3 (20.2 dB) in range 2
RF2_UNITS = RF_UNITS - RF1_UNITS  # summing-node end, shorted by the range switch in range 2
UNIT_L    = "18.1u"


def chain(prefix, node, first, last, count, width, first_note, same_note, unit_note, notes=None):
    lines = []
    for k in range(1, count + 1):
        left = first if k == 1 else f"{node}{k - 1}"
        right = last if k == count else f"{node}{k}"
        note = (first_note if same_note is None else same_note) if k == 1 else (notes or {}).get(k, unit_note)
        name = f"{prefix}{k}"
        lines.append(f"{name:<7} {left:<6} {right:<6} vss rppd w={width:<4} l={UNIT_L} $ {note}")
    return lines


def gate(name, nodes, model, size, note):
    columns = "".join(f"{node:<7}" for node in nodes)
    return f"{name:<7} {columns:<28}{model + ' ' + size:<44}$ {note}"


def feedback():
    rin_first = "2.374 kohm unit; 2 um wide for matching, 9.50 kohm in all"
    rf_first = "9.33 kohm unit; same l as Rin so the head share and ratio track, 0.998 Mohm in all"
    split = {RF2_UNITS + 1: f"first Rf1 unit; Rf1 is {RF1_UNITS} units, 102.6 kohm, gain 10.3 in range 2"}
    body = [banner("noaci_fb.spice", "Input and feedback rppd with the range switch, typed out by typeout.py").rstrip("\n"), "",
            ".subckt noaci_fb inp inn sump sumn outp outn range en vdd vss", "",
            f"* input resistors, {RIN_UNITS} units a side"]
    body += chain("xrinp", "ip", "inp", "sump", RIN_UNITS, "2u", rin_first, None, "Rin unit") + [""]
    body += chain("xrinn", "in", "inn", "sumn", RIN_UNITS, "2u", rin_first, "same unit as xrinp1", "Rin unit") + [""]
    body += [f"* feedback resistors, {RF_UNITS} units a side: Rf2 is units 1 to {RF2_UNITS} from the summing node,",
             f"* Rf1 units {RF2_UNITS + 1} to {RF_UNITS} at the output end"]
    body += chain("xrfp", "fp", "sump", "outn", RF_UNITS, "0.5u", rf_first, None, "Rf unit", split) + [""]
    body += chain("xrfn", "fn", "sumn", "outp", RF_UNITS, "0.5u", rf_first, "same unit as xrfp1", "Rf unit", split) + [""]
    jp, jn = f"fp{RF2_UNITS}", f"fn{RF2_UNITS}"
    body += ["* range switches across Rf2, both ends near the bridge common mode, so Ron",
             "* does not move with the output swing; Ron adds to Rf1",
             gate("xswpn", [jp, "rsw", "sump", "vss"], "sg13_lv_nmos", "w=12u l=0.13u ng=2",
                  "Ron with the PMOS 0.31 to 0.52 kohm at tt, 1.25 to 1.73 at slow, 0.15 to 0.20 at fast, bridge at 0.55 to 0.65 V; small to keep sump's capacitance low"),
             gate("xswpp", [jp, "rswb", "sump", "vdd"], "sg13_lv_pmos", "w=12u l=0.13u ng=2",
                  "equal to the NMOS; both see about 0.6 V of gate drive at the bridge common mode"),
             gate("xswnn", [jn, "rsw", "sumn", "vss"], "sg13_lv_nmos", "w=12u l=0.13u ng=2", "same as xswpn"),
             gate("xswnp", [jn, "rswb", "sumn", "vdd"], "sg13_lv_pmos", "w=12u l=0.13u ng=2", "same as xswpp"),
             "",
             "* range 2 only while en is high, so power-down opens the switch",
             gate("xnap1", ["rswb", "range", "vdd", "vdd"], "sg13_lv_pmos", "w=1u l=0.13u ng=1", "static NAND of range and en"),
             gate("xnap2", ["rswb", "en", "vdd", "vdd"], "sg13_lv_pmos", "w=1u l=0.13u ng=1", "same as xnap1"),
             gate("xnan1", ["rswb", "range", "nand", "vss"], "sg13_lv_nmos", "w=1u l=0.13u ng=1", "series pair, twice the inverter's NMOS"),
             gate("xnan2", ["nand", "en", "vss", "vss"], "sg13_lv_nmos", "w=1u l=0.13u ng=1", "same as xnan1"),
             gate("xinvp", ["rsw", "rswb", "vdd", "vdd"], "sg13_lv_pmos", "w=1u l=0.13u ng=1", "static"),
             gate("xinvn", ["rsw", "rswb", "vss", "vss"], "sg13_lv_nmos", "w=0.5u l=0.13u ng=1", "static"),
             ""]
    body += [".ends noaci_fb"]
    return "\n".join(body) + "\n"


# ----------------------------------------------------------------------------
# Trim DAC
# ----------------------------------------------------------------------------

BITS        = 7
REF_UNITS   = 16
SHARE_STACK = 1
ANTENNA_BITS = (0, 1, 2)  # the trim lines that carry a dantenna, as layout/noaci_core.py draws them


def device(name, nodes, model, size, note):
    columns = "".join(f"{node:<7}" for node in nodes)
    return f"{name:<9}{columns:<28}{model + ' ' + size:<46}$ {note}"


def unit(name, sum_node, on, off, note=None):
    row = f"{name:<9}{sum_node:<7}{'vdd':<7}{on:<7}{off:<7}{'vdac':<7}{'vss':<5}noaci_dacunit"
    return row if note is None else f"{row:<83}$ {note}"


def trimdac():
    body = [banner("noaci_trimdac.spice", "Sign-magnitude unit-cell trim DAC, typed out by typeout.py").rstrip("\n"), "",
            ".subckt noaci_trimdac fp fn trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vbp enb vdd vss", ""]

    body += [f"* reference, {REF_UNITS} units",
             "* vdac holds the gates of all units, tens of pF. Its time constant after power-up is",
             "* that capacitance over the reference units' gm, so 16 units at 31 nA each settle it",
             "* four times faster than 4 did (22 us at tt, 126 us to half an LSB at full code).",
             device("xptat", ["vdac", "vbp", "vdd", "vdd"], "sg13_lv_pmos", "w=2u l=4.5u ng=1",
                    "0.35 uA off the bias unit, 70% of the reference; 9 um^2 and long l as the 1u/9.5u of 4 units")]
    body += [unit(f"xref{k}", "vdac", "vdd", "vss", "diode unit, the same cell as the bits") for k in range(REF_UNITS)]

    body += ["", "* Vgs share",
             "* The pair's gm per ampere falls as temperature rises, so a reference that only",
             "* follows the bias current gives an LSB 6% low at slow and 11% high at fast.",
             "* A third of the reference is therefore the Vgs of xsense over rppd, which falls",
             "* with temperature and with the fast process.",
             device("xfeed", ["sense", "vbp", "vdd", "vdd"], "sg13_lv_pmos", "w=1u l=2u ng=1",
                    "about 0.4 uA into xsense"),
             device("xsense", ["sense", "vgs", "vss", "vss"], "sg13_lv_nmos", "w=1u l=2u ng=1",
                    "0.27 V at tt, falling 0.43 mV per degree"),
             device("xfollow", ["mirror", "sense", "vgs", "vss"], "sg13_lv_nmos", "w=2u l=1u ng=1",
                    "holds the Vgs of xsense across xvgsres"),
             device("xvgsres", ["vgs", "vss", "vss"], "rppd", "w=0.5u l=1750u",
                    "about 0.9 Mohm, 0.3 uA; rppd like the bias resistor, so both scale alike"),
             device("xcomp", ["sense", "vss"], "cap_cmim", "w=15u l=15u",
                    "0.34 pF, dominant pole of the xsense loop; 10 um left 6% overshoot at fast"),
             device("xmirror", ["mirror", "mirror", "vdd", "vdd"], "sg13_lv_pmos", "w=1u l=2u ng=1 m=2",
                    "two units take the Vgs current")]
    for k in range(1, SHARE_STACK + 1):
        drain = "vdac" if k == SHARE_STACK else f"share{k}"
        source = "vdd" if k == 1 else f"share{k - 1}"
        note = "one unit takes half of the Vgs current, 0.15 uA" if SHARE_STACK == 1 else (
            f"{SHARE_STACK} units in series give 1/{2 * SHARE_STACK} of the Vgs current" if k == 1 else "same as xshare1")
        body.append(device(f"xshare{k}", [drain, "mirror", source, "vdd"], "sg13_lv_pmos", "w=1u l=2u ng=1", note))

    body += ["", "* power-up kick",
             device("xkup", ["kick", "vbp", "vdd", "vdd"], "sg13_lv_pmos", "w=0.3u l=20u ng=1",
                    "a few nA, lifts kick while vdac is low"),
             device("xksense", ["kick", "vdac", "vss", "vss"], "sg13_lv_nmos", "w=1u l=10u ng=1",
                    "outruns xkup once vdac nears its final value, so kick falls"),
             device("xkick", ["vdd", "kick", "vdac", "vss"], "sg13_lv_nmos", "w=1u l=0.5u ng=1",
                    "charges the unit gates at power-up, off once running")]

    body += ["", "* power-down holds",
             "* With en low vbp sits at vdd, and sense and vdac would fall only by subthreshold",
             "* current. vdac at vss turns every unit sink off, so the dump path needs no switch.",
             device("xhsense", ["sense", "enb", "vss", "vss"], "sg13_lv_nmos", "w=0.5u l=0.13u ng=1",
                    "0.2 nA off at fast and 70 C, where l=0.5u leaks about 3 nA"),
             device("xhvdac", ["vdac", "enb", "vss", "vss"], "sg13_lv_nmos", "w=0.5u l=0.13u ng=1",
                    "same as xhsense, vdac below 50 mV within 0.1 us of en falling"),
             device("xhkick", ["kick", "enb", "vss", "vss"], "sg13_lv_nmos", "w=0.5u l=0.13u ng=1",
                    "same as xhsense, holds xkick's gate once xkup and xksense are off")]

    body += ["", "* bit complements"]
    for bit in range(BITS + 1):
        body.append(device(f"xinvp{bit}", [f"trim{bit}b", f"trim{bit}", "vdd", "vdd"], "sg13_lv_pmos",
                           "w=1u l=0.13u ng=1", "static"))
        body.append(device(f"xinvn{bit}", [f"trim{bit}b", f"trim{bit}", "vss", "vss"], "sg13_lv_nmos",
                           "w=0.5u l=0.13u ng=1", "static"))

    body += ["", "* antenna diodes",
             "* trim0 to trim2 reach only gates and run as Metal3 buses through every row of the",
             "* unit array; the kit's cumulative antenna ratio was 532, 346 and 211 against 200.",
             "* A kit dantenna (substrate, then the N+ cathode) on each makes them diode-protected."]
    for bit in ANTENNA_BITS:
        body.append(device(f"xant{bit}", ["vss", f"trim{bit}"], "dantenna", "w=0.78u l=0.78u",
                           "reverse-biased at either code level, under the bit's pad"))

    body += ["", "* sign steering",
             device("xsp", ["fp", "trim7", "sum", "vdd"], "sg13_lv_pmos", "w=2u l=0.5u ng=1",
                    "on at trim7 low, positive code sinks at fp"),
             device("xsn", ["fn", "trim7b", "sum", "vdd"], "sg13_lv_pmos", "w=2u l=0.5u ng=1",
                    "on at trim7 high, negative code sinks at fn")]

    for bit in range(BITS):
        units = 2 ** bit
        body += ["", f"* bit {bit}, {units} unit{'s' if units > 1 else ''}"]
        body += [unit(f"xb{bit}u{k}", "sum", f"trim{bit}", f"trim{bit}b") for k in range(units)]

    body += ["", ".ends noaci_trimdac"]
    return "\n".join(body) + "\n"


if __name__ == "__main__":
    (HERE / "noaci_fb.spice").write_text(feedback())
    (HERE / "noaci_trimdac.spice").write_text(trimdac())

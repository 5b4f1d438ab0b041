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
UNIT_L    = "18.1u"


def chain(prefix, node, first, last, count, width, first_note, same_note, unit_note):
    lines = []
    for k in range(1, count + 1):
        left = first if k == 1 else f"{node}{k - 1}"
        right = last if k == count else f"{node}{k}"
        note = (first_note if same_note is None else same_note) if k == 1 else unit_note
        name = f"{prefix}{k}"
        lines.append(f"{name:<7} {left:<6} {right:<6} vss rppd w={width:<4} l={UNIT_L} $ {note}")
    return lines


def feedback():
    rin_first = "2.374 kohm unit; 2 um wide for matching, 9.50 kohm in all"
    rf_first = "9.33 kohm unit; same l as Rin so the head share and ratio track, 0.998 Mohm in all"
    body = [banner("noaci_fb.spice", "Input and feedback rppd, typed out by typeout.py").rstrip("\n"), "",
            ".subckt noaci_fb inp inn sump sumn outp outn vss", "",
            f"* input resistors, {RIN_UNITS} units a side"]
    body += chain("xrinp", "ip", "inp", "sump", RIN_UNITS, "2u", rin_first, None, "Rin unit") + [""]
    body += chain("xrinn", "in", "inn", "sumn", RIN_UNITS, "2u", rin_first, "same unit as xrinp1", "Rin unit") + [""]
    body += [f"* feedback resistors, {RF_UNITS} units a side"]
    body += chain("xrfp", "fp", "sump", "outn", RF_UNITS, "0.5u", rf_first, None, "Rf unit") + [""]
    body += chain("xrfn", "fn", "sumn", "outp", RF_UNITS, "0.5u", rf_first, "same unit as xrfp1", "Rf unit") + [""]
    body += [".ends noaci_fb"]
    return "\n".join(body) + "\n"


# ----------------------------------------------------------------------------
# Trim DAC
# ----------------------------------------------------------------------------

UNIT_NA = 28


def trimdac():
    rows = []
    for bit in range(7):
        units = 2 ** bit
        plural = "s" if units > 1 else ""
        rows.append(f"xsink{bit} b{bit} vdac vss vss sg13_lv_nmos w=0.5u l=20u ng=1 m={units}    $ {units} unit{plural}, {units * UNIT_NA} nA")
        rows.append(f"xsw{bit} sum trim{bit} b{bit} vss sg13_lv_nmos w=0.5u l=0.5u ng=1    $ bit switch, also cascodes the sink")
    text = banner("noaci_trimdac.spice", "Sign-magnitude trim DAC, typed out by typeout.py")
    text += f"""
.subckt noaci_trimdac fp fn trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vbp vdd vss

* reference, 32 units at 0.9 uA
xref vdac vbp vdd vdd sg13_lv_pmos w=1.35u l=1u ng=1    $ a sixth of a bias unit, 0.9 uA into 32 units
xdiode vdac vdac vss vss sg13_lv_nmos w=0.5u l=20u ng=1 m=32    $ 32 units, so one unit mirrors {UNIT_NA} nA, 55 uV at the input

* binary-weighted sinks, trim6 to trim0
""" + "\n".join(rows) + """

* sign steering
xsp fp trim7 sum vdd sg13_lv_pmos w=2u l=0.5u ng=1    $ on at trim7 low, positive code sinks at fp
xsn fn trim7b sum vdd sg13_lv_pmos w=2u l=0.5u ng=1    $ on at trim7 high, negative code sinks at fn
xinvp trim7b trim7 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    $ sign inverter, static
xinvn trim7b trim7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    $ sign inverter, static

.ends noaci_trimdac
"""
    return text


if __name__ == "__main__":
    (HERE / "noaci_fb.spice").write_text(feedback())
    (HERE / "noaci_trimdac.spice").write_text(trimdac())

# ============================================================================
# test_typeout.py    Typed-out cells match their generator
# ============================================================================

import importlib.util
from pathlib import Path

CELLS = Path(__file__).resolve().parents[1] / "cells"


def load_generator():
    spec = importlib.util.spec_from_file_location("typeout", CELLS / "typeout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_feedback_cell_is_current():
    assert (CELLS / "noaci_fb.spice").read_text() == load_generator().feedback()


def test_trimdac_cell_is_current():
    assert (CELLS / "noaci_trimdac.spice").read_text() == load_generator().trimdac()


def test_feedback_ratio_counts():
    text = load_generator().feedback()
    assert text.count("rppd w=2u   l=18.1u") == 8
    assert text.count("rppd w=0.5u l=18.1u") == 214


def test_trimdac_bits_are_binary_units():
    rows = load_generator().trimdac().splitlines()
    for bit in range(7):
        units = [row.split() for row in rows if row.startswith(f"xb{bit}u")]
        assert len(units) == 2 ** bit
        assert all(unit[3:5] == [f"trim{bit}", f"trim{bit}b"] for unit in units)


def test_trimdac_units_are_repeated_not_multiplied():
    units = [row for row in load_generator().trimdac().splitlines() if "noaci_dacunit" in row]
    assert len(units) == 127 + 16
    assert not any(" m=" in row for row in units)
    # the reference units are diodes on vdac, always on
    references = [row.split() for row in units if row.startswith("xref")]
    assert len(references) == 16
    assert all(row[1:7] == ["vdac", "vdd", "vdd", "vss", "vdac", "vss"] for row in references)


def test_trimdac_antenna_diodes():
    # one kit dantenna (substrate first, then the N+ cathode) on each trim line that the layout guards
    generator = load_generator()
    rows = [row.split() for row in generator.trimdac().splitlines() if row.startswith("xant")]
    assert [row[:4] for row in rows] == [[f"xant{bit}", "vss", f"trim{bit}", "dantenna"] for bit in (0, 1, 2)]
    assert all(row[4:6] == ["w=0.78u", "l=0.78u"] and row[6] == "$" for row in rows)
    drawn = (CELLS.parent / "layout" / "noaci_core.py").read_text()
    assert f"ANTENNA_BITS = {generator.ANTENNA_BITS}" in drawn


def test_trimdac_powerdown_holds():
    rows = load_generator().trimdac().splitlines()
    header = next(row.split() for row in rows if row.startswith(".subckt"))
    assert header[-4:] == ["vbp", "enb", "vdd", "vss"]
    holds = {row.split()[1]: row.split() for row in rows if row.startswith("xh")}
    assert sorted(holds) == ["kick", "sense", "vdac"]
    assert all(row[2:6] == ["enb", "vss", "vss", "sg13_lv_nmos"] for row in holds.values())


def test_core_passes_enb_to_the_trimdac():
    core = (CELLS / "noaci_core.spice").read_text().splitlines()
    ports = next(row.split() for row in core if row.startswith(".subckt"))[2:]
    assert ports[-6:] == ["vbn", "vcn", "vbp", "enb", "vdd", "vss"]
    dac = next(row.split() for row in core if row.startswith("xtrimdac"))
    assert dac[-5:] == ["vbp", "enb", "vdd", "vss", "noaci_trimdac"]
    ota = (CELLS / "noaci_ota.spice").read_text().splitlines()
    bias = next(row.split() for row in ota if row.startswith("xbias"))
    instance = next(row.split() for row in ota if row.startswith("xcore"))
    assert instance[-4] == bias[-2] == "enb"
    # the tail cascode's gate comes from the fold cascodes' bias in load1
    load1 = next(row.split() for row in ota if row.startswith("xload1"))
    assert instance[-6] == load1[-4] == "vcn"

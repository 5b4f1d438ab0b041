# ============================================================================
# test_bench.py    Command bench plumbing, trim and drift figures
# ============================================================================

import os
import re
import shutil
from pathlib import Path

import pytest

from noaci_bench import bench, deck, drift_bench, ngspice, runs
from noaci_bench.deck import HeaderError
from noaci_bench.ngspice import SimulationError

CASES = Path(__file__).parent / "cases"
MODELS = "/opt/kit/ihp-sg13g2/libs.tech/ngspice/models"

SLOW_HEADER = f"""\
* slow sample 3
.lib {MODELS}/cornerMOSlv.lib mos_ss_mismatch
.lib {MODELS}/cornerMOShv.lib mos_ss_mismatch
.lib {MODELS}/cornerRES.lib res_wcs_mismatch
.lib {MODELS}/cornerCAP.lib cap_wcs_mismatch
.lib {MODELS}/cornerHBT.lib hbt_wcs_mismatch
.lib {MODELS}/cornerDIO.lib dio_ss
.include {MODELS}/sg13g2_bondpad.lib
.option seed=3 reltol=1e-4 method=gear
.temp 0
.param vdd=1.14
"""

FAST_HEADER = (SLOW_HEADER.replace("_ss", "_ff").replace("wcs", "bcs")
               .replace(".temp 0", ".temp 70").replace("vdd=1.14", "vdd=1.26"))


# ----------------------------------------------------------------------------
# Header rewriting
# ----------------------------------------------------------------------------

def _sections(text):
    return [line.split()[2] for line in text.splitlines() if line.startswith(".lib")]


@pytest.mark.parametrize("header", [SLOW_HEADER, FAST_HEADER])
def test_typical_header(header):
    typical = deck.rewrite_header(header)
    assert _sections(typical) == [
        "mos_tt_mismatch", "mos_tt_mismatch", "res_typ_mismatch",
        "cap_typ_mismatch", "hbt_typ_mismatch", "dio_tt",
    ]
    assert ".temp 27\n" in typical
    assert ".param vdd=1.2\n" in typical
    assert ".option seed=3 reltol=1e-4 method=gear\n" in typical
    assert f".include {MODELS}/sg13g2_bondpad.lib\n" in typical
    assert len(typical.splitlines()) == len(header.splitlines())


def test_typical_header_keeps_paths_and_other_params():
    header = SLOW_HEADER + ".param vddio=3.3 vdd=1.14 part=2\n"
    header = header.replace(".param vdd=1.14\n", "")
    typical = deck.rewrite_header(header, temp=70)
    assert ".param vddio=3.3 vdd=1.2 part=2" in typical
    assert ".temp 70\n" in typical
    assert f"{MODELS}/cornerMOSlv.lib mos_tt_mismatch" in typical


def test_plain_corner_sections():
    header = SLOW_HEADER.replace("_mismatch", "")
    assert _sections(deck.rewrite_header(header))[:5] == [
        "mos_tt", "mos_tt", "res_typ", "cap_typ", "hbt_typ",
    ]


@pytest.mark.parametrize("broken, message", [
    (SLOW_HEADER.replace(".temp 0\n", ""), "temp"),
    (SLOW_HEADER + ".temp 27\n", "temp"),
    (SLOW_HEADER.replace(".param vdd=1.14\n", ""), "vdd"),
    (SLOW_HEADER + ".param vdd=1.2\n", "vdd"),
    (SLOW_HEADER.replace("mos_ss_mismatch", "mos_nokit", 1), "mos_nokit"),
])
def test_broken_header_fails(broken, message):
    with pytest.raises(HeaderError, match=message):
        deck.rewrite_header(broken)


def test_header_vdd():
    assert deck.header_vdd(SLOW_HEADER) == 1.14
    assert deck.header_vdd(FAST_HEADER) == 1.26
    for broken in (SLOW_HEADER.replace("vdd=1.14", "vdd=low"),
                   SLOW_HEADER.replace("vdd=1.14", "vdd=-1"),
                   SLOW_HEADER.replace(".param vdd=1.14\n", "")):
        with pytest.raises(HeaderError):
            deck.header_vdd(broken)


def test_typical_header_is_told_from_corners():
    assert deck.typical_header(TT_HEADER)
    assert deck.typical_header(deck.rewrite_header(SLOW_HEADER))
    assert not deck.typical_header(SLOW_HEADER)
    assert not deck.typical_header(FAST_HEADER)
    assert not deck.typical_header(TT_HEADER.replace(".temp 27", ".temp 70"))
    assert not deck.typical_header(TT_HEADER.replace("vdd=1.2", "vdd=1.26"))
    assert not deck.typical_header(TT_HEADER.replace("res_typ", "res_wcs"))
    for broken in (TT_HEADER.replace(".temp 27\n", ""), TT_HEADER.replace(".temp 27", ".temp warm"),
                   TT_HEADER.replace("mos_tt", "mos_nokit", 1)):
        with pytest.raises(HeaderError):
            deck.typical_header(broken)


@pytest.mark.parametrize("vdd, common_mode", [(1.14, 0.65), (1.2, 0.55), (1.26, 0.55), (1.19, 0.65)])
def test_measurement_common_mode(vdd, common_mode):
    assert deck.measurement_cm(vdd) == common_mode


# ----------------------------------------------------------------------------
# Deck template
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("code, levels", [
    (0, "00000000"),
    (5, "00000101"),
    (-5, "10000101"),
    (64, "01000000"),
    (-127, "11111111"),
    (127, "01111111"),
])
def test_trim_levels(code, levels):
    bits = deck.trim_levels(code)
    assert "".join(str(bits[name]) for name in deck.TRIM_BITS) == levels


@pytest.mark.parametrize("code", [128, -128, 1.0, "3"])
def test_trim_levels_out_of_range(code):
    with pytest.raises(ValueError):
        deck.trim_levels(code)


def _pulse(line):
    values = re.search(r"pulse\((.*)\)", line).group(1).split()
    return [float(value) if "{" not in value else value for value in values]


def _level(pulse, time):
    initial, pulsed, delay, rise, fall, width, period = pulse
    local = (time - delay) % period if time >= delay else None
    high = lambda level: level == "{vdd}"
    if local is None:
        return high(initial)
    if local < rise:
        return None
    if local <= rise + width:
        return high(pulsed)
    if local < rise + width + fall:
        return None
    return high(initial)


def test_clock_phases_and_samples():
    ph1, ph2 = (_pulse(line) for line in deck.clock_sources(held=False))
    timing = deck.Timing(settle_periods=4)
    assert timing.window == pytest.approx((80e-6, 100e-6))
    phase1_sample, phase2_sample = timing.samples
    assert phase1_sample == pytest.approx(89.5275e-6)
    assert phase2_sample == pytest.approx(99.5275e-6)

    # phase 1 at t = 0 and at its sample, phase 2 at its sample
    assert _level(ph1, 0.0) and not _level(ph2, 0.0)
    assert _level(ph1, phase1_sample) and not _level(ph2, phase1_sample)
    assert _level(ph2, phase2_sample) and not _level(ph1, phase2_sample)

    # 50 ns between one clock falling low and the other starting to rise
    assert _level(ph1, 90e-6 - 30.01e-9) and _level(ph1, 90e-6 - 24.99e-9) is False
    assert _level(ph2, 90e-6 + 24.99e-9) is False and _level(ph2, 90e-6 + 30.01e-9)
    assert _level(ph2, 100e-6 - 30.01e-9) and _level(ph2, 100e-6 - 24.99e-9) is False
    assert _level(ph1, 100e-6 + 24.99e-9) is False and _level(ph1, 100e-6 + 30.01e-9)

    # both low across every gap
    for time in (90e-6, 100e-6, 10e-6, 20e-6):
        assert not _level(ph1, time) and not _level(ph2, time)


def test_deck_text():
    text = deck.deck("title", "/h/header.spice", "/h/cells.spice", "/project", -6, 0.65,
                      ["op"], held=True, vin=2e-3)
    lines = text.splitlines()
    assert lines[0] == "* title"
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert includes == ["/h/header.spice", "/h/cells.spice",
                        "/project/cells/noaci_ota.spice",
                        "/project/cells/noaci_amp.spice"]
    assert ("xdut vdd 0 inp inn outp outn vcm ph1 ph2 trim7 trim6 trim5 trim4 trim3 trim2 "
            "trim1 trim0 range en noaci_amp") in lines
    # range low (gain 100) unless asked, en high
    assert "vrange ranges 0 0" in lines
    assert "ven ens 0 dc {vdd}" in lines
    assert "vbridgep bp 0 0.651" in lines
    assert "vbridgen bn 0 0.649" in lines
    assert "vtrim7 trim7s 0 dc {vdd}" in lines
    assert "vtrim2 trim2s 0 dc {vdd}" in lines
    assert "vtrim1 trim1s 0 dc {vdd}" in lines
    assert "vtrim0 trim0s 0 dc 0" in lines
    assert "vph1 ph1s 0 dc {vdd}" in lines
    assert "vph2 ph2s 0 dc 0" in lines
    assert lines.index(".control") < lines.index("op") < lines.index(".endc")
    assert lines[-1] == ".end"
    assert "m=" not in text
    assert "vsweep sweep 0 dc 0" not in lines


def test_held_deck_carries_the_sweep_source():
    lines = deck.deck("title", "/h/header.spice", "/h/cells.spice", "/project", 0, 0.55,
                      [], held=True, sweep=True).splitlines()
    assert lines.index("vsweep sweep 0 dc 0") < lines.index(".control")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

HELD_LOG = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
read_phase1 = 1.250000e-01
read_idd1 = 3.024084e-04
read_phase2 = -8.5e-02
read_idd2 = 3.024008e-04
"""


def test_held_reading():
    assert runs.held_reading(HELD_LOG, 1) == 0.125
    assert runs.held_reading(HELD_LOG, 2) == -0.085


@pytest.mark.parametrize("broken", [
    HELD_LOG.replace("read_phase2 = -8.5e-02\n", ""),
    HELD_LOG.replace("-8.5e-02", "-8.5e-0x"),
    HELD_LOG.replace("-8.5e-02", "nan"),
    HELD_LOG + "read_phase1 = 1.0\n",
    HELD_LOG.replace("read_idd2 = 3.024008e-04", "read_idd2 = 1.0e-09"),
    "",
])
def test_held_reading_fails(broken):
    with pytest.raises(SimulationError):
        runs.held_reading(broken, 1)
        runs.held_reading(broken, 2)


RUN_LOG = """\
period_mean         =  -9.406320e-05 from=  8.000000e-05 to=  1.000000e-04
period_phase1       =  2.0e-03
period_phase2       =  -1.5e-03
run_mean = -9.40632e-04
run_phase1 = 2.0e-03
run_phase2 = -1.5e-03
period_cm           =  -1.25e-02 from=  8.000000e-05 to=  1.000000e-04
run_cm = -1.25e-02
"""


def test_running_figures():
    figures = runs.running_figures(RUN_LOG)
    assert figures["offset_uv"] == pytest.approx(-9.40632)
    assert figures["step_mv"] == pytest.approx(3.5)
    assert figures["phase1_mv"] == pytest.approx(2.0)
    assert figures["phase2_mv"] == pytest.approx(-1.5)
    assert figures["cm_mv"] == pytest.approx(-12.5)
    assert figures["cm_error_mv"] == pytest.approx(12.5)


RANGE2_LOG = RUN_LOG + """\
period2_mean        =  4.2e-04 from=  2.000000e-05 to=  4.000000e-05
run2_mean = 4.2e-04
run2_phase1 = -3.0e-04
run2_phase2 = 1.1e-03
run2_cm = 2.0e-03
"""


def test_range2_figures_use_the_gain_of_ten():
    figures = runs.range2_figures(RANGE2_LOG)
    assert figures == pytest.approx({"offset2_uv": 42.0, "step2_mv": 1.4, "cm2_error_mv": 2.0})
    # the range-1 figures of the same log are untouched
    assert runs.running_figures(RANGE2_LOG)["offset_uv"] == pytest.approx(-9.40632)


def test_range2_figures_step_and_sign_in_both_orders():
    swapped = RANGE2_LOG.replace("run2_phase1 = -3.0e-04", "run2_phase1 = X").replace(
        "run2_phase2 = 1.1e-03", "run2_phase2 = -3.0e-04").replace("run2_phase1 = X", "run2_phase1 = 1.1e-03")
    negative = swapped.replace("run2_mean = 4.2e-04", "run2_mean = -4.2e-04").replace(
        "run2_cm = 2.0e-03", "run2_cm = -2.0e-03")
    figures = runs.range2_figures(negative)
    assert figures == pytest.approx({"offset2_uv": -42.0, "step2_mv": 1.4, "cm2_error_mv": 2.0})


@pytest.mark.parametrize("broken", [
    RUN_LOG,
    RANGE2_LOG.replace("run2_mean = 4.2e-04\n", ""),
    RANGE2_LOG.replace("run2_phase2 = 1.1e-03", "run2_phase2 = 1.1e-0q"),
    RANGE2_LOG.replace("run2_cm = 2.0e-03", "run2_cm = nan"),
    RANGE2_LOG + "run2_mean = 4.2e-04\n",
])
def test_range2_figures_fail(broken):
    with pytest.raises(SimulationError):
        runs.range2_figures(broken)


def test_range2_follows_in_the_same_transient():
    timing = deck.Timing()
    lines = deck.running_control(timing, range2=True)
    assert lines[:len(deck.running_control(timing))][3:] == deck.running_control(timing)[3:]
    assert [line for line in lines if line.startswith("tran")] == ["tran 10n 7e-05 0 2e-07"]
    assert "meas tran period_mean avg out from=2e-05 to=4e-05" in lines
    assert "meas tran period2_mean avg out from=5e-05 to=7e-05" in lines
    assert "meas tran period2_phase1 find out at=6.95275e-05" in lines
    assert "meas tran period2_phase2 find out at=5.95275e-05" in lines
    assert "meas tran period2_cm avg cm from=5e-05 to=7e-05" in lines
    assert lines.index("let run2_cm = period2_cm") < lines.index("print run2_cm")
    for figure in ("mean", "phase1", "phase2", "cm"):
        assert lines.count(f"print run_{figure}") == lines.count(f"print run2_{figure}") == 1


def test_range_pin_rises_at_the_edge_that_ends_range1():
    assert deck.range2_source(deck.Timing()) == "pwl(0 0 4e-05 0 4.0005e-05 {vdd})"
    ph1, ph2 = (_pulse(line) for line in deck.clock_sources(held=False))
    # both clocks low while the pin moves, each phase at its range-2 sample
    for time in (40e-6, 40.005e-6):
        assert not _level(ph1, time) and not _level(ph2, time)
    assert _level(ph1, 69.5275e-6) and not _level(ph2, 69.5275e-6)
    assert _level(ph2, 59.5275e-6) and not _level(ph1, 59.5275e-6)
    assert deck.Timing().range2_samples == pytest.approx((69.5275e-6, 59.5275e-6))
    # half a period of range 2 before its own whole period
    assert deck.Timing(settle_periods=4).range2_window == pytest.approx((110e-6, 130e-6))


def test_range1_measurement_keeps_the_range_pin_low():
    lines = deck.running_control(deck.Timing())
    assert [line for line in lines if line.startswith("tran")] == ["tran 10n 4e-05 0 2e-07"]
    assert not any("run2" in line or "period2" in line for line in lines)


def test_cm_error_is_a_magnitude_of_either_sign():
    above = runs.cm_figures("run_cm = 3.0e-02\n")
    below = runs.cm_figures("run_cm = -3.0e-02\n")
    assert above == pytest.approx({"cm_error_mv": 30.0, "cm_mv": 30.0})
    assert below == pytest.approx({"cm_error_mv": 30.0, "cm_mv": -30.0})


def test_running_control_measures_cm_over_the_period():
    lines = deck.running_control(deck.Timing(settle_periods=4))
    assert lines[0] == "save outp outn vcm"
    assert "let cm = (v(outp) + v(outn)) / 2 - v(vcm)" in lines
    assert "meas tran period_cm avg cm from=8e-05 to=0.0001" in lines
    assert lines.index("meas tran period_cm avg cm from=8e-05 to=0.0001") < lines.index(
        "let run_cm = period_cm") < lines.index("print run_cm")


def test_measurement_follows_one_settled_period_at_a_bounded_step():
    lines = deck.running_control(deck.Timing())
    assert "tran 10n 4e-05 0 2e-07" in lines
    assert "meas tran period_mean avg out from=2e-05 to=4e-05" in lines
    assert "meas tran period_phase1 find out at=2.95275e-05" in lines
    assert "meas tran period_phase2 find out at=3.95275e-05" in lines


def test_held_levels_set_the_code_and_the_clocks():
    levels = deck.held_levels(-37, 1.14)
    assert {name: levels[name] for name in levels if name.startswith("vtrim")} == {
        "vtrim7": 1.14, "vtrim6": 0.0, "vtrim5": 1.14, "vtrim4": 0.0,
        "vtrim3": 0.0, "vtrim2": 1.14, "vtrim1": 0.0, "vtrim0": 1.14}
    assert (levels["vph1"], levels["vph2"]) == (1.14, 0.0)
    levels = deck.held_levels(5, 1.2, phase1=False, phase2=True)
    assert (levels["vph1"], levels["vph2"], levels["vtrim0"], levels["vtrim7"]) == (0.0, 1.2, 1.2, 0.0)


class RecordingSweep:
    """Stands in for HeldSweep: records each move and reads a chopped part."""

    def __init__(self, levels):
        self.levels = dict(levels)
        self.moves = []

    def move(self, levels):
        self.levels.update(levels)
        self.moves.append((self.code(), self.levels["vph1"] > 0, self.levels["vph2"] > 0))

    def code(self):
        magnitude = sum(2 ** bit for bit in range(7) if self.levels[f"vtrim{bit}"] > 0)
        return -magnitude if self.levels["vtrim7"] > 0 else magnitude

    def read(self, lines):
        phase = 1 if self.levels["vph1"] > 0 else 2
        assert not (self.levels["vph1"] > 0 and self.levels["vph2"] > 0)
        assert lines == runs.phase_probe(phase)
        step = 1e-3 * (self.code() - 10)
        value = step / 2 if phase == 1 else -step / 2
        return f"read_phase{phase} = {value!r}\nread_idd{phase} = 3e-4\n"


def test_held_reads_alternate_the_phase_order():
    sweep = RecordingSweep(deck.held_levels(0, 1.2))
    reads = runs.HeldReads(sweep, 1.2)
    assert reads(-37) == pytest.approx((-23.5e-3, 23.5e-3))
    assert reads(5) == pytest.approx((-2.5e-3, 2.5e-3))
    assert reads(5) == pytest.approx((-2.5e-3, 2.5e-3))

    # each code is read first in the phase that the last read left, and the
    # clocks pass through both high, never both low
    assert sweep.moves == [
        (-37, True, False), (-37, True, True), (-37, False, True),
        (5, False, True), (5, True, True), (5, True, False),
        (5, True, False), (5, True, True), (5, False, True),
    ]


def test_held_reads_start_in_the_phase_of_the_sweep():
    sweep = RecordingSweep(deck.held_levels(0, 1.2, phase1=False, phase2=True))
    assert runs.HeldReads(sweep, 1.2)(12) == pytest.approx((1e-3, -1e-3))
    assert sweep.moves[0] == (12, False, True)


def test_running_figures_step_is_a_magnitude_in_both_orders():
    swapped = RUN_LOG.replace("run_phase1 = 2.0e-03", "run_phase1 = X").replace(
        "run_phase2 = -1.5e-03", "run_phase2 = 2.0e-03").replace("run_phase1 = X", "run_phase1 = -1.5e-03")
    figures = runs.running_figures(swapped)
    assert figures["step_mv"] == pytest.approx(3.5)
    assert figures["phase1_mv"] == pytest.approx(-1.5)


@pytest.mark.parametrize("broken", [
    RUN_LOG.replace("run_mean = -9.40632e-04\n", ""),
    RUN_LOG.replace("run_phase2 = -1.5e-03", "run_phase2 = "),
    RUN_LOG.replace("run_phase1 = 2.0e-03", "run_phase1 = inf"),
    RUN_LOG.replace("run_cm = -1.25e-02\n", ""),
    RUN_LOG.replace("run_cm = -1.25e-02", "run_cm = -1.25e-0z"),
    RUN_LOG + "run_cm = 0.0\n",
])
def test_running_figures_fail(broken):
    with pytest.raises(SimulationError):
        runs.running_figures(broken)


def test_drift_slope():
    assert drift_bench.drift_slope([1.0, 8.0], (0.0, 70.0)) == pytest.approx(0.1)
    assert drift_bench.drift_slope([8.0, 1.0], (0.0, 70.0)) == pytest.approx(-0.1)


def test_parse_figures_reads_exact_names():
    text = "gain = 1.5\ngain_db = 40.1\n  offset =  -2e-6  \n"
    assert ngspice.parse_figures(text, ["gain_db", "offset", "gain"]) == {
        "gain_db": 40.1, "offset": -2e-6, "gain": 1.5,
    }
    with pytest.raises(SimulationError, match="missing"):
        ngspice.parse_figures(text, ["gain_d"])
    with pytest.raises(SimulationError, match="not finite"):
        ngspice.parse_figures("big = 1e999\n", ["big"])


@pytest.mark.parametrize("line", [
    "Error: measure  s2  find(AT) : out of interval",
    " meas tran s2 find out at=30u failed!",
    "Warning from checkvalid: vector nothere is not available or has zero length.",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-05, timestep = 1e-21: trouble with node",
    "tran simulation(s) aborted",
    "simulation aborted",
    "ERROR: unknown subckt: xdut vdd 0 noaci_amp",
    "Note: Transient op started",
])
def test_check_log_failures(line):
    with pytest.raises(SimulationError):
        ngspice.check_log("Circuit: test\n" + line + "\nNote: done\n")


def test_check_log_passes_notes_and_warnings():
    ngspice.check_log(
        "Note: Compatibility modes selected: hs a\n"
        "Warning: m=xx on .subckt line will override multiplier m hierarchy!\n"
        "Note: Simulation executed from .control section\n"
    )


def test_spiceinit(tmp_path):
    osdi = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    osdi.mkdir(parents=True)
    for model in ngspice.OSDI_MODELS[:-1]:
        (osdi / model).write_text("")
    with pytest.raises(SimulationError, match="mosvar"):
        ngspice.write_spiceinit(tmp_path / "run", tmp_path / "kit")
    (osdi / "mosvar.osdi").write_text("")
    ngspice.write_spiceinit(tmp_path / "run", tmp_path / "kit")
    lines = (tmp_path / "run" / ".spiceinit").read_text().splitlines()
    assert lines[:2] == ["set num_threads=1", "set ngbehavior=hsa"]
    assert [line.split("/")[-1] for line in lines[2:]] == list(ngspice.OSDI_MODELS)


# ----------------------------------------------------------------------------
# Pipe-mode session
# ----------------------------------------------------------------------------

DIVIDER = """* divider
vsource top 0 dc 1
rupper top middle 1k
rlower middle 0 3k
.end
"""

OP_READ = ["destroy all", "op", "print v(middle)"]


def test_session_reads_each_block_after_an_alter(tmp_path):
    with ngspice.Session(DIVIDER, "divider", tmp_path) as session:
        first = ngspice.parse_figures(session.command(OP_READ), ["v(middle)"])
        second = ngspice.parse_figures(session.command(["alter vsource dc=2", *OP_READ]),
                                       ["v(middle)"])
    assert first["v(middle)"] == pytest.approx(0.75)
    assert second["v(middle)"] == pytest.approx(1.5)
    assert "end of block 3" in (tmp_path / "divider.log").read_text()


def test_session_leaves_no_vector_after_destroy(tmp_path):
    with ngspice.Session(DIVIDER, "divider", tmp_path) as session:
        session.command(OP_READ)
        with pytest.raises(SimulationError, match="divider"):
            session.command(["destroy all", "print v(middle)"])


def test_session_fails_when_ngspice_exits_midway(tmp_path):
    with ngspice.Session(DIVIDER, "divider", tmp_path) as session:
        with pytest.raises(SimulationError, match="exited"):
            session.command(["quit", *OP_READ])


def test_session_fails_on_a_broken_deck(tmp_path):
    with pytest.raises(SimulationError, match="divider"):
        ngspice.Session(DIVIDER.replace("rlower middle 0 3k", "xlower middle 0 nokit_resistor"),
                        "divider", tmp_path)


def test_session_fails_without_ngspice(tmp_path):
    with pytest.raises(SimulationError, match="cannot start"):
        ngspice.Session(DIVIDER, "divider", tmp_path, ngspice=str(tmp_path / "nokit_ngspice"))


# ----------------------------------------------------------------------------
# Whole bench on a behavioural stand-in
# ----------------------------------------------------------------------------

def _kit_models():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must point at the kit"
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def _project(tmp_path, corner_header, part):
    models = _kit_models()
    project = tmp_path / "project"
    (project / "cells").mkdir(parents=True)
    shutil.copy(CASES / "behavioural_amp.spice", project / "cells" / "noaci_amp.spice")
    (project / "cells" / "noaci_ota.spice").write_text("* stand-in OTA, empty\n")
    run = tmp_path / "run"
    run.mkdir()
    header = run / "header.spice"
    header.write_text(corner_header.replace(MODELS, str(models)) + part)
    netlist = run / "cells.spice"
    netlist.write_text("* no leaf cells\n")
    environment = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                   "SIGNOFF_DIR": str(run)}
    return project, environment


def _run(monkeypatch, capsys, project, environment, command):
    monkeypatch.chdir(project)
    for key, value in environment.items():
        monkeypatch.setenv(key, value)
    status = bench.main([command])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, err


TT_HEADER = SLOW_HEADER.replace("_ss", "_tt").replace("wcs", "typ").replace(
    ".temp 0", ".temp 27").replace("vdd=1.14", "vdd=1.2")


def _part(offset, residual=1e-3, drift=0.0, load="20k", supply_in=0.0, supply_out=0.0,
          lsb=50.3e-6, residual2=-0.4e-3, lsb_cm=0.0):
    return (f".param part_offset={offset} part_lsb={lsb} part_lsb_cm={lsb_cm} part_residual={residual} "
            f"part_residual2={residual2} part_drift={drift} part_load={load} "
            f"part_supply_in={supply_in} part_supply_out={supply_out}\n")


def _shift_output_cm(project, shift):
    amp = project / "cells" / "noaci_amp.spice"
    text = amp.read_text().replace("outp vcm diff", "outp shifted diff").replace(
        "outn vcm diff", "outn shifted diff")
    amp.write_text(text.replace(".ends", f"vshift shifted vcm {shift}\n.ends"))


def test_trim_bench_known_answer(tmp_path, monkeypatch, capsys):
    # chopped offset 4.3 mV nulls at code -85 and leaves 202 x 24.5 uV
    project, environment = _project(tmp_path, SLOW_HEADER, _part(4.3e-3, drift=2e-6))
    _shift_output_cm(project, -0.03)
    status, figures, err = _run(monkeypatch, capsys, project, environment, "trim")
    assert status == 0, err

    leftover = 4.3e-3 - 85 * 50.3e-6
    assert figures["code"] == -85
    assert figures["rejected"] == 0
    assert figures["slope_ratio"] == pytest.approx(50.3 / 55, rel=1e-3)
    assert "measured_step_mv" not in figures
    assert figures["cm_mv"] == pytest.approx(-30, rel=1e-3)
    assert figures["cm_error_mv"] == pytest.approx(30, rel=1e-3)
    assert figures["read_step_mv"] == pytest.approx(202 * leftover * 1e3, rel=1e-3)
    assert figures["step_mv"] == pytest.approx(abs(202 * leftover) * 1e3, rel=1e-3)

    # measured at the slow header, 0 C, where the residual has moved by -27 C x 2 uV
    residual = 1e-3 - 27 * 2e-6
    assert figures["phase1_mv"] == pytest.approx((101 * leftover + residual) * 1e3, rel=1e-3)
    assert figures["phase2_mv"] == pytest.approx((-101 * leftover + residual) * 1e3, rel=1e-3)
    assert figures["offset_uv"] == pytest.approx(residual / 100 * 1e6, rel=1e-3)

    # range 2 with the same code: noise gain 11, gain 10, its own residual
    residual2 = -0.4e-3 - 27 * 2e-6
    assert figures["offset2_uv"] == pytest.approx(residual2 / 10 * 1e6, rel=1e-3)
    assert figures["step2_mv"] == pytest.approx(abs(22 * leftover) * 1e3, rel=1e-3)
    assert figures["cm2_error_mv"] == pytest.approx(30, rel=1e-3)

    run = Path(environment["SIGNOFF_DIR"])
    assert "vrange ranges 0 pwl(0 0 4e-05 0 4.0005e-05 {vdd})" in (run / "measure.sp").read_text()
    assert "mos_tt_mismatch" in (run / "typical_header.spice").read_text()
    assert "vbridgep bp 0 0.65" in (run / "measure.sp").read_text()
    assert "vbridgep bp 0 0.55" in (run / "reads.sp").read_text()
    assert "step_cm_range_mv" not in figures
    assert not (run / "measure_far.sp").exists()
    printed = re.findall(r"^read_phase1 = ", (run / "reads.log").read_text(), re.MULTILINE)
    assert figures["reads"] == len(printed)


def test_trim_bench_prints_a_rejected_part_at_full_scale(tmp_path, monkeypatch, capsys):
    # half the nominal LSB: code -41 leaves 7.5 uV, a 1.5 mV step that alone would pass
    part = _part(1.12e-3, lsb=27.5e-6)
    project, environment = _project(tmp_path, TT_HEADER, part)
    status, figures, err = _run(monkeypatch, capsys, project, environment, "trim")
    assert status == 0, err
    assert figures["code"] == -41
    assert figures["rejected"] == 1
    assert figures["slope_ratio"] == pytest.approx(0.5, rel=1e-3)
    assert figures["measured_step_mv"] == pytest.approx(202 * 7.5e-6 * 1e3, rel=1e-3)
    assert figures["step_mv"] == 1000
    assert figures["step_cm_range_mv"] == 1000
    assert figures["cm_error_mv"] < 1e-3


@pytest.mark.parametrize("lsb_cm, worse", [(0.5, "high"), (0.03, "low")])
def test_trim_bench_reads_both_ends_of_the_bridge_range_at_typical(tmp_path, monkeypatch, capsys,
                                                                    lsb_cm, worse):
    # code -85 found at 0.55 V; at 0.65 V the LSB is (1 + lsb_cm / 10) times larger
    project, environment = _project(tmp_path, TT_HEADER, _part(4.3e-3, lsb_cm=lsb_cm))
    status, figures, err = _run(monkeypatch, capsys, project, environment, "trim")
    assert status == 0, err
    assert figures["code"] == -85
    low = abs(202 * (4.3e-3 - 85 * 50.3e-6)) * 1e3
    high = abs(202 * (4.3e-3 - 85 * 50.3e-6 * (1 + lsb_cm / 10))) * 1e3
    assert figures["step_mv"] == pytest.approx(low, rel=1e-3)
    assert figures["step_low_cm_mv"] == pytest.approx(low, rel=1e-3)
    assert figures["step_high_cm_mv"] == pytest.approx(high, rel=1e-3)
    assert figures["step_cm_range_mv"] == pytest.approx(max(low, high), rel=1e-3)
    assert (figures["step_high_cm_mv"] > figures["step_low_cm_mv"]) == (worse == "high")
    run = Path(environment["SIGNOFF_DIR"])
    assert "vbridgep bp 0 0.55" in (run / "measure.sp").read_text()
    assert "vbridgep bp 0 0.65" in (run / "measure_far.sp").read_text()


def test_drift_bench_known_answer(tmp_path, monkeypatch, capsys):
    project, environment = _project(tmp_path, TT_HEADER, _part(-2.1e-3, drift=-5e-6))
    status, figures, err = _run(monkeypatch, capsys, project, environment, "drift")
    assert status == 0, err
    assert figures["code"] == 42
    assert figures["drift_uv_per_c"] == pytest.approx(-5e-6 / 100 * 1e6, rel=1e-3)
    assert figures["offset_0c_uv"] == pytest.approx((1e-3 + 27 * 5e-6) / 100 * 1e6, rel=1e-3)
    assert "offset2_uv" not in figures
    assert "vrange ranges 0 0\n" in (Path(environment["SIGNOFF_DIR"]) / "measure_0c.sp").read_text()


def test_bench_fails_on_dead_bias(tmp_path, monkeypatch, capsys):
    project, environment = _project(tmp_path, TT_HEADER, _part(1e-3, load="1meg"))
    status, _, err = _run(monkeypatch, capsys, project, environment, "trim")
    assert status == 1
    assert "did not start" in err


def test_bench_fails_on_ngspice_error(tmp_path, monkeypatch, capsys):
    project, environment = _project(tmp_path, TT_HEADER, _part(1e-3))
    amp = project / "cells" / "noaci_amp.spice"
    amp.write_text(amp.read_text().replace("rload vdd vss", "xload vdd vss nokit_load"))
    status, _, err = _run(monkeypatch, capsys, project, environment, "trim")
    assert status == 1
    assert "reads:" in err


def test_bench_fails_out_of_span(tmp_path, monkeypatch, capsys):
    project, environment = _project(tmp_path, TT_HEADER, _part(7e-3))
    status, figures, err = _run(monkeypatch, capsys, project, environment, "trim")
    assert status == 1
    assert "beyond" in err
    assert "offset_uv" not in figures


def test_bench_fails_without_environment(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    assert bench.main(["trim"]) == 1
    assert bench.main(["trims"]) == 2


# ----------------------------------------------------------------------------
# Runs that share nothing
# ----------------------------------------------------------------------------

def test_each_run_of_a_part_simulates_its_own_reads(tmp_path, monkeypatch, capsys):
    # the slow and fast runs of one sample trim at the same typical deck
    part = _part(4.3e-3, drift=2e-6)
    codes = []
    for name, header in (("slow", SLOW_HEADER), ("fast", FAST_HEADER)):
        project, environment = _project(tmp_path / name, header, part)
        status, figures, err = _run(monkeypatch, capsys, project, environment, "trim")
        assert status == 0, err
        run = Path(environment["SIGNOFF_DIR"])
        printed = re.findall(r"^read_phase1 = ", (run / "reads.log").read_text(), re.MULTILINE)
        assert figures["reads"] == len(printed) > 0
        codes.append(figures["code"])
    assert codes == [-85, -85]

    # nothing is written beside the run folders
    assert sorted(path.name for path in tmp_path.iterdir()) == ["fast", "slow"]
    for name in ("fast", "slow"):
        assert sorted(path.name for path in (tmp_path / name).iterdir()) == ["project", "run"]
        written = sorted(str(path.relative_to(tmp_path / name / "project"))
                         for path in (tmp_path / name / "project").rglob("*"))
        assert written == ["cells", "cells/noaci_amp.spice", "cells/noaci_ota.spice"]

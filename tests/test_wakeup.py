# ============================================================================
# test_wakeup.py    Wake-up time from known waveforms
# ============================================================================

import math

import numpy as np
import pytest

from noaci_bench import wakeup_post
from noaci_bench.ngspice import SimulationError

STEP    = 0.2e-6
END     = 160e-6
SETTLED = 0.0123
CM      = 0.55
LSB     = 0.0102
EN_RISE = 1e-6


def time_axis():
    return np.arange(0, END + STEP / 2, STEP)


def write_waveform(path, diff, cm):
    lines = ["time diff cm"] + [f"{t:.6e} {d:.9e} {c:.9e}" for t, d, c in zip(time_axis(), diff, cm)]
    path.write_text("\n".join(lines) + "\n")


def write_side(folder, side, diff, cm, code=None, near=None, en_diff=None, en_cm=None):
    # the en-rise case repeats the ramp's waveform unless given its own
    code = wakeup_post.SIDES[side] if code is None else code
    near = SETTLED - LSB if near is None else near
    (folder / f"levels_{side}.txt").write_text(
        f"code = {code}\ncounter = -0.0064\nsettled = {SETTLED}\nsettled_cm = {CM}\nnear = {near}\n"
        f"en_rise = {EN_RISE}\n")
    write_waveform(folder / f"wakeup_{side}.txt", diff, cm)
    write_waveform(folder / f"wakeup_en_{side}.txt", diff if en_diff is None else en_diff,
                   cm if en_cm is None else en_cm)


def settling(tau, start=10e-6, error=0.2):
    # error volts at start, then an exponential tail; the ramp before is far off
    t = time_axis()
    return np.where(t < start, 0.0, SETTLED + error * np.exp(-(t - start) / tau))


def expected(tau, start=10e-6, error=0.2, band=LSB / 2):
    crossing = start + tau * math.log(error / band)
    return STEP * math.ceil(crossing / STEP - 1e-9)


def folder_with(tmp_path, high, low, log="Circuit: wakeup\nNote: done\n", en_high=None, en_low=None):
    (tmp_path / "run.log").write_text(log)
    flat = np.full(len(time_axis()), CM)
    write_side(tmp_path, "high", high, flat, en_diff=en_high)
    write_side(tmp_path, "low", low, flat, en_diff=en_low)
    return tmp_path


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_exponential_tail(tmp_path):
    figures = wakeup_post.wakeup_figures(folder_with(tmp_path, settling(19e-6), settling(5e-6)))
    assert figures["wakeup_high_us"] == pytest.approx(1e6 * expected(19e-6), abs=1e-6)
    assert figures["wakeup_low_us"] == pytest.approx(1e6 * expected(5e-6), abs=1e-6)
    assert figures["wakeup_high_us"] == pytest.approx(79.8, abs=0.21)     # 10 + 19 ln(0.2 / 5.1m) us
    assert figures["lsb_high_mv"] == pytest.approx(10.2)
    assert figures["settled_high_mv"] == pytest.approx(12.3)
    assert figures["counter_low_mv"] == pytest.approx(-6.4)


@pytest.mark.parametrize("high_tau, low_tau", [(19e-6, 5e-6), (5e-6, 19e-6)])
def test_worst_side_in_both_orders(tmp_path, high_tau, low_tau):
    figures = wakeup_post.wakeup_figures(folder_with(tmp_path, settling(high_tau), settling(low_tau)))
    assert figures["wakeup_us"] == pytest.approx(1e6 * expected(19e-6), abs=1e-6)


def test_error_below_the_target_also_counts(tmp_path):
    # an output approaching from below settles as late as one from above
    figures = wakeup_post.wakeup_figures(
        folder_with(tmp_path, settling(19e-6, error=-0.2), settling(19e-6)))
    assert figures["wakeup_high_us"] == figures["wakeup_low_us"]


def test_common_mode_holds_the_time(tmp_path):
    t = time_axis()
    (tmp_path / "run.log").write_text("Note: done\n")
    diff = np.full(len(t), SETTLED)
    late_cm = CM + np.where(t < 42e-6, 0.02, 0.004)
    write_side(tmp_path, "high", diff, late_cm)
    write_side(tmp_path, "low", diff, np.full(len(t), CM))
    figures = wakeup_post.wakeup_figures(tmp_path)
    assert figures["wakeup_high_us"] == pytest.approx(42.0, abs=1e-6)
    assert figures["wakeup_low_us"] == 0


def test_never_settled_prints_beyond_the_end(tmp_path):
    stuck = np.full(len(time_axis()), SETTLED + LSB)
    figures = wakeup_post.wakeup_figures(folder_with(tmp_path, settling(5e-6), stuck))
    assert figures["wakeup_low_us"] == pytest.approx(2 * 1e6 * END)
    assert figures["wakeup_us"] > 1e6 * END


def test_half_lsb_is_the_band():
    t = time_axis()
    diff = np.where(t < 49.9e-6, SETTLED + 0.51 * LSB, SETTLED + 0.49 * LSB)
    cm = np.full(len(t), CM)
    assert wakeup_post.settle_time(t, diff, cm, SETTLED, CM, LSB / 2) == pytest.approx(50e-6)
    assert wakeup_post.settle_time(t, diff, cm, SETTLED, CM, LSB) == 0


# ----------------------------------------------------------------------------
# en rising from the en-low state
# ----------------------------------------------------------------------------

def en_settling(tau, error=0.2):
    # outputs joined until en rises, then an exponential tail from 3 us on
    return settling(tau, start=EN_RISE + 3e-6, error=error)


def test_en_rise_counts_from_the_edge(tmp_path):
    folder = folder_with(tmp_path, settling(5e-6), settling(5e-6),
                         en_high=en_settling(12e-6), en_low=en_settling(4e-6))
    figures = wakeup_post.wakeup_figures(folder)
    crossing = EN_RISE + 3e-6 + 12e-6 * math.log(0.2 / (LSB / 2))
    assert figures["wakeup_en_high_us"] == pytest.approx(1e6 * (STEP * math.ceil(crossing / STEP - 1e-9) - EN_RISE),
                                                         abs=1e-6)
    assert figures["wakeup_en_high_us"] == pytest.approx(47.0, abs=0.21)     # 3 + 12 ln(0.2 / 5.1m) us
    assert figures["wakeup_en_us"] == figures["wakeup_en_high_us"]
    assert figures["wakeup_ramp_us"] == pytest.approx(1e6 * expected(5e-6), abs=1e-6)
    assert figures["wakeup_us"] == figures["wakeup_en_us"]


@pytest.mark.parametrize("ramp_tau, en_tau", [(19e-6, 5e-6), (5e-6, 19e-6)])
def test_worse_case_in_both_orders(tmp_path, ramp_tau, en_tau):
    folder = folder_with(tmp_path, settling(ramp_tau), settling(5e-6),
                         en_high=en_settling(en_tau), en_low=en_settling(5e-6))
    figures = wakeup_post.wakeup_figures(folder)
    ramp = 1e6 * expected(ramp_tau)
    en = figures["wakeup_en_high_us"]
    assert figures["wakeup_ramp_us"] == pytest.approx(ramp, abs=1e-6)
    assert figures["wakeup_us"] == pytest.approx(max(ramp, en), abs=1e-6)
    assert (figures["wakeup_us"] == figures["wakeup_ramp_us"]) == (ramp_tau > en_tau)


def test_en_never_settled_prints_beyond_the_end(tmp_path):
    stuck = np.full(len(time_axis()), SETTLED - LSB)
    folder = folder_with(tmp_path, settling(5e-6), settling(5e-6), en_low=stuck)
    figures = wakeup_post.wakeup_figures(folder)
    assert figures["wakeup_en_low_us"] == pytest.approx(2 * 1e6 * (END - EN_RISE))
    assert figures["wakeup_en_us"] > 1e6 * (END - EN_RISE)
    assert figures["wakeup_us"] == figures["wakeup_en_us"]


def test_band_before_the_edge_is_ignored():
    # in band before en rises, then out until 30 us after the edge
    t = time_axis()
    diff = np.where(t < EN_RISE, SETTLED, np.where(t < EN_RISE + 30e-6, SETTLED + LSB, SETTLED))
    cm = np.full(len(t), CM)
    assert wakeup_post.settle_time(t, diff, cm, SETTLED, CM, LSB / 2, start=EN_RISE) == pytest.approx(30e-6)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_transient_op_fallback_fails(tmp_path):
    folder = folder_with(tmp_path, settling(5e-6), settling(5e-6),
                         log="Circuit: wakeup\nNote: Transient op started\nNote: done\n")
    with pytest.raises(SimulationError, match="Transient op"):
        wakeup_post.wakeup_figures(folder)


def test_missing_log_fails(tmp_path):
    folder = folder_with(tmp_path, settling(5e-6), settling(5e-6))
    (folder / "run.log").unlink()
    with pytest.raises(SimulationError, match="missing"):
        wakeup_post.wakeup_figures(folder)


@pytest.mark.parametrize("name", ["levels_low.txt", "wakeup_high.txt", "wakeup_en_low.txt"])
def test_missing_file_fails(tmp_path, name):
    folder = folder_with(tmp_path, settling(5e-6), settling(5e-6))
    (folder / name).unlink()
    with pytest.raises(SimulationError, match="missing"):
        wakeup_post.wakeup_figures(folder)


def test_garbled_waveform_fails(tmp_path):
    folder = folder_with(tmp_path, settling(5e-6), settling(5e-6))
    path = folder / "wakeup_low.txt"
    lines = path.read_text().splitlines()
    lines[30] = lines[30].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError, match="unparsed"):
        wakeup_post.wakeup_figures(folder)


def test_missing_level_fails(tmp_path):
    folder = folder_with(tmp_path, settling(5e-6), settling(5e-6))
    path = folder / "levels_high.txt"
    path.write_text(path.read_text().replace("settled_cm", "settledcm"))
    with pytest.raises(SimulationError, match="settled_cm"):
        wakeup_post.wakeup_figures(folder)


@pytest.mark.parametrize("line, match", [("", "en_rise is missing"), ("en_rise = 1x-6", "not a number"),
                                         ("en_rise = 0", "en rises at 0")])
def test_bad_en_rise_fails(tmp_path, line, match):
    folder = folder_with(tmp_path, settling(5e-6), settling(5e-6))
    path = folder / "levels_low.txt"
    path.write_text(path.read_text().replace(f"en_rise = {EN_RISE}", line))
    with pytest.raises(SimulationError, match=match):
        wakeup_post.wakeup_figures(folder)


def test_garbled_en_waveform_fails(tmp_path):
    folder = folder_with(tmp_path, settling(5e-6), settling(5e-6))
    path = folder / "wakeup_en_high.txt"
    path.write_text(path.read_text().replace("time diff cm", "time diff"))
    with pytest.raises(SimulationError, match="header"):
        wakeup_post.wakeup_figures(folder)


def test_wrong_code_fails(tmp_path):
    folder = folder_with(tmp_path, settling(5e-6), settling(5e-6))
    write_side(folder, "low", settling(5e-6), np.full(len(time_axis()), CM), code=127)
    with pytest.raises(SimulationError, match="not -127"):
        wakeup_post.wakeup_figures(folder)


def test_codes_that_read_alike_fail(tmp_path):
    folder = folder_with(tmp_path, settling(5e-6), settling(5e-6))
    write_side(folder, "high", settling(5e-6), np.full(len(time_axis()), CM), near=SETTLED)
    with pytest.raises(SimulationError, match="read alike"):
        wakeup_post.wakeup_figures(folder)


def test_main_without_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert wakeup_post.main() == 1

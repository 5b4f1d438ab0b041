# ============================================================================
# test_wakeup_running.py    Wake-up time with the clock running, known waveforms
# ============================================================================

import math

import numpy as np
import pytest

from noaci_bench import wakeup_running
from noaci_bench.wakeup_post import SIDES
from noaci_bench.ngspice import SimulationError

STEP     = 0.2e-6
END      = 160e-6
PHASE1   = 0.069
PHASE2   = -0.069
CODE     = 127
LSB      = (PHASE1 - PHASE2) / (2 * CODE)
CM       = 0.55
EN_RISE  = 1e-6
VDD      = 1.2


def time_axis():
    return np.arange(0, END + STEP / 2, STEP)


def clock():
    # ph1 high from 25 ns and ph2 from 10.025 us, each for 9.95 us of every 20 us
    t = time_axis()
    ph1 = np.where(((t - 25e-9) % 20e-6 < 9.95e-6) & (t >= 25e-9), VDD, 0.0)
    ph2 = np.where(((t - 10.025e-6) % 20e-6 < 9.95e-6) & (t >= 10.025e-6), VDD, 0.0)
    return ph1, ph2


def chopped(tau, start=10e-6, error=0.05):
    # each phase's held value plus a tail that decays from start on
    t = time_axis()
    ph1, _ = clock()
    target = np.where(ph1 > 0, PHASE1, PHASE2)
    return target + np.where(t < start, 0.3, error * np.exp(-(t - start) / tau))


def levels_text(code, en_rise=EN_RISE):
    return f"code = {code}\nen_rise = {en_rise}\n"


def write_waveform(path, diff, cm=None):
    ph1, ph2 = clock()
    cm = np.full(len(diff), CM) if cm is None else cm
    lines = ["time diff cm ph1 ph2"] + [f"{t:.6e} {d:.9e} {c:.9e} {p:.3e} {q:.3e}"
                                        for t, d, c, p, q in zip(time_axis(), diff, cm, ph1, ph2)]
    path.write_text("\n".join(lines) + "\n")


def folder_with(tmp_path, high, low, en_high=None, en_low=None, log="Note: done\n"):
    (tmp_path / "run.log").write_text(log)
    for side, ramp, en in (("high", high, en_high), ("low", low, en_low)):
        (tmp_path / f"levels_{side}.txt").write_text(levels_text(SIDES[side]))
        write_waveform(tmp_path / f"running_{side}.txt", ramp)
        write_waveform(tmp_path / f"running_en_{side}.txt", ramp if en is None else en)
    return tmp_path


def on_grid(crossing):
    return STEP * math.ceil(crossing / STEP - 1e-9)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_exponential_tail_in_both_phases(tmp_path):
    figures = wakeup_running.running_figures(folder_with(tmp_path, chopped(8e-6), chopped(3e-6)))
    crossing = 10e-6 + 8e-6 * math.log(0.05 / (LSB / 2))
    assert figures["running_high_us"] == pytest.approx(1e6 * on_grid(crossing), abs=1e-6)
    assert figures["running_high_us"] == pytest.approx(51.8, abs=0.21)      # 10 + 8 ln(0.05 / 0.272m) us
    assert figures["running_high_lsb_mv"] == pytest.approx(0.5433, abs=1e-4)  # 138 mV over 254


@pytest.mark.parametrize("high_tau, low_tau", [(8e-6, 3e-6), (3e-6, 8e-6)])
def test_worst_side_in_both_orders(tmp_path, high_tau, low_tau):
    figures = wakeup_running.running_figures(folder_with(tmp_path, chopped(high_tau), chopped(low_tau)))
    assert figures["running_ramp_us"] == pytest.approx(51.8, abs=0.21)


def test_en_rise_counts_from_the_edge(tmp_path):
    folder = folder_with(tmp_path, chopped(3e-6), chopped(3e-6),
                         en_high=chopped(8e-6, start=EN_RISE + 9e-6), en_low=chopped(3e-6, start=EN_RISE + 9e-6))
    figures = wakeup_running.running_figures(folder)
    crossing = EN_RISE + 9e-6 + 8e-6 * math.log(0.05 / (LSB / 2))
    assert figures["running_en_high_us"] == pytest.approx(1e6 * (on_grid(crossing) - EN_RISE), abs=1e-6)
    assert figures["running_en_us"] == pytest.approx(50.8, abs=0.21)
    assert figures["running_us"] == figures["running_en_us"]


def test_still_moving_at_the_end_prints_beyond_it(tmp_path):
    # 20 mV of drift over the run, about 1.1 mV within the last phase against a 0.27 mV band
    drift = chopped(3e-6) + 0.02 * time_axis() / END
    figures = wakeup_running.running_figures(folder_with(tmp_path, chopped(3e-6), drift))
    assert figures["running_low_us"] == pytest.approx(2 * 1e6 * END)
    assert figures["running_us"] > 1e6 * END


@pytest.mark.parametrize("width, expected", [(0.8e-6, 1.2e-6), (1.4e-6, 2 * END)])
def test_edge_blanking(width, expected):
    # a swing after every clock edge is read only where it outlasts the blanking,
    # and then it moves the last period too, so the run never settles
    t = time_axis()
    ph1, ph2 = clock()
    since_edge = np.minimum((t - 25e-9) % 10e-6, t)
    diff = np.where(ph1 > 0, PHASE1, PHASE2) + np.where(since_edge < width, 0.1, 0.0)
    cm = np.full(len(t), CM)
    time, _ = wakeup_running.phase_settle_time(t, diff, cm, ph1, ph2, CODE)
    assert time == pytest.approx(expected, abs=1e-9)


def test_common_mode_holds_the_time():
    t = time_axis()
    ph1, ph2 = clock()
    diff = np.where(ph1 > 0, PHASE1, PHASE2)
    cm = CM + np.where(t < 42.5e-6, 0.02, 0.004)
    time, _ = wakeup_running.phase_settle_time(t, diff, cm, ph1, ph2, CODE)
    assert time == pytest.approx(42.6e-6)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["run.log", "levels_high.txt", "running_low.txt", "running_en_high.txt"])
def test_missing_file_fails(tmp_path, name):
    folder = folder_with(tmp_path, chopped(3e-6), chopped(3e-6))
    (folder / name).unlink()
    with pytest.raises(SimulationError, match="missing"):
        wakeup_running.running_figures(folder)


def test_transient_op_fallback_fails(tmp_path):
    folder = folder_with(tmp_path, chopped(3e-6), chopped(3e-6), log="Note: Transient op started\n")
    with pytest.raises(SimulationError, match="Transient op"):
        wakeup_running.running_figures(folder)


def test_garbled_waveform_fails(tmp_path):
    folder = folder_with(tmp_path, chopped(3e-6), chopped(3e-6))
    path = folder / "running_en_low.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError, match="unparsed"):
        wakeup_running.running_figures(folder)


def test_missing_clock_column_fails(tmp_path):
    folder = folder_with(tmp_path, chopped(3e-6), chopped(3e-6))
    path = folder / "running_high.txt"
    path.write_text(path.read_text().replace("time diff cm ph1 ph2", "time diff cm ph1 phx"))
    with pytest.raises(SimulationError, match="header"):
        wakeup_running.running_figures(folder)


def test_stopped_clock_fails():
    t = time_axis()
    still = np.zeros(len(t))
    with pytest.raises(SimulationError, match="never rises"):
        wakeup_running.phase_settle_time(t, still, still, still, still, CODE)


def test_phases_that_end_alike_fail():
    t = time_axis()
    ph1, ph2 = clock()
    flat = np.full(len(t), CM)
    with pytest.raises(SimulationError, match="end alike"):
        wakeup_running.phase_settle_time(t, flat, flat, ph1, ph2, CODE)


@pytest.mark.parametrize("text, match", [("code = 127\n", "en_rise is missing"),
                                         (levels_text(-127), "not 127"),
                                         (levels_text(127, en_rise=0), "en rises at 0"),
                                         ("code = 12x7\nen_rise = 1e-6\n", "not a number")])
def test_bad_levels_fail(tmp_path, text, match):
    folder = folder_with(tmp_path, chopped(3e-6), chopped(3e-6))
    (folder / "levels_high.txt").write_text(text)
    with pytest.raises(SimulationError, match=match):
        wakeup_running.running_figures(folder)


def test_main_without_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert wakeup_running.main() == 1

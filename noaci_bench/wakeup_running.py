# ============================================================================
# wakeup_running.py    Wake-up time with the chopper clock running
# ============================================================================

import sys
from pathlib import Path

import numpy as np

from noaci_bench.ngspice import SimulationError, read_wrdata
from noaci_bench.wakeup_post import CM_BAND, NEVER, case_figures, post, side_levels

CASES   = {"ramp": "running_{side}.txt", "en": "running_en_{side}.txt"}
COLUMNS = ["diff", "cm", "ph1", "ph2"]
BLANK   = 1e-6               # s after each clock edge, while the output swings to the other phase


def clock_phases(time, ph1, ph2):
    """Phase (1, 2, or 0 between phases) of every point and the time it began."""
    high = 0.5 * max(ph1.max(), ph2.max())
    if high <= 0:
        raise SimulationError("the chopper clock never rises")
    phase = np.where(ph1 > high, 1, np.where(ph2 > high, 2, 0))
    if (phase == 1).sum() == 0 or (phase == 2).sum() == 0:
        raise SimulationError("the chopper clock never enters both phases")
    began = np.zeros(len(time))
    changes = np.flatnonzero(np.diff(phase) != 0) + 1
    began[changes] = time[changes]
    began[0] = time[0]
    began = np.maximum.accumulate(began)
    return phase, began


def final_levels(time, diff, cm, phase, read):
    """Mean output and common mode of each phase over its last read interval."""
    levels = {}
    for number in (1, 2):
        points = np.flatnonzero(read & (phase == number))
        if len(points) == 0:
            raise SimulationError(f"no settled point in phase {number}")
        gaps = np.flatnonzero(np.diff(points) > 1)
        last = points[gaps[-1] + 1:] if len(gaps) else points
        levels[number] = (float(diff[last].mean()), float(cm[last].mean()))
    return levels


def phase_settle_time(time, diff, cm, ph1, ph2, code, start=0.0, blank=BLANK):
    """Wake-up time and output LSB.

    The time runs from start until every read point stays within half an LSB of
    its phase's final value and the common mode within CM_BAND of it. The final
    values and the LSB come from the last interval of each phase. A run whose
    last point is still outside gives NEVER x its length after start.
    """
    phase, began = clock_phases(time, ph1, ph2)
    read = (phase > 0) & (time - began >= blank) & (time >= start)
    if not read.any():
        raise SimulationError(f"no settled clock phase after {start:g} s")

    # Full code moves the two phases apart by twice its step, so one unit of
    # the trim at the output is their distance over 2 x 127.
    final = final_levels(time, diff, cm, phase, read)
    lsb = abs(final[1][0] - final[2][0]) / (2 * abs(code))
    if lsb == 0:
        raise SimulationError("the two phases end alike")
    settled = np.where(phase == 1, final[1][0], final[2][0])
    settled_cm = np.where(phase == 1, final[1][1], final[2][1])
    outside = read & ((np.abs(diff - settled) > lsb / 2) | (np.abs(cm - settled_cm) > CM_BAND))

    indices = np.flatnonzero(read)
    if not outside.any():
        return float(time[indices[0]]) - start, lsb
    later = indices[indices > np.flatnonzero(outside)[-1]]
    if len(later) == 0:
        return NEVER * (float(time[-1]) - start), lsb
    return float(time[later[0]]) - start, lsb


def side_figures(folder, side):
    folder = Path(folder)
    _, levels = side_levels(folder, side, [])

    figures = {}
    for case, pattern in CASES.items():
        start = levels["en_rise"] if case == "en" else 0.0
        time, diff, cm, ph1, ph2 = read_wrdata(folder / pattern.format(side=side), COLUMNS)
        wakeup, lsb = phase_settle_time(time, diff, cm, ph1, ph2, levels["code"], start=start)
        name = f"running_{side}_us" if case == "ramp" else f"running_en_{side}_us"
        figures[name] = 1e6 * wakeup
        figures[name.replace("_us", "_lsb_mv")] = 1e3 * lsb
    return figures


def running_figures(folder):
    return case_figures(folder, "wakeup_running", side_figures, "running")


def main():
    return post("wakeup_running", running_figures)


if __name__ == "__main__":
    sys.exit(main())

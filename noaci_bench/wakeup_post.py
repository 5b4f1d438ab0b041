# ============================================================================
# wakeup_post.py    Wake-up time from the runs of benches/wakeup.sp
# ============================================================================
#
# Runs after benches/wakeup.sp in its run folder ($SIGNOFF_DIR). For each
# side of the trim (codes +127 and -127) the deck writes the held operating
# points with en high (levels_*.txt) and two transients: a supply ramp from
# 0 V (wakeup_*.txt) and en rising from the en-low operating point with the
# supply up (wakeup_en_*.txt). The wake-up time runs from the start of the
# ramp or from the en edge until the differential output stays within half an
# output LSB of its held value and the output common mode within 5 mV of its
# held value. A case whose last sample is still outside prints twice the
# run's length after its start, a time beyond its end.

import os
import sys
from pathlib import Path

import numpy as np

from noaci_bench.ngspice import SimulationError, check_log, parse_figures, read_wrdata

SIDES     = {"high": 127, "low": -127}
CM_BAND   = 5e-3             # V, output common mode against its held value
LEVELS    = ["counter", "settled", "settled_cm", "near"]
CASES     = {"ramp": "wakeup_{side}.txt", "en": "wakeup_en_{side}.txt"}
NEVER     = 2.0              # times the run's length, printed for a side that never settles


def settle_time(time, diff, cm, settled, settled_cm, band, cm_band=CM_BAND, start=0.0):
    """Time from start after which both outputs stay in their bands, or NEVER x the run after start."""
    after = time >= start
    time, diff, cm = time[after], diff[after], cm[after]
    if len(time) == 0:
        raise SimulationError(f"no samples after {start:g} s")
    outside = (np.abs(diff - settled) > band) | (np.abs(cm - settled_cm) > cm_band)
    if not outside.any():
        return float(time[0]) - start
    last = int(np.flatnonzero(outside)[-1])
    if last == len(time) - 1:
        return NEVER * (float(time[-1]) - start)
    return float(time[last + 1]) - start


def side_levels(folder, side, names):
    """The levels file of one side, with its code and en edge checked."""
    levels_path = Path(folder) / f"levels_{side}.txt"
    if not levels_path.is_file():
        raise SimulationError(f"missing {levels_path}")
    levels = parse_figures(levels_path.read_text(), ["code", "en_rise", *names])
    if levels["code"] != SIDES[side]:
        raise SimulationError(f"{levels_path}: code {levels['code']:g}, not {SIDES[side]}")
    if levels["en_rise"] <= 0:
        raise SimulationError(f"{levels_path}: en rises at {levels['en_rise']:g} s")
    return levels_path, levels


def side_figures(folder, side):
    folder = Path(folder)
    levels_path, levels = side_levels(folder, side, LEVELS)

    # one unit of the trim, read at the output; its half is the band
    lsb = abs(levels["settled"] - levels["near"])
    if lsb == 0:
        raise SimulationError(f"{levels_path}: codes {SIDES[side]} and one less read alike")

    figures = {}
    for case, pattern in CASES.items():
        start = levels["en_rise"] if case == "en" else 0.0
        time, diff, cm = read_wrdata(folder / pattern.format(side=side), ["diff", "cm"])
        wakeup = settle_time(time, diff, cm, levels["settled"], levels["settled_cm"], lsb / 2, start=start)
        name = f"wakeup_{side}_us" if case == "ramp" else f"wakeup_en_{side}_us"
        figures[name] = 1e6 * wakeup
    figures.update({
        f"lsb_{side}_mv": 1e3 * lsb,
        f"settled_{side}_mv": 1e3 * levels["settled"],
        f"counter_{side}_mv": 1e3 * levels["counter"],
        f"settled_cm_{side}_mv": 1e3 * levels["settled_cm"],
    })
    return figures


def case_figures(folder, deck, side_figures, prefix):
    """Each side's figures and the worse side of each case, from a checked run folder."""
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise SimulationError(f"missing {log}")

    # The held reads are operating points, and one that fell back to a
    # transient operating point may be wrong without an error.
    check_log(log.read_text(), deck)
    figures = {}
    for side in SIDES:
        figures.update(side_figures(folder, side))
    figures[f"{prefix}_ramp_us"] = max(figures[f"{prefix}_high_us"], figures[f"{prefix}_low_us"])
    figures[f"{prefix}_en_us"] = max(figures[f"{prefix}_en_high_us"], figures[f"{prefix}_en_low_us"])
    figures[f"{prefix}_us"] = max(figures[f"{prefix}_ramp_us"], figures[f"{prefix}_en_us"])
    return figures


def wakeup_figures(folder):
    return case_figures(folder, "wakeup", side_figures, "wakeup")


def post(deck, figures_of):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{deck}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = figures_of(folder)
    except SimulationError as error:
        print(f"{deck}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main():
    return post("wakeup", wakeup_figures)


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# wakeup_post.py    Wake-up time from the runs of benches/wakeup.sp
# ============================================================================
#
# Runs after benches/wakeup.sp in its run folder ($SIGNOFF_DIR). For each
# side of the trim (codes +127 and -127) the deck writes the supply-ramp
# transient (levels_*.txt, wakeup_*.txt) and the held operating points. The
# wake-up time is the time from the start of the supply ramp after which the
# differential output stays within half an output LSB of its held value and
# the output common mode within 5 mV of its held value. A side whose last
# sample is still outside prints twice the run's length, a time beyond its end.

import os
import sys
from pathlib import Path

import numpy as np

from noaci_bench.ngspice import SimulationError, check_log, parse_figures, read_wrdata

SIDES     = {"high": 127, "low": -127}
CM_BAND   = 5e-3             # V, output common mode against its held value
LEVELS    = ["code", "counter", "settled", "settled_cm", "near"]
NEVER     = 2.0              # times the run's length, printed for a side that never settles


def settle_time(time, diff, cm, settled, settled_cm, band, cm_band=CM_BAND):
    """First time after which both outputs stay in their bands, or NEVER x the last time."""
    outside = (np.abs(diff - settled) > band) | (np.abs(cm - settled_cm) > cm_band)
    if not outside.any():
        return float(time[0])
    last = int(np.flatnonzero(outside)[-1])
    if last == len(time) - 1:
        return NEVER * float(time[-1])
    return float(time[last + 1])


def side_figures(folder, side):
    folder = Path(folder)
    levels_path = folder / f"levels_{side}.txt"
    if not levels_path.is_file():
        raise SimulationError(f"missing {levels_path}")
    levels = parse_figures(levels_path.read_text(), LEVELS)
    if levels["code"] != SIDES[side]:
        raise SimulationError(f"{levels_path}: code {levels['code']:g}, not {SIDES[side]}")

    # one unit of the trim, read at the output; its half is the band
    lsb = abs(levels["settled"] - levels["near"])
    if lsb == 0:
        raise SimulationError(f"{levels_path}: codes {SIDES[side]} and one less read alike")
    time, diff, cm = read_wrdata(folder / f"wakeup_{side}.txt", ["diff", "cm"])
    wakeup = settle_time(time, diff, cm, levels["settled"], levels["settled_cm"], lsb / 2)
    return {
        f"wakeup_{side}_us": 1e6 * wakeup,
        f"lsb_{side}_mv": 1e3 * lsb,
        f"settled_{side}_mv": 1e3 * levels["settled"],
        f"counter_{side}_mv": 1e3 * levels["counter"],
        f"settled_cm_{side}_mv": 1e3 * levels["settled_cm"],
    }


def wakeup_figures(folder):
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise SimulationError(f"missing {log}")

    # The held reads are operating points, and one that fell back to a
    # transient operating point may be wrong without an error.
    check_log(log.read_text(), "wakeup")
    figures = {}
    for side in SIDES:
        figures.update(side_figures(folder, side))
    figures["wakeup_us"] = max(figures["wakeup_high_us"], figures["wakeup_low_us"])
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("wakeup: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = wakeup_figures(folder)
    except SimulationError as error:
        print(f"wakeup: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

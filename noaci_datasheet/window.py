# ============================================================================
# window.py    SAR tracking window against the error at the sample
# ============================================================================

from pathlib import Path

from noaci_datasheet.common import DatasheetError, banner, list_table, number, printed, relative

CORNERS  = ("tt", "slow", "fast")
LIMIT_MV = 0.8
BENCH    = "sar_window"
WINDOWS  = ("window_a_us", "window_b_us", "window_c_us")

# edges of each plate reset level in the settling_sar deck
LEVELS = {
    "vcm":   ("error1_mv", "error2_mv", "error3_mv", "error4_mv"),
    "rails": ("error5_mv", "error6_mv"),
}
LEVEL_NAMES = {"vcm": "plates at vcm", "rails": "plates at the rails"}


# ----------------------------------------------------------------------------
# Sweep runs
# ----------------------------------------------------------------------------

def corner_of(folder):
    corner = folder.name.split("_")[0].split("-")[0]
    if corner not in CORNERS:
        raise DatasheetError(f"{folder}: run folder of no known corner")
    return corner


def read_sweep(runs, windows=None, bench=BENCH):
    """{level: {corner: {window in us: worst error over the level's edges in mV}}}, every window at every corner."""
    folders = sorted(path.parent for path in (Path(runs) / "spec" / bench).glob("*/run.log"))
    if not folders:
        raise DatasheetError(f"{runs}: no run of {bench}")

    edges = [edge for level in LEVELS.values() for edge in level]
    sweep = {level: {} for level in LEVELS}
    for folder in folders:
        figures = printed(folder / "run.log", [*WINDOWS, *edges])
        window = figures[WINDOWS[0]]
        if any(abs(figures[name] - window) > 1e-9 for name in WINDOWS[1:]):
            raise DatasheetError(f"{folder}: windows of "
                                 + ", ".join(f"{figures[name]:g}" for name in WINDOWS)
                                 + " us differ, so the run is not one of the window sweep")
        corner = corner_of(folder)
        window = round(window, 6)
        for level, names in LEVELS.items():
            points = sweep[level].setdefault(corner, {})
            if window in points:
                raise DatasheetError(f"{folder}: a second run at {window:g} us")
            points[window] = max(figures[name] for name in names)

    missing = [corner for corner in CORNERS if corner not in sweep["vcm"]]
    if missing:
        raise DatasheetError(f"{runs}: no sweep at {', '.join(missing)}")
    for corner in CORNERS if windows else ():
        if lost := sorted(set(round(window, 6) for window in windows) - set(sweep["vcm"][corner])):
            raise DatasheetError(f"{runs}: no run at {', '.join(f'{window:g}' for window in lost)} us at {corner}")
    return sweep


def parse_windows(text):
    """Microseconds from a list such as 0.5u,1u."""
    try:
        return [float(item.strip().removesuffix("u")) for item in text.split(",")]
    except ValueError:
        raise DatasheetError(f"windows {text!r} are not a list of microseconds such as 0.5u,1u") from None


def shortest_window(points, limit=LIMIT_MV):
    """Shortest swept window from which every longer one meets the limit, or None."""
    shortest = None
    for window in sorted(points, reverse=True):
        if points[window] > limit:
            break
        shortest = window
    return shortest


# ----------------------------------------------------------------------------
# Plot and table
# ----------------------------------------------------------------------------

def plot(sweep, path, netlist):
    from noaci_datasheet.plots import figure, save
    fig, (axis,) = figure()
    for level, style in (("vcm", "-"), ("rails", "--")):
        for index, corner in enumerate(CORNERS):
            points = sweep[level][corner]
            windows = sorted(points)
            axis.semilogy(windows, [points[window] for window in windows], marker="o", ms=3, lw=0.8,
                          ls=style, color=f"C{index}", label=f"{corner}, {LEVEL_NAMES[level]}")
    axis.axhline(LIMIT_MV, color="k", lw=0.8, ls=":", label=f"{LIMIT_MV:g} mV")
    axis.set_xlabel("tracking window (us)")
    axis.set_ylabel("error at the sample (mV)")
    save(fig, path, f"Error at the sample instant against the SAR's tracking window, {netlist}")


def table(sweep, runs):
    rows = []
    for corner in CORNERS:
        row = [corner]
        for level in LEVELS:
            shortest = shortest_window(sweep[level][corner])
            row.append("none swept" if shortest is None else f"{shortest:g}")
        for window in (1.0, 2.0):
            for level in LEVELS:
                points = sweep[level][corner]
                row.append(number(points[window], 3) if window in points else "not run")
        rows.append(row)
    lines = banner("sar_window.rst", "noaci_datasheet/window.py (make sar-window)")
    lines += [f"The figures come from the window sweep in {relative(runs)}.", ""]
    lines += list_table(["Corner", "Shortest window, plates at vcm (us)", "Shortest window, plates at the rails (us)",
                         "At 1 us, plates at vcm (mV)", "At 1 us, plates at the rails (mV)",
                         "At 2 us, plates at vcm (mV)", "At 2 us, plates at the rails (mV)"], rows)
    return "\n".join(lines) + "\n"


def build(runs, out, windows, netlist="extracted core"):
    sweep = read_sweep(runs, parse_windows(windows))
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    plot(sweep, out / "sar_window.png", netlist)
    (out / "sar_window.rst").write_text(table(sweep, runs))
    return sweep

# ============================================================================
# modes.py    Range and power-down tables of the datasheet
# ============================================================================

import math
import re
from pathlib import Path

from noaci_bench.ngspice import NUMBER
from noaci_datasheet.common import DatasheetError, banner, list_table, number, relative, run_folder

CORNERS = ("tt", "slow", "fast")
LOGS    = ("run.log", "post.log", "command.log")

# bench, printed figure, description, unit
FIGURES = [
    ("gain",           "gain_db",        "Gain, range low",                                       "dB"),
    ("gain",           "gain2_db",       "Gain, range high",                                      "dB"),
    ("gain",           "cm2_mv",         "Output common mode against vcm, range high",            "mV"),
    ("stability",      "dm2_pm_deg",     "Differential phase margin, range high",                 "deg"),
    ("stability",      "dm2_ugf_khz",    "Differential crossover, range high",                    "kHz"),
    ("range_settling", "error_mv",       "Error 9.5 us after a range change, worse direction",    "mV"),
    ("trim",           "offset2_uv",     "Residual offset, range high, largest of the samples",   "uV"),
    ("model",          "gain2_db",       "Model gain, range high",                                "dB"),
    ("model",          "error2_pct",     "Model against transistors, range high, 47.5 mV bridge", "%"),
    ("powerdown",      "idd_ua",         "Supply current, en low",                                "uA"),
    ("powerdown",      "ibp_na",         "Current into inp from the bridge, en low",              "nA"),
    ("powerdown",      "ibn_na",         "Current into inn from the bridge, en low",              "nA"),
    ("powerdown",      "dout_mv",        "Largest outp - outn, en low",                           "mV"),
    ("wakeup",         "wakeup_en_us",   "Wake-up after en rises",                                "us"),
    ("wakeup",         "wakeup_ramp_us", "Wake-up after a 10 us supply ramp",                     "us"),
]


# ----------------------------------------------------------------------------
# Printed figures of a run
# ----------------------------------------------------------------------------

def log_values(text, name, path):
    # A meas line carries its window or instant after the value (from= to= or at=).
    values = []
    for rest in re.findall(rf"^\s*{re.escape(name)}\s*=(.*)$", text, re.MULTILINE):
        match = re.fullmatch(rf"\s*({NUMBER})(?:\s+(?:at|from|to)=\s*{NUMBER})*\s*", rest)
        if not match or not math.isfinite(float(match.group(1))):
            raise DatasheetError(f"{path}: figure {name} is not a number: {rest.strip()!r}")
        values.append(float(match.group(1)))
    return values


def folder_figure(folder, name):
    logs = [folder / log for log in LOGS if (folder / log).is_file()]
    if not logs:
        raise DatasheetError(f"{folder}: no log of a run")
    values = [value for log in logs for value in log_values(log.read_text(), name, log)]
    if len(values) != 1:
        raise DatasheetError(f"{folder}: figure {name} is printed {len(values)} times in its logs")
    return values[0]


def bench_figure(spec_folder, bench, corner, name):
    """A figure of one corner; with samples, the one of largest magnitude and its sample."""
    base = Path(spec_folder) / bench
    if (base / corner).is_dir():
        return folder_figure(base / corner, name), corner
    samples = {}
    for folder in base.glob(f"{corner}_sample_*"):
        number_ = folder.name.rpartition("_")[2]
        if not number_.isdigit():
            raise DatasheetError(f"{folder}: run folder of no sample")
        samples[int(number_)] = folder
    if not samples:
        raise DatasheetError(f"{spec_folder}: no run of {bench} at {corner}")
    count = len(samples)
    if sorted(samples) != list(range(1, count + 1)):
        raise DatasheetError(f"{base}: samples {sorted(samples)} at {corner}, not 1 to {count}")
    values = [(folder_figure(samples[k], name), f"{corner} sample {k} of {count}") for k in samples]
    return max(values, key=lambda entry: abs(entry[0]))


def corner_figures(spec_folder):
    return {(bench, name): {corner: bench_figure(spec_folder, bench, corner, name)
                            for corner in CORNERS}
            for bench, name, _, _ in FIGURES}


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def truth_rows(figures, supply, supply_range2):
    def typical(bench, name):
        return number(figures[(bench, name)]["tt"][0])

    return [
        ["low", "high", f"100 (40 dB), {typical('gain', 'gain_db')} dB",
         f"{number(supply)} uA", "driven, common mode at vcm"],
        ["high", "high", f"10 (20 dB), {typical('gain', 'gain2_db')} dB",
         f"{number(supply_range2)} uA", "driven, common mode at vcm"],
        ["either", "low", "none, every block off", f"{typical('powerdown', 'idd_ua')} uA",
         f"joined, {typical('powerdown', 'dout_mv')} mV apart"],
    ]


def corner_rows(figures):
    rows = []
    for bench, name, about, unit in FIGURES:
        cells = []
        for corner in CORNERS:
            value, where = figures[(bench, name)][corner]
            cells.append(number(value) if where == corner else
                         f"{number(value)} ({where.removeprefix(corner + ' ')})")
        rows.append([about, unit, *cells, f"{bench}.{name}"])
    return rows


def modes_tables(spec_folder, runs, run):
    spec_folder = Path(spec_folder)
    figures = corner_figures(spec_folder)
    supply = folder_figure(spec_folder / "supply" / "tt", "idd_ua")
    supply_range2 = folder_figure(run_folder(runs, "supply", "tt_rng0_1*"), "idd_ua")
    truth = list_table(["range", "en", "Gain at tt", "Supply current at tt", "Outputs"],
                       truth_rows(figures, supply, supply_range2), [10, 8, 26, 18, 26])
    corners = list_table(["Figure", "Unit", *CORNERS, "Bench figure"], corner_rows(figures),
                         [40, 8, 10, 10, 10, 20])
    source = f"{run} and {relative(runs)}"
    return {
        "truth.rst": "\n".join([*banner("truth.rst", f"noaci_datasheet/modes.py from {source}"),
                                *truth, ""]),
        "modes.rst": "\n".join([*banner("modes.rst", f"noaci_datasheet/modes.py from {run}"),
                                *corners, ""]),
    }

# ============================================================================
# datasheet.py    Datasheet tables and plots from sign-off runs
# ============================================================================

import argparse
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from noaci_datasheet import modes, plots, window
from noaci_datasheet.common import (ROOT, TRIM_SAMPLE, DatasheetError, banner, list_table, number,
                                    printed, read_values, relative)

CONFIG = "signoff/noaci.toml"
PENDING = "signoff/pending"
SOURCE = "extracted core"
MODEL_SOURCE = "model, from block runs on the extracted core"


# ----------------------------------------------------------------------------
# Specification rows
# ----------------------------------------------------------------------------

@dataclass
class Spec:
    name: str
    about: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool
    corners: list
    figure: str = ""

    def limit_text(self):
        if self.low is not None and self.high is not None:
            return f"{number(self.low)} to {number(self.high)} {self.unit}"
        if self.low is not None:
            return f"at least {number(self.low)} {self.unit}"
        return f"at most {number(self.high)} {self.unit}"

    def margin(self, value):
        low = value - self.low if self.low is not None else math.inf
        high = self.high - value if self.high is not None else math.inf
        return min(low, high)


def load_config(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing configuration {path}")
    with path.open("rb") as handle:
        config = tomllib.load(handle)
    merged = {"spec": [], "corner": [], "bench": []}
    included = load_config(ROOT / config["include"]) if "include" in config else merged
    return {key: included[key] + config.get(key, []) for key in merged}


# project rows that the table prints right under a row of the specification
BESIDE = {"ripple_cm_range": "ripple"}


def specs(config):
    corners = [corner["name"] for corner in config["corner"]]
    rows = []
    for entry in config["spec"]:
        if "min" not in entry and "max" not in entry:
            raise DatasheetError(f"row {entry['name']} has no limit")
        rows.append(Spec(entry["name"], entry.get("about", ""), entry.get("unit", ""),
                         entry.get("min"), entry.get("max"), bool(entry.get("stretch")),
                         entry.get("corners", corners), entry.get("figure", "")))
    for name, anchor in BESIDE.items():
        names = [row.name for row in rows]
        if name not in names or anchor not in names:
            raise DatasheetError(f"row {name} or {anchor} is not in the configuration")
        row = rows.pop(names.index(name))
        rows.insert([row.name for row in rows].index(anchor) + 1, row)
    return rows


def pending_rows(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing {path}")
    text = path.read_text()
    return {match.group(1) for match in re.finditer(r"^noaci:spec:(\S+)", text, re.MULTILINE)}


# ----------------------------------------------------------------------------
# Values of a run
# ----------------------------------------------------------------------------

@dataclass
class Summary:
    spec: Spec
    worst: float | None = None
    where: str = ""
    margin: float | None = None
    least: float | None = None
    greatest: float | None = None
    count: int = 0

    @property
    def status(self):
        if self.worst is None:
            return "open, no figure (signoff/pending)"
        state = "met" if self.margin >= 0 else "missed"
        return f"{state} (stretch)" if self.spec.stretch else state


def summarise(rows, values, pending=frozenset()):
    known = {spec.name for spec in rows}
    unknown = sorted(set(values) - known)
    if unknown:
        raise DatasheetError(f"values of rows that the configuration lacks: {', '.join(unknown)}")

    summaries = []
    for spec in rows:
        entries = values.get(spec.name, [])
        if not entries:
            if spec.name not in pending:
                raise DatasheetError(f"row {spec.name} has no figure and is not pending")
            summaries.append(Summary(spec))
            continue
        for where, _, unit in entries:
            if unit != spec.unit:
                raise DatasheetError(f"row {spec.name} at {where}: unit {unit}, not {spec.unit}")
        places = {where.split()[0] for where, _, _ in entries}
        missing = [corner for corner in spec.corners if corner not in places]
        if missing:
            raise DatasheetError(f"row {spec.name} has no figure at {', '.join(missing)}")
        where, worst, _ = min(entries, key=lambda entry: spec.margin(entry[1]))
        numbers = [entry[1] for entry in entries]
        summaries.append(Summary(spec, worst, where, spec.margin(worst),
                                 min(numbers), max(numbers), len(entries)))
    return summaries


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def characteristics_table(summaries, run):
    rows = []
    for summary in summaries:
        spec = summary.spec
        if summary.worst is None:
            rows.append([f"{spec.about} ({spec.name})", spec.limit_text(), "", "", "", "", "", summary.status])
            continue
        unit = spec.unit
        spread = "" if summary.count == 1 else (
            f"{number(summary.least)} to {number(summary.greatest)} {unit} ({summary.count} runs)")
        rows.append([f"{spec.about} ({spec.name})", spec.limit_text(),
                     f"{number(summary.worst)} {unit}", summary.where,
                     f"{number(summary.margin, 3)} {unit}", spread,
                     MODEL_SOURCE if spec.figure.startswith("model.") else SOURCE, summary.status])
    header = ["Row", "Limit", "Worst", "Where", "Margin", "Range", "Source", "Status"]
    return "\n".join([*banner("characteristics.rst", f"noaci_datasheet/datasheet.py from {run}"),
                      *list_table(header, rows, [30, 12, 10, 10, 9, 16, 7, 6]), ""])


def run_name(folder):
    report = Path(folder) / "report.json"
    if not report.is_file():
        raise DatasheetError(f"missing {report}")
    try:
        data = json.loads(report.read_text())
        verdict, version, name = data["verdict"], data["version"], data["name"]
    except (ValueError, KeyError) as error:
        raise DatasheetError(f"{report}: unreadable ({error})") from None
    return f"{relative(folder)} (signoff {version} run of {name}, verdict {verdict})"


# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------

def trimmed_code(spec_folder):
    log = Path(spec_folder) / "trim" / f"tt_sample_{TRIM_SAMPLE}" / "command.log"
    return int(printed(log, ["code"])["code"])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def build(arguments):

    signoff = Path(arguments.signoff)
    spec_folder = signoff / "spec"
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    # characteristics, written last
    rows = specs(load_config(ROOT / arguments.config))
    summaries = summarise(rows, read_values(spec_folder / "values.csv"), pending_rows(ROOT / PENDING))
    table = characteristics_table(summaries, run_name(signoff))

    # modes, curves and model
    tables = modes.modes_tables(spec_folder, Path(arguments.modes), run_name(signoff))
    code = trimmed_code(spec_folder)
    plots.build_all(spec_folder, Path(arguments.runs), Path(arguments.phase), code, out)
    for name, text in tables.items():
        (out / name).write_text(text)
    (out / "characteristics.rst").write_text(table)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m noaci_datasheet")
    parser.add_argument("command", choices=["build", "code", "window"])
    parser.add_argument("--signoff", default="build/signoff/noaci")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--runs", default="build/datasheet/runs")
    parser.add_argument("--phase", default="build/datasheet/phase")
    parser.add_argument("--modes", default="build/datasheet/modes")
    parser.add_argument("--out", default="doc/datasheet")
    parser.add_argument("--windows", default="", help="tracking windows of the sweep, such as 0.5u,1u")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "code":
            print(trimmed_code(Path(arguments.signoff) / "spec"))
        elif arguments.command == "window":
            window.build(arguments.runs, arguments.out, arguments.windows)
        else:
            build(arguments)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0

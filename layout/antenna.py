# ============================================================================
# antenna.py    The kit's antenna deck on every GDS, one line each
# ============================================================================

import argparse
import math
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
DECK = Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
TIMEOUT = 600

# the cumulative ratio that each layer's rule compares (Ant.b/e for metals, Ant.d/f for vias)
CUMULATIVE = {"Metal1": "m1_ratio", "Metal2": "sum_m1_m2", "Metal3": "sum_m1_m3", "Metal4": "sum_m1_m4",
              "Metal5": "sum_m1_m5", "TopMetal1": "sum_m1_tm1", "TopMetal2": "sum_m1_tm2",
              "Via1": "sum_v1", "Via2": "sum_v1_v2", "Via3": "sum_v1_v3", "Via4": "sum_v1_v4",
              "TopVia1": "sum_v1_tv1", "TopVia2": "sum_v1_tv2"}


class AntennaError(Exception):
    pass


def read_report(path):
    """Gates over a limit and the worst cumulative ratio (with its rule) of one antenna report."""
    path = Path(path)
    if not path.is_file():
        raise AntennaError(f"no report {path}")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as error:
        raise AntennaError(f"unreadable report {path}: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None or root.find("categories") is None:
        raise AntennaError(f"{path} is not a KLayout report database")

    gates, worst_rule, worst_rank = set(), None, None
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if not rule:
            raise AntennaError(f"{path}: an item without a rule")
        values, polygon = {}, None
        for value in item.iter("value"):
            text = (value.text or "").strip()
            if text.startswith("polygon:"):
                polygon = text
            elif text.startswith("[#"):
                name, _, rest = text[2:].partition("]")
                number = rest.partition(":")[2]
                try:
                    values[name] = float(number)
                except ValueError:
                    raise AntennaError(f"{path}: {rule} has an unreadable {name}: {text!r}") from None
        gates.add((item.findtext("cell"), polygon if polygon is not None else f"{rule}#{len(gates)}"))
        layer = rule.partition("_")[2]
        key = CUMULATIVE.get(layer)
        if key is not None and rule.startswith(("Ant.b_", "Ant.e_", "Ant.d_", "Ant.f_")):
            if key not in values or not math.isfinite(values[key]):
                raise AntennaError(f"{path}: {rule} has no {key}")
            # equal ratios on higher layers name the lowest, whatever the report's order
            rank = (values[key], -list(CUMULATIVE).index(layer))
            if worst_rank is None or rank > worst_rank:
                worst_rule, worst_rank = rule, rank
    return len(gates), None if worst_rank is None else worst_rank[0], worst_rule


def run_deck(gds, run_dir, deck=DECK):
    """Runs the kit's antenna deck on one thread and returns its report's path."""
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    command = [sys.executable, str(deck), f"--path={gds}", "--antenna_only", "--density_thr=1",
               f"--run_dir={run_dir}"]
    try:
        with open(run_dir / "deck.log", "w") as log:
            code = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, timeout=TIMEOUT).returncode
    except (OSError, subprocess.TimeoutExpired) as error:
        raise AntennaError(f"the deck did not run: {error}") from None
    if code not in (0, 1):
        raise AntennaError(f"the deck exited {code}; see {run_dir / 'deck.log'}")
    reports = sorted(run_dir.glob("*_antenna.lyrdb"))
    if len(reports) != 1:
        raise AntennaError(f"the deck exited {code} and left {len(reports)} reports in {run_dir}")
    return code, reports[0]


def check(gds, run_dir, deck=DECK):
    """One line for one GDS, and whether it is clean."""
    try:
        code, report = run_deck(gds, run_dir, deck)
        gates, worst, rule = read_report(report)
    except AntennaError as error:
        return f"{gds}: FAIL, {error}", False
    if gates == 0:
        if code != 0:
            return f"{gds}: FAIL, the deck exited {code} with no violation in {report}", False
        return f"{gds}: clean", True
    ratio = "" if worst is None else f", worst cumulative ratio {worst:.0f} ({rule})"
    return f"{gds}: {gates} gate{'s' if gates != 1 else ''} over the limit{ratio}", False


def layouts(paths):
    found = []
    for path in map(Path, paths):
        found += sorted(path.rglob("*.gds")) if path.is_dir() else [path]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="the kit's antenna deck on every GDS")
    parser.add_argument("paths", nargs="+", help="GDS files or folders holding them")
    parser.add_argument("--deck", default=str(DECK), help="the kit's run_drc.py")
    parser.add_argument("--out", default="build/antenna", help="run folders, one for each GDS")
    args = parser.parse_args(argv)

    files = layouts(args.paths)
    if not files:
        print(f"antenna: FAIL, no GDS under {' '.join(args.paths)}")
        return 1
    clean = True
    for gds in files:
        if not gds.is_file():
            print(f"{gds}: FAIL, no such GDS")
            clean = False
            continue
        run_dir = Path(args.out) / "_".join(part for part in gds.with_suffix("").parts if part not in ("/", ".", ".."))
        line, ok = check(gds, run_dir, Path(args.deck))
        print(line, flush=True)
        clean = clean and ok
    return 0 if clean else 1


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# test_held_reads.py    Held operating points refuse the transient fallback
# ============================================================================

import re
import subprocess
from pathlib import Path

import pytest

from noaci_bench import ngspice
from noaci_bench.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
GUARD = "optran 1 1 1 0 0 0"
OP_LINE = re.compile(r"^\s*op\s*$")


def _control(path):
    lines = path.read_text().splitlines()
    start = lines.index(".control")
    return lines[start + 1:lines.index(".endc", start)]


def test_every_bench_with_an_operating_point_turns_the_fallback_off():
    decks = [path for path in sorted((ROOT / "benches").glob("*.sp"))
             if ".control" in path.read_text().splitlines()
             and any(OP_LINE.match(line) for line in _control(path))]
    assert {path.name for path in decks} >= {"dnl.sp", "span.sp", "wakeup.sp"}
    for path in decks:
        control = _control(path)
        first_op = next(k for k, line in enumerate(control) if OP_LINE.match(line))
        assert GUARD in control[:first_op], path.name


FORCED = "option noopiter gminsteps=0 srcsteps=0"


def _run(tmp_path, guard, forced=True):
    deck = (CASES / "held_op_fallback.sp").read_text().replace("GUARD", guard)
    if not forced:
        deck = deck.replace(FORCED, "")
    path = tmp_path / "held.sp"
    path.write_text(deck)
    completed = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, text=True,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    return completed.stdout


def test_without_the_guard_the_fallback_prints_a_figure(tmp_path):
    # the case the guard is for: a point found only by the transient method
    text = _run(tmp_path, "")
    assert re.search(r"transient op started", text, re.IGNORECASE)
    assert re.search(r"^held = ", text, re.MULTILINE)
    with pytest.raises(SimulationError, match="Transient op started"):
        ngspice.check_log(text, "held")


def test_with_the_guard_a_forced_operating_point_prints_no_figure(tmp_path):
    text = _run(tmp_path, GUARD)
    assert not re.search(r"transient op started", text, re.IGNORECASE)
    assert not re.search(r"^held = ", text, re.MULTILINE)
    with pytest.raises(SimulationError):
        ngspice.check_log(text, "held")


def test_the_guard_keeps_the_usual_methods(tmp_path):
    text = _run(tmp_path, GUARD, forced=False)
    ngspice.check_log(text, "held")
    held = ngspice.parse_figures(text, ["held"])["held"]
    assert held == pytest.approx(0.63, abs=0.01)

# ============================================================================
# test_held_reads.py    Held operating points, stepped and without fallback
# ============================================================================

import re
import subprocess
from pathlib import Path

import pytest

from noaci_bench import held, ngspice
from noaci_bench.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
GUARD = "optran 1 1 1 0 0 0"
# op, and the DC sweep within which the held points are stepped
OP_LINE = re.compile(r"^\s*(op|dc\s.*)$")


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


# ----------------------------------------------------------------------------
# Operating points stepped within one sweep
# ----------------------------------------------------------------------------

LOADS = """* divider and diode load
vsource top 0 dc 1
vbias bias 0 dc 0.2
rupper top middle 1k
rlower middle 0 3k
rfeed bias anode 1k
dload anode 0 dmod
.model dmod d is=1e-14
.options reltol=1e-4
vsweep sweep 0 dc 0
.end
"""

LEVELS = {"vsource": 1.0, "vbias": 0.2}
PROBE = ["let middle = v(middle)[last]", "let anode = v(anode)[last]",
         "print middle", "print anode"]


def _held(text):
    return ngspice.parse_figures(text, ["middle", "anode"])


def test_sweep_moves_a_divider_both_ways(tmp_path):
    with ngspice.Session(LOADS, "loads", tmp_path) as session:
        sweep = held.HeldSweep(session, LEVELS, ["middle", "anode"])
        assert _held(sweep.read(PROBE))["middle"] == pytest.approx(0.75, rel=1e-9)
        sweep.move({"vsource": 2.0})
        assert _held(sweep.read(PROBE))["middle"] == pytest.approx(1.5, rel=1e-9)
        sweep.move({"vsource": 1.0})
        assert _held(sweep.read(PROBE))["middle"] == pytest.approx(0.75, rel=1e-9)
        assert sweep.points == held.FIRST_POINTS + 2 * len(held.RAMP)
    # every point by Newton from the one before, none by stepping from nothing
    assert "gmin stepping" not in (tmp_path / "loads.log").read_text()


def test_sweep_point_equals_the_operating_point(tmp_path):
    # a diode from 0.2 to 3 V of feed, against op from nothing at 3 V
    op = tmp_path / "op"
    op.mkdir()
    text = ngspice.run(LOADS.replace("vbias bias 0 dc 0.2", "vbias bias 0 dc 3").replace(
        "vsweep sweep 0 dc 0\n.end\n", ".control\nop\nprint v(anode)\n.endc\n.end\n"), "op", op)
    expected = ngspice.parse_figures(text, ["v(anode)"])["v(anode)"]
    with ngspice.Session(LOADS, "loads", tmp_path) as session:
        sweep = held.HeldSweep(session, LEVELS, ["middle", "anode"])
        start = _held(sweep.read(PROBE))["anode"]
        sweep.move({"vbias": 3.0})
        anode = _held(sweep.read(PROBE))["anode"]
    assert start < 0.21 and 0.6 < expected < 0.8
    assert anode == pytest.approx(expected, abs=1e-7)


class CommandLog:
    name = "log"

    def __init__(self):
        self.blocks = []

    def command(self, lines):
        self.blocks.append(list(lines))
        return ""


def test_sweep_steps_only_the_moved_sources():
    session = CommandLog()
    sweep = held.HeldSweep(session, LEVELS, ["middle"])
    first = session.blocks[0]
    assert first[0] == GUARD
    assert first[1:] == ["save sweep middle", "stop after 2", "dc vsweep 0 100000 1"]

    sweep.move({"vsource": 3.0, "vbias": 0.2})
    block = session.blocks[1]
    assert block.count("step") == len(held.RAMP)
    altered = [line for line in block if line != "step"]
    assert all(line.startswith("alter vsource dc=") for line in altered)
    values = [float(line.split("=")[1]) for line in altered]
    assert values == pytest.approx([1.0 + 2.0 * fraction for fraction in held.RAMP])
    assert values[-2:] == [3.0, 3.0]
    assert values == sorted(values)
    assert sweep.levels == {"vsource": 3.0, "vbias": 0.2}

    sweep.move({"vsource": 3.0})
    assert len(session.blocks) == 2


def test_ramp_takes_the_target_twice_and_steps_finely_at_half():
    assert held.RAMP[-2:] == (1.0, 1.0)
    assert list(held.RAMP) == sorted(held.RAMP)
    near_half = [b - a for a, b in zip(held.RAMP, held.RAMP[1:]) if 0.47 <= a and b <= 0.53]
    assert len(near_half) == 4 and max(near_half) < 0.021


def test_sweep_fails_on_a_source_it_does_not_hold():
    sweep = held.HeldSweep(CommandLog(), LEVELS, ["middle"])
    with pytest.raises(ValueError, match="vnokit"):
        sweep.move({"vnokit": 1.0})


NO_POINT = """* a load with no operating point once enabled
ven en 0 dc 0
rload out 0 1k
bload out 0 i = v(en) * (v(out) < 0.5 ? -1m : 1m)
vsweep sweep 0 dc 0
.end
"""


def test_a_point_without_an_operating_point_fails(tmp_path):
    with ngspice.Session(NO_POINT, "nopoint", tmp_path) as session:
        sweep = held.HeldSweep(session, {"ven": 0.0}, ["out"])
        with pytest.raises(SimulationError, match="nopoint"):
            sweep.move({"ven": 1.0})
    log = (tmp_path / "nopoint.log").read_text()
    assert not re.search(r"transient op started", log, re.IGNORECASE)


def test_a_point_the_sweep_did_not_take_fails(tmp_path):
    with ngspice.Session(LOADS, "loads", tmp_path) as session:
        sweep = held.HeldSweep(session, LEVELS, ["middle", "anode"])
        session.command(["step"])
        with pytest.raises(SimulationError, match="3 points where 2"):
            sweep.read(PROBE)


def test_dnl_deck_steps_its_pins_as_the_command_benches_do():
    control = _control(ROOT / "benches" / "dnl.sp")
    (line,) = [line for line in control if line.strip().startswith("foreach fraction")]
    assert tuple(float(value) for value in line.split()[2:]) == held.RAMP
    assert "dc vsweep 0 100000 1" in [line.strip() for line in control]

# ============================================================================
# test_antenna.py    make antenna: the kit's antenna deck and its report
# ============================================================================

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "antenna.py"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KLAYOUT_PATH = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout"


def load_script():
    spec = importlib.util.spec_from_file_location("antenna", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


antenna = load_script()


def run_script(*args, cwd):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], cwd=cwd,
                            capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout.strip().splitlines()


# ----------------------------------------------------------------------------
# Through the kit's deck
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    out = tmp_path_factory.mktemp("antenna_cases")
    env = dict(os.environ, KLAYOUT_PATH=os.environ.get("KLAYOUT_PATH", str(KLAYOUT_PATH)))
    subprocess.run(["klayout", "-zz", "-r", str(CASES / "antenna_wire.py"), "-rd", f"out={out}"],
                   env=env, check=True, capture_output=True, timeout=120)
    return out


def test_long_wire_on_a_small_gate_fails(cases, tmp_path):
    code, lines = run_script(cases / "wire.gds", "--out", tmp_path / "runs", cwd=tmp_path)
    assert code == 1
    assert len(lines) == 1
    # 100 um^2 of Metal3 over a 0.25 um^2 gate, plus its Metal1 and Metal2: 402
    assert lines[0].startswith(f"{cases / 'wire.gds'}: 1 gate over the limit, worst cumulative ratio ")
    ratio = float(lines[0].split("ratio ")[1].split()[0])
    assert 390 < ratio < 415
    assert "(Ant.b_Metal3)" in lines[0]


def test_mended_twin_with_a_dantenna_passes(cases, tmp_path):
    code, lines = run_script(cases / "mended.gds", "--out", tmp_path / "runs", cwd=tmp_path)
    assert (code, lines) == (0, [f"{cases / 'mended.gds'}: clean"])


# ----------------------------------------------------------------------------
# Reading a report
# ----------------------------------------------------------------------------

def test_known_report():
    # six items on three gates; Ant.b_Metal3 of the second gate is the worst cumulative ratio
    gates, worst, rule = antenna.read_report(CASES / "antenna_known.lyrdb")
    assert gates == 3
    assert worst == pytest.approx(346.105889209, rel=1e-6)
    assert rule == "Ant.b_Metal3"


def test_worst_ratio_in_either_order(tmp_path):
    text = (CASES / "antenna_known.lyrdb").read_text()
    head, _, rest = text.partition("<items>")
    body, _, tail = rest.partition("</items>")
    items = re.findall(r"<item>.*?</item>", body, re.DOTALL)
    reversed_report = tmp_path / "reversed.lyrdb"
    reversed_report.write_text(head + "<items>" + "".join(reversed(items)) + "</items>" + tail)
    assert antenna.read_report(reversed_report) == antenna.read_report(CASES / "antenna_known.lyrdb")


def test_missing_report_fails(tmp_path):
    with pytest.raises(antenna.AntennaError, match="no report"):
        antenna.read_report(tmp_path / "absent.lyrdb")


def test_garbled_report_fails(tmp_path):
    text = (CASES / "antenna_known.lyrdb").read_text()
    cut = tmp_path / "cut.lyrdb"
    cut.write_text(text[: len(text) // 2])
    with pytest.raises(antenna.AntennaError, match="unreadable report"):
        antenna.read_report(cut)
    other = tmp_path / "other.lyrdb"
    other.write_text("<?xml version='1.0'?><report/>\n")
    with pytest.raises(antenna.AntennaError, match="not a KLayout report"):
        antenna.read_report(other)
    bad_value = tmp_path / "value.lyrdb"
    bad_value.write_text(text.replace("float: 346.105889209", "float: many", 1))
    with pytest.raises(antenna.AntennaError, match="unreadable sum_m1_m3"):
        antenna.read_report(bad_value)


def test_missing_gds_fails(tmp_path):
    code, lines = run_script(tmp_path, cwd=tmp_path)
    assert code == 1 and lines == [f"antenna: FAIL, no GDS under {tmp_path}"]
    code, lines = run_script(tmp_path / "absent.gds", cwd=tmp_path)
    assert code == 1 and lines == [f"{tmp_path / 'absent.gds'}: FAIL, no such GDS"]


def test_deck_that_cannot_run_fails(tmp_path):
    gds = tmp_path / "any.gds"
    gds.write_bytes(b"")
    code, lines = run_script(gds, "--deck", tmp_path / "no_deck.py", "--out", tmp_path / "runs", cwd=tmp_path)
    assert code == 1 and lines[0].startswith(f"{gds}: FAIL, the deck exited 2")


def fake_deck(tmp_path, code, report=None):
    # a stand-in for run_drc.py: it copies a report into --run_dir, if given one, and exits with code
    deck = tmp_path / "deck.py"
    copy = "" if report is None else (f"import shutil\nrun_dir = [a for a in sys.argv if a.startswith('--run_dir=')][0][10:]\n"
                                      f"shutil.copy({str(report)!r}, run_dir + '/any_any_antenna.lyrdb')\n")
    deck.write_text(f"import sys\n{copy}sys.exit({code})\n")
    gds = tmp_path / "any.gds"
    gds.write_bytes(b"")
    return run_script(gds, "--deck", deck, "--out", tmp_path / "runs", cwd=tmp_path)


def test_deck_that_leaves_no_report_fails(tmp_path):
    # exit 1 is also the kit's code for its own errors, so it counts as a verdict only with a report
    code, lines = fake_deck(tmp_path, 1)
    assert code == 1 and lines[0].startswith(f"{tmp_path / 'any.gds'}: FAIL, the deck exited 1 and left 0 reports")


def test_report_outweighs_exit_code(tmp_path):
    code, lines = fake_deck(tmp_path, 0, CASES / "antenna_known.lyrdb")
    assert code == 1
    assert lines == [f"{tmp_path / 'any.gds'}: 3 gates over the limit, worst cumulative ratio 346 (Ant.b_Metal3)"]

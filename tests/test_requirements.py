# ============================================================================
# test_requirements.py    Packages of build/venv against the imports
# ============================================================================

import ast
import os
import re
import sys
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
CASES   = Path(__file__).parent / "cases" / "requirements"
FOLDERS = ["noaci", "noaci_bench", "noaci_datasheet", "layout", "cells", "tests"]
DECK    = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
           / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py")

# imports that build/venv need not hold
ELSEWHERE = {
    "pya":        "KLayout's own interpreter runs the layout scripts",
    "matplotlib": "the datasheet targets install it",
    "PIL":        "matplotlib brings it",
}


def read_requirements(path):
    """Return {package: version} of a requirements file that pins every line."""
    pins = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.partition("#")[0].strip()
        if not line:
            continue
        match = re.fullmatch(r"([A-Za-z0-9][A-Za-z0-9_.-]*)==([0-9][A-Za-z0-9.]*)", line)
        if match is None:
            raise ValueError(f"{path}:{number}: not a pinned package: {line!r}")
        pins[match[1].lower()] = match[2]
    if not pins:
        raise ValueError(f"{path}: no packages")
    return pins


def outside_imports(files, local):
    """Return the top-level modules that the files import from outside the standard library and local."""
    found = set()
    for path in files:
        try:
            tree = ast.parse(Path(path).read_text(), str(path))
        except SyntaxError as error:
            raise ValueError(f"{path}: does not parse ({error.msg})") from None
        for node in ast.walk(tree):
            if isinstance(node, ast.Import):
                found |= {alias.name.split(".")[0] for alias in node.names}
            elif isinstance(node, ast.ImportFrom) and not node.level:
                found.add(node.module.split(".")[0])
    return found - set(sys.stdlib_module_names) - set(local)


def missing(imports, pins):
    return sorted(name for name in imports if name.lower() not in pins and name not in ELSEWHERE)


# ----------------------------------------------------------------------------
# The project
# ----------------------------------------------------------------------------

def project_files():
    files = []
    for folder in FOLDERS:
        found = sorted((ROOT / folder).glob("*.py"))
        if not found:
            raise FileNotFoundError(f"no modules under {ROOT / folder}")
        files += found
    return files


def test_every_project_import_is_pinned():
    files = project_files()
    local = {path.name for path in ROOT.iterdir() if (path / "__init__.py").is_file()}
    local |= {path.stem for path in files}
    imports = outside_imports(files, local)
    assert {"numpy", "pytest", "pya", "matplotlib"} <= imports
    assert missing(imports, read_requirements(ROOT / "requirements.txt")) == []


def test_kit_antenna_deck_imports_are_pinned():
    # layout/antenna.py starts the kit's deck on its own interpreter, the venv's
    imports = outside_imports([DECK], set())
    assert "klayout" in imports
    assert missing(imports, read_requirements(ROOT / "requirements.txt")) == []


# ----------------------------------------------------------------------------
# Known cases
# ----------------------------------------------------------------------------

def test_known_imports():
    files = [CASES / "uses.py", CASES / "helper.py"]
    imports = outside_imports(files, {"helper"})
    assert imports == {"numpy", "scipy"}
    assert missing(imports, {"numpy": "2.4.6"}) == ["scipy"]
    assert missing(imports | {"pya", "PIL"}, {"numpy": "2.4.6", "scipy": "1.0"}) == []


def test_known_requirements(tmp_path):
    text = "# banner\n\nKLayout==0.30.12  # the deck\nnumpy==2.4.6\n"
    (tmp_path / "requirements.txt").write_text(text)
    assert read_requirements(tmp_path / "requirements.txt") == {"klayout": "0.30.12", "numpy": "2.4.6"}


def test_unpinned_or_empty_requirements_fail(tmp_path):
    for text in ("numpy>=2\n", "numpy\n", "numpy==\n", "numpy==2.4.6 pytest==9.2.0\n"):
        (tmp_path / "requirements.txt").write_text(text)
        with pytest.raises(ValueError, match="not a pinned package"):
            read_requirements(tmp_path / "requirements.txt")
    (tmp_path / "requirements.txt").write_text("# nothing\n")
    with pytest.raises(ValueError, match="no packages"):
        read_requirements(tmp_path / "requirements.txt")
    with pytest.raises(FileNotFoundError):
        read_requirements(tmp_path / "absent.txt")


def test_garbled_module_fails(tmp_path):
    (tmp_path / "garbled.py").write_text("import numpy\ndef broken(:\n")
    with pytest.raises(ValueError, match="does not parse"):
        outside_imports([tmp_path / "garbled.py"], set())
    with pytest.raises(FileNotFoundError):
        outside_imports([tmp_path / "absent.py"], set())

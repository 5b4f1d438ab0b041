# ============================================================================
# ngspice.py    Batch ngspice runs, figures and waveforms
# ============================================================================

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# ngspice often exits 0 after a failed analysis inside .control, so the log
# is searched as well
FAILURE_PATTERNS = [
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"fatal", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation(\(s\))? aborted", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"is not available", re.IGNORECASE),
    re.compile(r"^\s*meas\b.*\bfailed", re.IGNORECASE),
    # op fell back to a transient operating point, which a held read cannot trust
    re.compile(r"transient op started", re.IGNORECASE),
]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(Exception):
    pass


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

def write_spiceinit(folder, pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    osdi_dir = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ngbehavior=hsa"]
    for model in OSDI_MODELS:
        path = osdi_dir / model
        if not path.is_file():
            raise SimulationError(f"missing OSDI model {path}")
        lines.append(f"osdi {path}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def run(deck, name, folder, ngspice="ngspice"):
    folder = Path(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        completed = subprocess.run(
            [ngspice, "-b", deck_path.name], cwd=folder, env=environment,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
        )
    except OSError as error:
        raise SimulationError(f"{name}: cannot start ngspice ({error})") from None
    log_path.write_text(completed.stdout)

    if completed.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {completed.returncode}, see {log_path}")
    check_log(completed.stdout, name)
    return completed.stdout


class Session:
    """One ngspice process in pipe mode, for a search that alters sources between analyses."""

    def __init__(self, deck, name, folder, ngspice="ngspice"):
        folder = Path(folder)
        deck_path = folder / f"{name}.sp"
        deck_path.write_text(deck)
        self.name = name
        self.count = 0
        self.log = open(folder / f"{name}.log", "w")
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
        try:
            self.process = subprocess.Popen(
                [ngspice, "-p", deck_path.name], cwd=folder, env=environment, text=True,
                stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, bufsize=1,
            )
        except OSError as error:
            self.log.close()
            raise SimulationError(f"{name}: cannot start ngspice ({error})") from None
        try:
            self.command([])
        except SimulationError:
            self.close()
            raise

    def command(self, lines):
        # Every block ends on an echoed marker, so a block's output is read whole
        # and an ngspice that exits midway is an error, never a short reading.
        self.count += 1
        marker = f"end of block {self.count}"
        try:
            self.process.stdin.write("\n".join([*lines, f"echo {marker}", ""]))
            self.process.stdin.flush()
        except OSError:
            raise SimulationError(f"{self.name}: ngspice has exited") from None
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line)
        else:
            raise SimulationError(f"{self.name}: ngspice exited with {self.process.wait()}")
        self.log.flush()
        text = "".join(output)
        check_log(text, self.name)
        return text

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except OSError:
                pass
            for line in self.process.stdout:
                self.log.write(line)
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


# ----------------------------------------------------------------------------
# Log checks and figures
# ----------------------------------------------------------------------------

def check_log(text, name="run"):
    for line in text.splitlines():
        for pattern in FAILURE_PATTERNS:
            if pattern.search(line):
                raise SimulationError(f"{name}: {line.strip()}")


def parse_figures(text, names):
    figures = {}
    for name in names:
        pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", re.MULTILINE)
        found = pattern.findall(text)
        if not found:
            raise SimulationError(f"figure {name} is missing")
        if len(found) > 1:
            raise SimulationError(f"figure {name} is printed {len(found)} times")
        if not re.fullmatch(NUMBER, found[0]):
            raise SimulationError(f"figure {name} is not a number: {found[0]!r}")
        value = float(found[0])
        if not math.isfinite(value):
            raise SimulationError(f"figure {name} is not finite: {found[0]!r}")
        figures[name] = value
    return figures


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def read_wrdata(path, names, scale="time"):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing waveform {path}")
    lines = path.read_text().splitlines()
    expected = [scale, *names]
    if not lines or lines[0].split() != expected:
        raise SimulationError(f"{path}: header is not {' '.join(expected)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(expected) or not all(re.fullmatch(NUMBER, f) for f in fields):
            raise SimulationError(f"{path}:{number}: unparsed line {line.strip()!r}")
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise SimulationError(f"{path}: {len(rows)} data lines")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: values out of range")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise SimulationError(f"{path}: {scale} does not increase")
    return tuple(data.T)

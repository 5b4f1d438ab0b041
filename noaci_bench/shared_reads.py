# ============================================================================
# shared_reads.py    Trim reads of one part, shared by the runs that trim it
# ============================================================================
#
# A part's code is found once, at typical and 27 C, as a tester finds it, and
# every corner then measures that part at its code. The trim, psrr and drift
# runs of one mismatch sample read the same deck, so the held reads that the
# first run simulates are kept under a key made of the deck's content, and
# the runs after it repeat the same search on those reads. A read that no run
# has made yet is simulated as before.

import fcntl
import hashlib
import json
import math
import os
import re
from pathlib import Path

from noaci_bench.ngspice import SimulationError

FOLDER_VARIABLE = "NOACI_TRIM_READS"

INCLUDE_LINE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


def folder_from_environment(environment=None):
    environment = os.environ if environment is None else environment
    value = environment.get(FOLDER_VARIABLE)
    return Path(value).resolve() if value else None


# ----------------------------------------------------------------------------
# Key
# ----------------------------------------------------------------------------

def _content_lines(text):
    # ngspice skips blank lines and lines that start with '*', which is all
    # that tells one run's copy of a file from another's
    return [line.strip() for line in text.splitlines()
            if line.strip() and not line.strip().startswith("*")]


def deck_key(deck, commands):
    """Hash of the deck with each file it includes in place, and of the read commands."""
    lines = []
    for line in _content_lines(deck):
        include = INCLUDE_LINE.match(line)
        if include:
            path = Path(include.group(1))
            if not path.is_file():
                raise SimulationError(f"reads deck includes missing file {path}")
            lines += ["<include>", *_content_lines(path.read_text()), "</include>"]
        else:
            lines.append(line)
    lines += ["<commands>", *_content_lines("\n".join(commands))]
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


# ----------------------------------------------------------------------------
# Store
# ----------------------------------------------------------------------------

def _checked_reads(path):
    # code -> (phase 1, phase 2, folder of the run that simulated it)
    reads = {}
    try:
        for code, phase1, phase2, source in json.loads(path.read_text())["reads"]:
            if isinstance(code, bool) or not isinstance(code, int) or not isinstance(source, str):
                raise TypeError
            values = (float(phase1), float(phase2))
            if not all(math.isfinite(value) for value in values) or code in reads:
                raise ValueError
            reads[code] = (*values, source)
    except (KeyError, TypeError, ValueError):
        raise SimulationError(f"{path}: not a list of shared reads") from None
    return reads


class SharedReads:
    """The reads kept under one key, locked for one search at a time."""

    def __init__(self, folder, key):
        self.folder = Path(folder)
        self.path = self.folder / f"{key}.json"
        self.lock_path = self.folder / f"{key}.lock"
        self.reads = {}

    def __enter__(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        self.lock = open(self.lock_path, "w")
        # A second run of the same part waits here until the first has stored
        # its reads, and then simulates none of them again.
        fcntl.flock(self.lock, fcntl.LOCK_EX)
        if self.path.exists():
            try:
                self.reads = _checked_reads(self.path)
            except SimulationError:
                self.close()
                raise
        return self

    def store(self, reads):
        rows = [[code, *reads[code]] for code in sorted(reads)]
        text = json.dumps({"reads": rows}, indent=1)
        temporary = self.path.with_suffix(".part")
        temporary.write_text(text + "\n")
        os.replace(temporary, self.path)

    def close(self):
        fcntl.flock(self.lock, fcntl.LOCK_UN)
        self.lock.close()

    def __exit__(self, *exception):
        self.close()

# ============================================================================
# runs.py    Readings, environment, trim and measurement runs
# ============================================================================

import os
import sys
from dataclasses import dataclass
from pathlib import Path

from noaci.trim import HeldReader, TrimError, find_code
from noaci_bench import ngspice
from noaci_bench.deck import (GAIN, GAIN_RANGE2, MIN_IDD, PARENTS, READ_CM, TYPICAL_VDD, Timing, deck,
                              held_levels, measurement_cm, range2_source, rewrite_header, running_control)
from noaci_bench.held import HeldSweep
from noaci_bench.ngspice import SimulationError

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def held_reading(text, phase, name="read"):
    values = ngspice.parse_figures(text, [f"read_phase{phase}", f"read_idd{phase}"])
    supply = values[f"read_idd{phase}"]
    if supply < MIN_IDD:
        raise SimulationError(f"{name}: supply current {supply * 1e6:.3g} uA, the bias did not start")
    return values[f"read_phase{phase}"]


def cm_figures(text, name="run"):
    cm = ngspice.parse_figures(text, [f"{name}_cm"])[f"{name}_cm"]
    return {"cm_error_mv": abs(cm) * 1e3, "cm_mv": cm * 1e3}


def running_figures(text, name="run", gain=GAIN):
    values = ngspice.parse_figures(text, [f"{name}_mean", f"{name}_phase1", f"{name}_phase2"])
    phase1, phase2 = values[f"{name}_phase1"], values[f"{name}_phase2"]
    return {
        "offset_uv": values[f"{name}_mean"] / gain * 1e6,
        "step_mv": abs(phase1 - phase2) * 1e3,
        "phase1_mv": phase1 * 1e3,
        "phase2_mv": phase2 * 1e3,
        **cm_figures(text, name),
    }


def range2_figures(text):
    figures = running_figures(text, "run2", GAIN_RANGE2)
    return {"offset2_uv": figures["offset_uv"], "step2_mv": figures["step_mv"],
            "cm2_error_mv": figures["cm_error_mv"]}


def trim_figures(result):
    return {
        "code": result.code,
        "reads": result.read_count,
        "rejected": int(result.rejected),
        "read_step_mv": result.step * 1e3,
        "slope_ratio": result.slope_ratio,
    }


def print_figures(figures, prefix=""):
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:.6g}")


# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

@dataclass
class Setup:
    root: Path
    folder: Path
    header: str
    netlist: Path


def setup_from_environment(environment=None):
    environment = os.environ if environment is None else environment
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
               if not environment.get(key)]
    if missing:
        raise SimulationError("environment lacks " + ", ".join(missing))
    header = Path(environment["SIGNOFF_HEADER"])
    netlist = Path(environment["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"missing file {path}")
    root = Path.cwd().resolve()
    for cell in PARENTS:
        if not (root / "cells" / f"{cell}.spice").is_file():
            raise SimulationError(f"missing cells/{cell}.spice under {root}")
    folder = Path(environment["SIGNOFF_DIR"]).resolve()
    ngspice.write_spiceinit(folder, environment.get("PDK_ROOT"))
    return Setup(root, folder, header.read_text(), netlist.resolve())


# ----------------------------------------------------------------------------
# Trim and measurement
# ----------------------------------------------------------------------------

def write_header(setup, name, text):
    path = setup.folder / name
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Held reads
# ----------------------------------------------------------------------------

HELD_SAVES = ["outp", "outn", "vsupply#branch"]


def phase_probe(phase):
    return [
        f"let read_phase{phase} = v(outp)[last] - v(outn)[last]",
        f"let read_idd{phase} = -vsupply#branch[last]",
        f"print read_phase{phase}",
        f"print read_idd{phase}",
    ]


class HeldReads:
    """Both held phases of each code, each point stepped from the one before."""

    def __init__(self, sweep, vdd):
        self.sweep = sweep
        self.vdd = vdd
        self.phase = 1 if sweep.levels["vph1"] and not sweep.levels["vph2"] else 2

    def __call__(self, code):
        # A code is read first in the phase that the last read left, so each
        # read moves the trim sources once and each clock once.
        first = self.phase
        second = 2 if first == 1 else 1
        self.sweep.move(held_levels(code, self.vdd, first == 1, first == 2))
        phases = {first: self.read(first, code)}

        # Both clocks are high between the phases, which keeps the loop closed
        # at every point. Swapping them together failed as they crossed.
        self.sweep.move(held_levels(code, self.vdd, True, True))
        self.sweep.move(held_levels(code, self.vdd, second == 1, second == 2))
        phases[second] = self.read(second, code)
        self.phase = second
        return phases[1], phases[2]

    def read(self, phase, code):
        return held_reading(self.sweep.read(phase_probe(phase)), phase, f"read at code {code}")


def search_reads(setup, reads_deck):
    """find_code on held reads, simulated in one ngspice process."""
    log = []
    with ngspice.Session(reads_deck, "reads", setup.folder) as session:
        reads = HeldReads(HeldSweep(session, held_levels(0, TYPICAL_VDD), HELD_SAVES), TYPICAL_VDD)

        def read(code):
            reading = reads(code)
            log.append((code, *reading))
            return reading

        try:
            return find_code(HeldReader(read))
        except TrimError:
            for code, phase1, phase2 in log:
                print(f"read code {code:4d}: phase 1 {phase1 * 1e3:9.3f} mV, "
                      f"phase 2 {phase2 * 1e3:9.3f} mV", file=sys.stderr)
            raise


def trim_at_typical(setup):
    typical = write_header(setup, "typical_header.spice", rewrite_header(setup.header))
    reads_deck = deck("noaci trim reads", typical, setup.netlist, setup.root, 0, READ_CM, [],
                      held=True, sweep=True)
    return search_reads(setup, reads_deck)


def measure(setup, header_path, vdd, code, name, range2=False, bridge_cm=None):
    timing = Timing()
    bridge_cm = measurement_cm(vdd) if bridge_cm is None else bridge_cm
    text = ngspice.run(
        deck(f"noaci offset measurement, code {code}", header_path, setup.netlist, setup.root,
             code, bridge_cm, running_control(timing, range2), held=False,
             range_pin=range2_source(timing) if range2 else "0"),
        name, setup.folder,
    )
    figures = running_figures(text)
    if range2:
        figures.update(range2_figures(text))
    return figures

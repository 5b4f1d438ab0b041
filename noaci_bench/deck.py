# ============================================================================
# deck.py    Bench conditions, corner headers and deck template
# ============================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path

from noaci.trim import FULL_SCALE
from noaci_bench.held import sweep_source

# ----------------------------------------------------------------------------
# Bench conditions
# ----------------------------------------------------------------------------

GAIN            = 100        # bridge open-circuit voltage to differential output
GAIN_RANGE2     = 10         # the same with the range pin high
PERIOD          = 20e-6      # 50 kHz chopper clock
GAP             = 50e-9      # non-overlap between ph1 and ph2
EDGE            = 5e-9
SAMPLE_DELAY    = 9.5e-6     # SAR sample after each clock edge
SETTLE_PERIODS  = 1          # clock periods before the measured one
MEASURE_STEP    = 200e-9     # largest step of a measurement transient
TYPICAL_TEMP    = 27.0
TYPICAL_VDD     = 1.2
READ_CM         = 0.55       # bridge common mode for the trim reads
LOW_CM          = 0.55
HIGH_CM         = 0.65
DRIFT_TEMPS     = (0.0, 70.0)
MIN_IDD         = 20e-6      # a bias that never started draws almost nothing
REJECTED_STEP   = 2 * FULL_SCALE   # V, printed for a rejected part
DRAWS           = 5          # fixed-seed mismatch draws of the psrr bench

PARENTS = ("noaci_ota", "noaci_amp")

TRIM_BITS = ["trim7", "trim6", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0"]


class HeaderError(Exception):
    pass


# ----------------------------------------------------------------------------
# Header rewriting
# ----------------------------------------------------------------------------

TYPICAL_SECTIONS = [
    (re.compile(r"^mos_(?:tt|ss|ff|sf|fs)(_mismatch|_stat)?$", re.IGNORECASE), "mos_tt"),
    (re.compile(r"^res_(?:typ|bcs|wcs)(_mismatch|_stat)?$", re.IGNORECASE), "res_typ"),
    (re.compile(r"^cap_(?:typ|bcs|wcs)(_mismatch|_stat)?$", re.IGNORECASE), "cap_typ"),
    (re.compile(r"^hbt_(?:typ|bcs|wcs)(_mismatch|_stat)?$", re.IGNORECASE), "hbt_typ"),
    (re.compile(r"^dio_(?:tt|ss|ff)(_stat)?$", re.IGNORECASE), "dio_tt"),
]

DRAWN_SECTION = re.compile(
    r"^(mos_(?:tt|ss|ff|sf|fs)|(?:res|cap|hbt)_(?:typ|bcs|wcs))(_mismatch)?$", re.IGNORECASE)
DIODE_SECTION = re.compile(r"^dio_(?:tt|ss|ff)$", re.IGNORECASE)

LIB_LINE    = re.compile(r"^(\s*\.lib\s+\S+\s+)(\S+)(\s*)$", re.IGNORECASE)
TEMP_LINE   = re.compile(r"^\s*\.temp\s+(\S+)\s*$", re.IGNORECASE)
PARAM_LINE  = re.compile(r"^\s*\.param\b", re.IGNORECASE)
VDD_PARAM   = re.compile(r"(\bvdd\s*=\s*)([^\s]+)", re.IGNORECASE)
OPTION_LINE = re.compile(r"^\s*\.options?\b", re.IGNORECASE)
SEED_OPTION = re.compile(r"(\bseed\s*=\s*)([^\s]+)", re.IGNORECASE)


def typical_section(section):
    for pattern, typical in TYPICAL_SECTIONS:
        match = pattern.match(section)
        if match:
            return typical + (match.group(1) or "")
    raise HeaderError(f"unknown model section {section!r}")


def rewrite_header(text, temp=TYPICAL_TEMP, vdd=TYPICAL_VDD):
    lines = []
    temps = vdds = 0
    for line in text.splitlines():
        lib = LIB_LINE.match(line)
        if lib:
            line = lib.group(1) + typical_section(lib.group(2)) + lib.group(3)
        elif TEMP_LINE.match(line):
            line = f".temp {temp:g}"
            temps += 1
        elif PARAM_LINE.match(line) and VDD_PARAM.search(line):
            line, count = VDD_PARAM.subn(lambda m: f"{m.group(1)}{vdd:g}", line)
            vdds += count
        lines.append(line)
    if temps != 1:
        raise HeaderError(f"header holds {temps} .temp lines, expected one")
    if vdds != 1:
        raise HeaderError(f"header sets vdd {vdds} times, expected once")
    return "\n".join(lines) + "\n"


def single_number(values, name):
    # the one value that a header gives for name, as a number
    if len(values) != 1:
        raise HeaderError(f"header sets {name} {len(values)} times, expected once")
    try:
        return float(values[0])
    except ValueError:
        raise HeaderError(f"{name} {values[0]!r} is not a number") from None


def header_vdd(text):
    values = []
    for line in text.splitlines():
        if PARAM_LINE.match(line):
            values += [match.group(2) for match in VDD_PARAM.finditer(line)]
    value = single_number(values, "vdd")
    if not math.isfinite(value) or value <= 0:
        raise HeaderError(f"vdd {values[0]!r} is not a supply voltage")
    return value


def typical_header(text):
    """True for a header at the typical process, 27 C and 1.2 V, with or without mismatch."""
    sections = [lib.group(2) for lib in map(LIB_LINE.match, text.splitlines()) if lib]
    temps = [match.group(1) for match in map(TEMP_LINE.match, text.splitlines()) if match]
    temp = single_number(temps, "the temperature")
    return (all(typical_section(section).lower() == section.lower() for section in sections)
            and temp == TYPICAL_TEMP and header_vdd(text) == TYPICAL_VDD)


def header_seed(text):
    values = [match.group(2) for line in text.splitlines() if OPTION_LINE.match(line)
              for match in SEED_OPTION.finditer(line)]
    if len(values) != 1:
        raise HeaderError(f"header sets the seed {len(values)} times, expected once")
    if not values[0].isdigit():
        raise HeaderError(f"seed {values[0]!r} is not a whole number")
    return int(values[0])


def mismatch_header(text, seed):
    header_seed(text)
    lines, kinds, suffixes = [], set(), set()
    for line in text.splitlines():
        lib = LIB_LINE.match(line)
        if lib:
            section = DRAWN_SECTION.match(lib.group(2))
            if section:
                kinds.add(section.group(1)[:3].lower())
                suffixes.add(bool(section.group(2)))
                line = lib.group(1) + section.group(1) + "_mismatch" + lib.group(3)
            elif not DIODE_SECTION.match(lib.group(2)):
                raise HeaderError(f"model section {lib.group(2)!r} has no mismatch section")
        elif OPTION_LINE.match(line):
            line = SEED_OPTION.sub(lambda match: f"{match.group(1)}{seed}", line)
        lines.append(line)
    if "mos" not in kinds:
        raise HeaderError("header holds no MOS model section")
    if len(suffixes) > 1:
        raise HeaderError("header mixes sections with and without mismatch")
    return "\n".join(lines) + "\n"


def mismatch_draws(text, count=DRAWS):
    seed = header_seed(text)
    sections = [lib.group(2) for lib in map(LIB_LINE.match, text.splitlines()) if lib]
    # A run with samples already holds one draw, that of its own seed.
    if any(section.lower().endswith("_mismatch") for section in sections):
        return [(seed, mismatch_header(text, seed))]
    return [(draw, mismatch_header(text, draw)) for draw in range(1, count + 1)]


def measurement_cm(vdd):
    # The feedback-ratio mismatch turns the distance from vcm into offset,
    # so the bridge sits at the end of its range farthest from vcm.
    return HIGH_CM if vdd / 2 < 0.6 - 1e-9 else LOW_CM


# ----------------------------------------------------------------------------
# Deck template
# ----------------------------------------------------------------------------

def trim_levels(code):
    if not isinstance(code, int) or abs(code) > 127:
        raise ValueError(f"trim code {code!r} is not an integer within plus or minus 127")
    magnitude = abs(code)
    levels = [1 if code < 0 else 0] + [(magnitude >> bit) & 1 for bit in range(6, -1, -1)]
    return dict(zip(TRIM_BITS, levels))


@dataclass(frozen=True)
class Timing:
    settle_periods: int = SETTLE_PERIODS
    max_step: float = MEASURE_STEP

    @property
    def stop(self):
        return (self.settle_periods + 1) * PERIOD

    @property
    def window(self):
        return self.settle_periods * PERIOD, self.stop

    @property
    def samples(self):
        return sample_instants(self.settle_periods)

    # Range 2 is read over the period that starts half a period after the
    # range pin rises at stop. A whole period of settling gave the same
    # offset within 0.02 uV (tt, sample 10).
    @property
    def range2_window(self):
        return self.stop + PERIOD / 2, self.stop + 3 * PERIOD / 2

    @property
    def range2_samples(self):
        return sample_instants(self.settle_periods + 2)[0], sample_instants(self.settle_periods + 1)[1]


def sample_instants(period):
    # phase 1 and phase 2 samples of one clock period, timed from the edge midpoints
    start = period * PERIOD + GAP / 2 + EDGE / 2
    return start + SAMPLE_DELAY, start + PERIOD / 2 + SAMPLE_DELAY


def clock_sources(held):
    if held:
        return ["vph1 ph1s 0 dc {vdd}", "vph2 ph2s 0 dc 0"]
    # ph1 starts high so that the initial operating point is phase 1
    half = PERIOD / 2
    return [
        f"vph1 ph1s 0 pulse({{vdd}} 0 {half - GAP / 2 - EDGE:.6g} {EDGE:g} {EDGE:g} "
        f"{half + GAP:.6g} {PERIOD:g})",
        f"vph2 ph2s 0 pulse(0 {{vdd}} {half + GAP / 2:.6g} {EDGE:g} {EDGE:g} "
        f"{half - GAP - 2 * EDGE:.6g} {PERIOD:g})",
    ]


def deck(title, header, netlist, root, code, bridge_cm, control, held, vin=0.0,
         supply="{vdd}", sweep=False, range_pin="0"):
    levels = trim_levels(code)
    cells = Path(root) / "cells"
    lines = [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        *(f".include {cells / (parent + '.spice')}" for parent in PARENTS),
        ".options reltol=1e-4 method=gear",
        "",
        "* amplifier",
        "xdut vdd 0 inp inn outp outn vcm ph1 ph2 " + " ".join(TRIM_BITS) + " range en noaci_amp",
        f"vsupply vdd 0 {supply}",
        "",
        "* test-strip bridge, 500 ohm a leg off chip",
        f"vbridgep bp 0 {bridge_cm + vin / 2:.6g}",
        f"vbridgen bn 0 {bridge_cm - vin / 2:.6g}",
        "rbridgep bp inp 500",
        "rbridgen bn inn 500",
        "",
        "* SAR reference at vdd/2",
        "vreference reference 0 {vdd/2}",
        "rreference reference vcm 10k",
        "",
        "* SAR sampling capacitor and wiring",
        "xcsar outp outn cap_cmim w=36.5u l=36.5u",
        "xwirep outp 0 cparasitic c=50f",
        "xwiren outn 0 cparasitic c=50f",
        "",
        "* chopper clock",
        *clock_sources(held),
        "rph1 ph1s ph1 100",
        "rph2 ph2s ph2 100",
        "",
        "* trim pins",
    ]
    for bit in TRIM_BITS:
        level = "{vdd}" if levels[bit] else "0"
        lines.append(f"v{bit} {bit}s 0 dc {level}")
        lines.append(f"r{bit} {bit}s {bit} 1k")
    lines += ["", "* mode pins, amplifier on",
              f"vrange ranges 0 {range_pin}", "rrange ranges range 1k",
              "ven ens 0 dc {vdd}", "ren ens en 1k"]
    if sweep:
        lines += ["", "* held operating points, one sweep point each", *sweep_source()]
    lines += ["", ".control", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def held_levels(code, vdd, phase1=True, phase2=False):
    # volts of the trim and clock sources that deck() names, choppers held
    levels = {f"v{bit}": vdd if level else 0.0 for bit, level in trim_levels(code).items()}
    levels["vph1"] = vdd if phase1 else 0.0
    levels["vph2"] = vdd if phase2 else 0.0
    return levels


def cm_control(start, stop, suffix=""):
    return [
        "let cm = (v(outp) + v(outn)) / 2 - v(vcm)",
        f"meas tran period{suffix}_cm avg cm from={start:.6g} to={stop:.6g}",
        f"let run{suffix}_cm = period{suffix}_cm",
        f"print run{suffix}_cm",
    ]


def period_control(start, stop, sample1, sample2, suffix=""):
    lines = [
        f"meas tran period{suffix}_mean avg out from={start:.6g} to={stop:.6g}",
        f"meas tran period{suffix}_phase1 find out at={sample1:.6g}",
        f"meas tran period{suffix}_phase2 find out at={sample2:.6g}",
    ]
    for figure in ("mean", "phase1", "phase2"):
        lines.append(f"let run{suffix}_{figure} = period{suffix}_{figure}")
    for figure in ("mean", "phase1", "phase2"):
        lines.append(f"print run{suffix}_{figure}")
    return lines + cm_control(start, stop, suffix)


def running_control(timing, range2=False):
    # Range 2 follows in the same transient, so it needs no operating point
    # of its own.
    start, stop = timing.window
    end = timing.range2_window[1] if range2 else stop
    lines = [
        "save outp outn vcm",
        f"tran 10n {end:.6g} 0 {timing.max_step:g}",
        "let out = v(outp) - v(outn)",
        *period_control(start, stop, *timing.samples),
    ]
    if range2:
        lines += period_control(*timing.range2_window, *timing.range2_samples, suffix="2")
    return lines


def range2_source(timing):
    # The range pin rises at the chopper edge that ends the range-1 run.
    stop = timing.stop
    return f"pwl(0 0 {stop:.6g} 0 {stop + EDGE:.6g} {{vdd}})"

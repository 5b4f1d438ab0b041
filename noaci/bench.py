# ============================================================================
# bench.py    Trim, drift and supply-rejection command benches
# ============================================================================

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from noaci import ngspice
from noaci.ngspice import SimulationError
from noaci.trim import FULL_SCALE, TrimError, find_code

# ----------------------------------------------------------------------------
# Bench conditions
# ----------------------------------------------------------------------------

GAIN            = 100        # bridge open-circuit voltage to differential output
PERIOD          = 20e-6      # 50 kHz chopper clock
GAP             = 50e-9      # non-overlap between ph1 and ph2
EDGE            = 5e-9
SAMPLE_DELAY    = 9.5e-6     # SAR sample after each clock edge
SETTLE_PERIODS  = 4
TYPICAL_TEMP    = 27.0
TYPICAL_VDD     = 1.2
READ_CM         = 0.55       # bridge common mode for the trim reads
LOW_CM          = 0.55
HIGH_CM         = 0.65
DRIFT_TEMPS     = (0.0, 70.0)
MIN_IDD         = 20e-6      # a bias that never started draws almost nothing
REJECTED_STEP   = 2 * FULL_SCALE   # V, printed for a rejected part

TONE_AMPLITUDE  = 20e-3      # supply tone
TONE_FREQUENCY  = 10e3
TONE_SETTLE     = 100e-6
TONE_PERIODS    = 4
TONE_STEP       = 20e-9      # largest transient step, also the waveform grid
TONE_CM         = 0.55
TONE_WAVEFORM   = "psrr_wave.txt"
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


def header_vdd(text):
    values = []
    for line in text.splitlines():
        if PARAM_LINE.match(line):
            values += [match.group(2) for match in VDD_PARAM.finditer(line)]
    if len(values) != 1:
        raise HeaderError(f"header sets vdd {len(values)} times, expected once")
    try:
        value = float(values[0])
    except ValueError:
        raise HeaderError(f"vdd {values[0]!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise HeaderError(f"vdd {values[0]!r} is not a supply voltage")
    return value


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

    @property
    def stop(self):
        return (self.settle_periods + 1) * PERIOD

    @property
    def window(self):
        return self.settle_periods * PERIOD, self.stop

    @property
    def samples(self):
        return sample_instants(self.settle_periods)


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
         supply="{vdd}"):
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
        "xdut vdd 0 inp inn outp outn vcm ph1 ph2 " + " ".join(TRIM_BITS) + " noaci_amp",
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
    lines += ["", ".control", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def held_control(vdd):
    return [
        "save outp outn vsupply#branch",
        "op",
        "let read_phase1 = v(outp) - v(outn)",
        "let read_idd1 = -i(vsupply)",
        "print read_phase1",
        "print read_idd1",
        "alter vph1 dc=0",
        f"alter vph2 dc={vdd:g}",
        "op",
        "let read_phase2 = v(outp) - v(outn)",
        "let read_idd2 = -i(vsupply)",
        "print read_phase2",
        "print read_idd2",
    ]


def cm_control(start, stop):
    return [
        "let cm = (v(outp) + v(outn)) / 2 - v(vcm)",
        f"meas tran period_cm avg cm from={start:.6g} to={stop:.6g}",
        "let run_cm = period_cm",
        "print run_cm",
    ]


def running_control(timing):
    start, stop = timing.window
    sample1, sample2 = timing.samples
    return [
        "save outp outn vcm",
        f"tran 10n {stop:.6g}",
        "let out = v(outp) - v(outn)",
        f"meas tran period_mean avg out from={start:.6g} to={stop:.6g}",
        f"meas tran period_phase1 find out at={sample1:.6g}",
        f"meas tran period_phase2 find out at={sample2:.6g}",
        "let run_mean = period_mean",
        "let run_phase1 = period_phase1",
        "let run_phase2 = period_phase2",
        "print run_mean",
        "print run_phase1",
        "print run_phase2",
        *cm_control(start, stop),
    ]


def tone_window():
    return TONE_SETTLE, TONE_SETTLE + TONE_PERIODS / TONE_FREQUENCY


def tone_supply():
    return f"sin({{vdd}} {TONE_AMPLITUDE:g} {TONE_FREQUENCY:g})"


def tone_control(waveform):
    start, stop = tone_window()
    return [
        "save outp outn vcm",
        f"tran {TONE_STEP:g} {stop:.6g} 0 {TONE_STEP:g}",
        "let out = v(outp) - v(outn)",
        *cm_control(start, stop),
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=15",
        f"wrdata {waveform} out",
    ]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def held_reading(text, name="read"):
    values = ngspice.parse_figures(text, ["read_phase1", "read_phase2", "read_idd1", "read_idd2"])
    for key in ("read_idd1", "read_idd2"):
        if values[key] < MIN_IDD:
            raise SimulationError(
                f"{name}: supply current {values[key] * 1e6:.3g} uA, the bias did not start"
            )
    return values["read_phase1"], values["read_phase2"]


def cm_figures(text):
    cm = ngspice.parse_figures(text, ["run_cm"])["run_cm"]
    return {"cm_error_mv": abs(cm) * 1e3, "cm_mv": cm * 1e3}


def running_figures(text):
    values = ngspice.parse_figures(text, ["run_mean", "run_phase1", "run_phase2"])
    return {
        "offset_uv": values["run_mean"] / GAIN * 1e6,
        "step_mv": abs(values["run_phase1"] - values["run_phase2"]) * 1e3,
        "phase1_mv": values["run_phase1"] * 1e3,
        "phase2_mv": values["run_phase2"] * 1e3,
        **cm_figures(text),
    }


def trim_figures(result):
    return {
        "code": result.code,
        "reads": result.read_count,
        "rejected": int(result.rejected),
        "read_step_mv": result.step * 1e3,
        "slope_ratio": result.slope_ratio,
    }


def worst_draw(rejections):
    if not rejections:
        raise SimulationError("no draw was measured")
    return min(rejections, key=rejections.get)


def print_figures(figures, prefix=""):
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:.6g}")


# ----------------------------------------------------------------------------
# Supply tone
# ----------------------------------------------------------------------------

def tone_pairs(start, stop):
    first, last = start / PERIOD, stop / PERIOD
    if abs(first - round(first)) > 1e-6 or abs(last - round(last)) > 1e-6:
        raise ValueError("the tone window must hold whole clock periods")
    return [sample_instants(period) for period in range(round(first), round(last))]


def _check_span(time, earliest, latest):
    if earliest < time[0] or latest > time[-1]:
        raise SimulationError(
            f"waveform covers {time[0]:.6g} to {time[-1]:.6g} s, "
            f"not {earliest:.6g} to {latest:.6g} s"
        )


def continuous_term(time, value, start, stop, frequency=TONE_FREQUENCY):
    _check_span(time, start, stop)
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(grid, time, value)
    product = level * np.exp(-2j * np.pi * frequency * grid)
    integral = np.sum((product[1:] + product[:-1]) * np.diff(grid)) / 2
    return 2 * abs(integral) / (stop - start)


def pair_term(time, value, pairs, frequency=TONE_FREQUENCY):
    instants = np.asarray(pairs, dtype=float)
    if instants.ndim != 2 or instants.shape[1] != 2 or len(instants) == 0:
        raise ValueError("pairs must be (phase 1, phase 2) sample instants")
    _check_span(time, instants.min(), instants.max())
    averages = np.interp(instants, time, value).mean(axis=1)
    middles = instants.mean(axis=1)
    phasor = np.sum(averages * np.exp(-2j * np.pi * frequency * middles))
    return 2 * abs(phasor) / len(averages)


def rejection_db(term):
    # term is the output amplitude at the tone frequency
    if not math.isfinite(term) or term <= 0:
        raise SimulationError(f"tone term {term!r} is not a positive amplitude")
    return 20 * math.log10(TONE_AMPLITUDE / (term / GAIN))


def rejection_figures(continuous, pairs):
    figures = {"cont_db": rejection_db(continuous), "pairs_db": rejection_db(pairs)}
    figures["rejection_db"] = min(figures.values())
    return figures


def tone_waveform(path):
    time, value = ngspice.read_wrdata(path, ["out"])
    start, stop = tone_window()
    _check_span(time, 0.0, stop * (1 - 1e-9))
    inside = (time >= start) & (time <= stop)
    widest = np.diff(time[inside]).max(initial=0.0)
    if inside.sum() < 2 or widest > 1.5 * TONE_STEP:
        raise SimulationError(
            f"{path}: steps up to {widest:.3g} s in the tone window, "
            f"coarser than {TONE_STEP:g} s"
        )
    return time, value


def tone_figures(time, value):
    start, stop = tone_window()
    return rejection_figures(continuous_term(time, value, start, stop),
                             pair_term(time, value, tone_pairs(start, stop)))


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

def make_reader(setup, header_path, vdd, log):
    def read(code):
        name = f"read_{'m' if code < 0 else 'p'}{abs(code):03d}"
        text = ngspice.run(
            deck(f"noaci trim read, code {code}", header_path, setup.netlist, setup.root,
                 code, READ_CM, held_control(vdd), held=True),
            name, setup.folder,
        )
        reading = held_reading(text, name)
        log.append((code, *reading))
        return reading
    return read


def write_header(setup, name, text):
    path = setup.folder / name
    path.write_text(text)
    return path


def trim_at_typical(setup):
    typical = write_header(setup, "typical_header.spice", rewrite_header(setup.header))
    log = []
    try:
        result = find_code(make_reader(setup, typical, TYPICAL_VDD, log))
    except TrimError:
        for code, phase1, phase2 in log:
            print(f"read code {code:4d}: phase 1 {phase1 * 1e3:9.3f} mV, "
                  f"phase 2 {phase2 * 1e3:9.3f} mV", file=sys.stderr)
        raise
    return result


def measure(setup, header_path, vdd, code, name):
    timing = Timing()
    text = ngspice.run(
        deck(f"noaci offset measurement, code {code}", header_path, setup.netlist, setup.root,
             code, measurement_cm(vdd), running_control(timing), held=False),
        name, setup.folder,
    )
    return running_figures(text)


def run_trim(setup):
    result = trim_at_typical(setup)
    print_figures(trim_figures(result))

    header_path = write_header(setup, "corner_header.spice", setup.header)
    figures = measure(setup, header_path, header_vdd(setup.header), result.code, "measure")
    # A part with a collapsed slope measures a small step, so a rejected part
    # is printed at the full-scale step, with its measured step beside it.
    if result.rejected:
        figures["measured_step_mv"] = figures["step_mv"]
        figures["step_mv"] = REJECTED_STEP * 1e3
    print_figures(figures)


def run_drift(setup):
    result = trim_at_typical(setup)
    print_figures(trim_figures(result))

    offsets = []
    for temp in DRIFT_TEMPS:
        header = rewrite_header(setup.header, temp=temp)
        header_path = write_header(setup, f"typical_{temp:g}c_header.spice", header)
        figures = measure(setup, header_path, TYPICAL_VDD, result.code, f"measure_{temp:g}c")
        offsets.append(figures["offset_uv"])
        print(f"offset_{temp:g}c_uv = {figures['offset_uv']:.6g}")
    print(f"drift_uv_per_c = {drift_slope(offsets, DRIFT_TEMPS):.6g}")


def drift_slope(offsets, temps):
    (low, high), (cold, hot) = offsets, temps
    return (high - low) / (hot - cold)


def psrr_draw(setup):
    result = trim_at_typical(setup)

    header_path = write_header(setup, "corner_header.spice", setup.header)
    # A stale waveform from an earlier run must never be read as this one.
    waveform = setup.folder / TONE_WAVEFORM
    waveform.unlink(missing_ok=True)
    text = ngspice.run(
        deck(f"noaci supply tone, code {result.code}", header_path, setup.netlist, setup.root,
             result.code, TONE_CM, tone_control(TONE_WAVEFORM), held=False,
             supply=tone_supply()),
        "psrr", setup.folder,
    )
    return {**trim_figures(result), **tone_figures(*tone_waveform(waveform)), **cm_figures(text)}


def run_psrr(setup):
    # The draws are independent, so they run side by side, each ngspice run
    # on one thread in a folder of its own, and are reported in seed order.
    draws = mismatch_draws(setup.header)
    setups = [replace(setup, folder=ngspice.write_spiceinit(setup.folder / f"draw{seed}"), header=header)
              for seed, header in draws]
    with ThreadPoolExecutor(max_workers=len(draws)) as pool:
        futures = [pool.submit(psrr_draw, draw_setup) for draw_setup in setups]
    rejections = {}
    for (seed, _), future in zip(draws, futures):
        try:
            figures = future.result()
        except (SimulationError, HeaderError, TrimError) as error:
            raise type(error)(f"draw {seed}: {error}") from None
        print_figures(figures, prefix=f"draw{seed}_")
        rejections[seed] = figures["rejection_db"]

    worst = worst_draw(rejections)
    print(f"worst_draw = {worst}")
    print(f"rejection_db = {rejections[worst]:.6g}")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

COMMANDS = {"trim": run_trim, "drift": run_drift, "psrr": run_psrr}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in COMMANDS:
        print("usage: python3 -m noaci.bench trim|drift|psrr", file=sys.stderr)
        return 2
    try:
        COMMANDS[argv[0]](setup_from_environment())
    except (SimulationError, HeaderError, TrimError, ValueError) as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

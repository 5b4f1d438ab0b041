# ============================================================================
# plots.py    Datasheet curves, model table and run figures
# ============================================================================

import re
from pathlib import Path

import numpy as np

from noaci.trim import FULL_SCALE
from noaci_bench.ngspice import SimulationError, read_wrdata
from noaci_datasheet.common import (TRIM_SAMPLE, DatasheetError, banner, list_table, number, printed,
                                    read_values, relative, run_folder)

SIZE        = (6.4, 4.0)
DPI         = 100
CORNERS     = ("tt", "slow", "fast")
RECORD_SECONDS = 20.0
PAIR_RATE   = 50e3
RECORD_SEED = 1
DISPLAY_BLOCK = 500          # pairs averaged into one plotted point, 10 ms
LOOP_TOP    = 100e6        # Hz, highest frequency plotted
EN_RISE     = 10e-6        # s, en edge of benches/plot_wakeup.sp


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_columns(path, scale, names):
    try:
        columns = read_wrdata(path, names, scale)
    except SimulationError as error:
        raise DatasheetError(str(error)) from None
    return dict(zip([scale, *names], columns))


def model_module():
    try:
        from noaci import model
    except ImportError as error:
        raise DatasheetError(f"noaci/model.py cannot be imported ({error}), so the model curves "
                             "and table cannot be made") from None
    return model


def model_parameters(spec_folder, corner):
    path = Path(spec_folder) / "model" / corner / "model_parameters.json"
    if not path.is_file():
        raise DatasheetError(f"missing {path}: the sign-off run has no model bench output at "
                             f"{corner}, and the datasheet does not invent parameters")
    try:
        return model_module().read_parameters(path)
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: unreadable ({error})") from None


def dnl_outputs(folder):
    deck = (folder / "run.sp").read_text() if (folder / "run.sp").is_file() else ""
    loop = re.search(r"^\s*foreach\s+code\s+(.+)$", deck, re.MULTILINE)
    if not loop:
        raise DatasheetError(f"{folder}/run.sp: no foreach line of codes")
    codes = [int(code) for code in loop.group(1).split()]
    log = folder / "run.log"
    text = log.read_text() if log.is_file() else ""
    table = re.search(r"^Index\s+out\s+dnl\s*\n-+\n(.*?)(?=^\S+\s*=)", text, re.MULTILINE | re.DOTALL)
    if not table:
        raise DatasheetError(f"{log}: no table of out and dnl")
    outputs = []
    for line in table.group(1).splitlines():
        fields = line.split()
        if len(fields) < 2 or int(fields[0]) != len(outputs):
            raise DatasheetError(f"{log}: unparsed line {line!r}")
        outputs.append(float(fields[1]))
    if len(outputs) != len(codes):
        raise DatasheetError(f"{log}: {len(outputs)} outputs for {len(codes)} codes")
    return np.array(codes), np.array(outputs)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    return fig, axes[:, 0]


def save(fig, path, title):
    import io
    import matplotlib.pyplot as plt
    from PIL import Image
    fig.axes[0].set_title(title, fontsize=10)
    for axis in fig.axes:
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8, loc="best")
    fig.tight_layout()

    # A 64-colour palette keeps a noisy trace's PNG small.
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)


def powerup(folder, path):
    wave = read_columns(folder / "powerup.txt", "time", ["vout", "vocm", "vref", "supply"])
    vout = printed(folder / "run.log", ["vout_mv"])["vout_mv"]
    fig, (top, bottom) = figure(2)
    time = wave["time"] * 1e6
    top.plot(time, wave["vout"] * 1e3, lw=0.8, label=f"outp - outn, settled {vout:.1f} mV")
    top.set_ylabel("mV")
    bottom.plot(time, wave["vocm"] * 1e3, lw=0.8, label="output common mode")
    bottom.plot(time, wave["vref"] * 1e3, lw=0.8, ls="--", label="vcm")
    bottom.plot(time, wave["supply"] * 1e3, lw=0.8, ls=":", label="vdd")
    bottom.set_ylabel("mV")
    bottom.set_xlabel("time (us)")
    save(fig, path, "Power-up, 5 mV bridge, tt, extracted core")
    return {"plot_powerup.vout_mv": vout}


def wakeup_reading(folder):
    # the settling time of the plotted run, read without drawing it
    from noaci_bench.wakeup_post import settle_time
    wave = read_columns(folder / "wakeup.txt", "time", ["vout", "vocm", "vref", "share"])
    levels = printed(folder / "run.log", ["zero_mv", "full_mv", "full_cm_mv", "lsb_mv"])
    if levels["lsb_mv"] <= 0 or levels["full_mv"] == levels["zero_mv"]:
        raise DatasheetError(f"{folder}/run.log: full code reads {levels['full_mv']:g} mV, "
                             f"code 0 {levels['zero_mv']:g} mV and one unit {levels['lsb_mv']:g} mV")
    after = wave["time"] >= EN_RISE
    if after.sum() < 2:
        raise DatasheetError(f"{folder}/wakeup.txt: no samples after en rises")
    time = wave["time"][after] - EN_RISE
    settled = settle_time(time, wave["vout"][after], wave["vocm"][after], levels["full_mv"] * 1e-3,
                          levels["full_cm_mv"] * 1e-3, levels["lsb_mv"] * 0.5e-3)
    return wave, after, time, levels, settled


def wakeup(folder, path):
    wave, after, time, levels, settled = wakeup_reading(folder)
    fig, (top, bottom) = figure(2)
    time_us = time * 1e6
    top.plot(time_us, wave["share"][after] * 100, lw=0.8,
             label="trim current read at the output, share of its en-high value")
    top.set_ylabel("%")
    bottom.plot(time_us, wave["vout"][after] * 1e3, lw=0.8,
                label=f"outp - outn, en-high value {levels['full_mv']:.2f} mV")
    bottom.plot(time_us, (wave["vocm"][after] - wave["vref"][after]) * 1e3, lw=0.8, ls="--",
                label="output common mode minus vcm")
    for axis in (top, bottom):
        axis.axvline(settled * 1e6, color="grey", lw=0.6, ls=":",
                     label=f"settled, {settled * 1e6:.1f} us" if axis is top else None)
    bottom.set_ylabel("mV")
    bottom.set_xlabel("time after en rises (us)")
    save(fig, path, "Wake-up after en rises, code 127, range 2, tt, extracted core")
    return {"plot_wakeup.settled_us": settled * 1e6, "plot_wakeup.full_mv": levels["full_mv"],
            "plot_wakeup.lsb_mv": levels["lsb_mv"]}


def phase_step(folder, code, path):
    trimmed = read_columns(folder / "phase_trimmed.txt", "time", ["vout"])
    untrimmed = read_columns(folder / "phase_code0.txt", "time", ["vout"])
    steps = printed(folder / "run.log", ["trimmed_step_mv", "untrimmed_step_mv"])
    fig, (axis,) = figure()
    for wave, label in ((untrimmed, f"code 0, step {steps['untrimmed_step_mv']:.1f} mV"),
                        (trimmed, f"code {code}, step {steps['trimmed_step_mv']:.2f} mV")):
        keep = wave["time"] >= 40e-6
        axis.plot(wave["time"][keep] * 1e6, wave["vout"][keep] * 1e3, lw=0.8, label=label)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("outp - outn (mV)")
    save(fig, path, f"Inputs shorted, mismatch sample {TRIM_SAMPLE}, tt, extracted core")
    return {f"plot_phase.{name}": value for name, value in steps.items()}


def loop_gain(folder, path):
    wave = read_columns(folder / "loop.txt", "frequency", ["dm_db", "dm_ph", "cm_db", "cm_ph"])
    margins = printed(folder / "run.log", ["dm_pm_deg", "cm_pm_deg", "dm_ugf_khz", "cm_ugf_mhz"])
    fig, (top, bottom) = figure(2)
    keep = wave["frequency"] <= LOOP_TOP
    wave = {name: column[keep] for name, column in wave.items()}
    frequency = wave["frequency"]
    top.axhline(0, color="grey", lw=0.6)
    top.semilogx(frequency, wave["dm_db"], label=f"differential, crossover {margins['dm_ugf_khz']:.0f} kHz")
    top.semilogx(frequency, wave["cm_db"], label=f"common mode, crossover {margins['cm_ugf_mhz']:.2f} MHz")
    top.set_ylabel("loop gain (dB)")
    bottom.semilogx(frequency, wave["dm_ph"], label=f"differential, margin {margins['dm_pm_deg']:.1f} deg")
    bottom.semilogx(frequency, wave["cm_ph"], label=f"common mode, margin {margins['cm_pm_deg']:.1f} deg")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    save(fig, path, "Loop gain by injection, choppers held, tt, extracted core")
    return {f"plot_loop.{name}": value for name, value in margins.items()}


def noise_density(folder, parameters, path):
    model = model_module()
    wave = read_columns(folder / "noise.txt", "frequency", ["density"])
    density = printed(folder / "run.log", ["density_nv"])["density_nv"]
    frequency = wave["frequency"]
    fig, (axis,) = figure()
    axis.loglog(frequency, wave["density"] * 1e9, label=f".noise, unchopped, {density:.1f} nV/rtHz at 50 kHz")
    line = np.asarray(model.noise_density(parameters, frequency))
    axis.loglog(frequency, line * 1e9, ls="--",
                label=f"model, white {parameters.white * 1e9:.1f} nV/rtHz, corner "
                      f"{parameters.flicker_corner:.3g} Hz")
    axis.axvline(50e3, color="grey", lw=0.6)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    save(fig, path, "Input-referred noise density, tt, extracted core and model")
    return {"plot_noise.density_nv": density}


def noise_record(parameters, path):
    model = model_module()
    fig, (axis,) = figure()
    figures = {}
    for chopped, label in ((False, "unchopped"), (True, "chopped")):
        time, values = model.noise_record(parameters, RECORD_SECONDS, PAIR_RATE, RECORD_SEED, chopped)
        time, values = np.asarray(time), np.asarray(values)
        if len(values) < RECORD_SECONDS * PAIR_RATE * 0.99:
            raise DatasheetError(f"model noise record holds {len(values)} pairs")
        rms = model.band_rms(time, values)
        figures[f"model.band_rms_{label}_nv"] = rms * 1e9
        count = len(values) // DISPLAY_BLOCK * DISPLAY_BLOCK
        shown = values[:count].reshape(-1, DISPLAY_BLOCK).mean(axis=1)
        axis.plot(time[:count:DISPLAY_BLOCK], shown * 1e6, lw=0.5,
                  label=f"{label}, 0.1 to 10 Hz rms {rms * 1e9:.1f} nV")
    axis.set_xlabel("time (s)")
    axis.set_ylabel("input-referred (uV), 10 ms means")
    save(fig, path, f"Model noise record, {RECORD_SECONDS:.0f} s of pairs at 50 kHz, seed {RECORD_SEED}, tt")
    return figures


def trim_transfer(spec_folder, parameters, gain_db, path):
    model = model_module()
    codes, steps = model.trim_transfer(parameters)
    fig, (axis,) = figure()
    axis.plot(np.asarray(codes), np.asarray(steps) * 1e3, lw=1.0, label="model, 255 codes, nominal")

    samples = sorted((Path(spec_folder) / "dnl").glob("tt_sample_*"))
    if not samples:
        raise DatasheetError(f"{spec_folder}/dnl: no sample folders")
    for index, folder in enumerate(samples):
        dnl_codes, outputs = dnl_outputs(folder)
        axis.plot(dnl_codes, 2e3 * outputs, ".", ms=3, color="tab:orange",
                  label=f"dnl bench, {len(samples)} samples, 2 x held phase 1" if index == 0 else None)

    span = printed(Path(spec_folder) / "span" / "tt" / "run.log", ["swing_mv", "high_mv", "low_mv"])
    gain = 10 ** (gain_db / 20)
    ends = [2 * (span["swing_mv"] + gain * span["low_mv"]), 2 * (span["swing_mv"] + gain * span["high_mv"])]
    axis.plot([-127, 127], ends, "s", ms=5, color="tab:green",
              label="span bench, nominal, 2 (code-0 output + G x offset added)")
    for level in (-2 * FULL_SCALE, 2 * FULL_SCALE):
        axis.axhline(level * 1e3, color="grey", lw=0.6, ls="--")
    axis.set_xlabel("trim code")
    axis.set_ylabel("phase step (mV)")
    save(fig, path, "Trim transfer at tt, model and extracted core")
    return {"span.ends_mv": ends}


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

PARAMETER_ROWS = [
    ("a0", "OTA open-loop gain", "V/V", 1),
    ("rf", "feedback resistance, each half", "kohm", 1e-3),
    ("rs_rin", "source and input resistance, each half", "kohm", 1e-3),
    ("ratio_mismatch", "feedback ratio mismatch", "ppm", 1e6),
    ("cm_difference", "bridge minus output common mode", "mV", 1e3),
    ("residue", "chopped residue, input-referred", "uV", 1e6),
    ("vos_core", "core offset seen by the trim", "uV", 1e6),
    ("lsb", "trim step per code, input-referred", "uV", 1e6),
    ("white", "white noise density", "nV/rtHz", 1e9),
    ("flicker_corner", "flicker corner", "Hz", 1),
    ("a0_range2", "OTA open-loop gain, range 2", "V/V", 1),
    ("rf_range2", "feedback resistance with the range switch closed", "kohm", 1e-3),
    ("ratio_mismatch_range2", "feedback ratio mismatch, range 2", "ppm", 1e6),
    ("cm_difference_range2", "bridge minus output common mode, range 2", "mV", 1e3),
    ("residue_range2", "chopped residue, input-referred, range 2", "uV", 1e6),
]


def model_table(spec_folder, run):
    model = model_module()
    parameters = {corner: model_parameters(spec_folder, corner) for corner in CORNERS}
    rows = [[about, unit, *[number(getattr(parameters[c], name) * scale) for c in CORNERS]]
            for name, about, unit, scale in PARAMETER_ROWS]
    derived = [
        ("closed-loop gain", "V/V", lambda p: model.closed_loop_gain(p)),
        ("residual offset, input-referred", "uV", lambda p: model.residual_offset(p) * 1e6),
        ("settled output for a 5 mV bridge", "mV", lambda p: model.settled_output(p, 5e-3) * 1e3),
        ("closed-loop gain, range 2", "V/V", lambda p: model.closed_loop_gain(p, 2)),
        ("residual offset, input-referred, range 2", "uV", lambda p: model.residual_offset(p, 2) * 1e6),
        ("settled output for a 47.5 mV bridge, range 2", "mV",
         lambda p: model.settled_output(p, 47.5e-3, 2) * 1e3),
    ]
    rows += [[about, unit, *[number(function(parameters[c])) for c in CORNERS]]
             for about, unit, function in derived]
    header = ["Parameter or prediction", "Unit", *CORNERS]
    lines = [*banner("model.rst", f"noaci_datasheet/plots.py from the model bench of {run}"),
             *list_table(header, rows, [40, 12, 12, 12, 12]), ""]
    return "\n".join(lines), parameters


def curves_table(figures, runs):
    rows = [[name, number(value) if not isinstance(value, list) else
             ", ".join(number(v) for v in value)] for name, value in figures.items()]
    lines = [*banner("curves.rst", f"noaci_datasheet/plots.py from {', '.join(runs)}"),
             *list_table(["Figure", "Value"], rows, [40, 30]), ""]
    return "\n".join(lines)


def build_all(spec_folder, runs, phase, code, out):
    values = read_values(Path(spec_folder) / "values.csv")
    gain = [value for where, value, _ in values.get("gain", []) if where == "tt"]
    if len(gain) != 1:
        raise DatasheetError(f"values.csv holds {len(gain)} gain figures at tt")
    run = relative(spec_folder)

    table, parameters = model_table(spec_folder, run)
    typical = parameters["tt"]
    figures = {}
    figures |= powerup(run_folder(runs, "plot_powerup"), out / "powerup.png")
    figures |= wakeup(run_folder(runs, "plot_wakeup"), out / "wakeup.png")
    figures |= phase_step(run_folder(phase, "plot_phase", f"tt_trimmed_{code}.0_sample_{TRIM_SAMPLE}"),
                          code, out / "phase_step.png")
    figures |= loop_gain(run_folder(runs, "plot_loop"), out / "loop_gain.png")
    figures |= noise_density(run_folder(runs, "plot_noise"), typical, out / "noise_density.png")
    figures |= noise_record(typical, out / "noise_record.png")
    figures |= trim_transfer(spec_folder, typical, gain[0], out / "trim_transfer.png")
    (out / "model.rst").write_text(table)
    (out / "curves.rst").write_text(curves_table(figures, [relative(runs), relative(phase), run]))

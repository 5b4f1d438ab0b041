# ============================================================================
# model_bench.py    Block runs of the model against a whole-circuit run
# ============================================================================

import math
import os
from dataclasses import dataclass

from noaci import model
from noaci.model import CHOP_FREQUENCY, PAIR_RATE, Parameters
from noaci_bench import ngspice
from noaci_bench.deck import MEASURE_STEP, deck, header_vdd, held_levels, sample_instants
from noaci_bench.held import HeldSweep
from noaci_bench.ngspice import SimulationError
from noaci_bench.runs import HELD_SAVES, HeldReads, print_figures, write_header

# ----------------------------------------------------------------------------
# Bench conditions
# ----------------------------------------------------------------------------

# Range 2's check drives 47.5 mV, close to the output swing of range 1's 5 mV.
# Its gain is highest at slow (10.43), where 48 mV gave 500.4 mV, past the 0.5 V
# full scale, and 50 mV would give 521 mV.
BRIDGE          = 5e-3       # V, bridge open-circuit voltage of the check
BRIDGE_RANGE2   = 47.5e-3    # V, the same in range 2
BRIDGE_CM       = 0.55       # V, as in benches/function.sp
BRIDGE_LEG      = 500        # ohm, each leg of the test strip
SECOND_CODE     = 32
RESISTOR_STEP   = 10e-3      # V, each way about the working point
GAIN_FREQUENCY  = 1.0        # Hz, far under the open-loop pole
NOISE_LOW       = 10.0       # Hz, the flicker point of .noise
SUPPLY_RAMP     = "pwl(0 0 10u {vdd})"
SETTLED_PERIOD  = 4          # samples near 90 and 100 us
RANGE2_PERIOD   = 1          # from the operating point, samples near 30 and 40 us
RECORD_SECONDS  = 10.0
RECORD_SEED     = 1
PARAMETERS_FILE = "model_parameters.json"

SOURCES = ("bridgep", "bridgen", "outp", "outn")


# ----------------------------------------------------------------------------
# Held reads at two codes
# ----------------------------------------------------------------------------

COMMON_MODE_PROBE = [
    "let read_out_cm = (v(outp)[last] + v(outn)[last]) / 2",
    "let read_sum_cm = (v(xdut.sump)[last] + v(xdut.sumn)[last]) / 2",
    "print read_out_cm",
    "print read_sum_cm",
]


@dataclass
class RangeReads:
    phases: tuple            # held outputs of phase 1 and phase 2 at code 0, V
    out_cm: float            # output common mode, V
    sum_cm: float            # summing-node common mode, V


def held_reads(setup, header, vdd):
    reads_deck = deck("noaci model reads", header, setup.netlist, setup.root, 0, BRIDGE_CM, [],
                      held=True, sweep=True)
    with ngspice.Session(reads_deck, "model_reads", setup.folder) as session:
        sweep = HeldSweep(session, {**held_levels(0, vdd), "vrange": 0.0},
                          [*HELD_SAVES, "xdut.sump", "xdut.sumn"])
        reads = HeldReads(sweep, vdd)
        ranges = {}

        # code 0 is read in phase 1 and then in phase 2, where the common modes are read
        first = reads(0)
        ranges[1] = RangeReads(first, *common_modes(sweep))
        second = reads(SECOND_CODE)

        sweep.move({"vrange": vdd})
        ranges[2] = RangeReads(reads(0), *common_modes(sweep))
    return {0: first, SECOND_CODE: second}, ranges


def common_modes(sweep):
    levels = ngspice.parse_figures(sweep.read(COMMON_MODE_PROBE), ["read_out_cm", "read_sum_cm"])
    return levels["read_out_cm"], levels["read_sum_cm"]


# ----------------------------------------------------------------------------
# OTA gain in the loop, choppers held in phase 1
# ----------------------------------------------------------------------------

def gain_control(vdd):
    lines = [
        "save outp outn xdut.sump xdut.sumn",
        "alter vbridgep acmag=0.5",
        "alter vbridgen acmag=0.5",
        "alter vbridgen acphase=180",
    ]
    for suffix, level in (("", 0.0), ("2", vdd)):
        lines += [
            f"alter vrange dc={level:.6g}",
            f"ac lin 1 {GAIN_FREQUENCY:g} {GAIN_FREQUENCY:g}",
            "let forward = (v(outp) - v(outn)) / (v(xdut.sump) - v(xdut.sumn))",
            f"let ota_gain{suffix} = real(forward)",
            f"let ota_phase{suffix} = 180 / pi * cph(forward)",
            f"print ota_gain{suffix}",
            f"print ota_phase{suffix}",
        ]
    return lines


def open_loop_gain(text, suffix=""):
    # The OTA drives its own feedback network, CMFB and SAR load here, so the
    # ratio of output to summing-node voltage is its loaded forward gain. Rf1
    # loads the outputs about ten times harder in range 2.
    gain, phase = f"ota_gain{suffix}", f"ota_phase{suffix}"
    values = ngspice.parse_figures(text, [gain, phase])
    if values[gain] <= 0 or abs(values[phase]) > 5:
        raise SimulationError(
            f"OTA gain {values[gain]:.4g} at {values[phase]:.3g} deg is not a positive DC gain")
    return values[gain]


# ----------------------------------------------------------------------------
# Feedback network alone at the amplifier's working point
# ----------------------------------------------------------------------------

def resistor_deck(header, netlist, summing, output, gain_range=1, step=RESISTOR_STEP):
    # The summing nodes are held, so each source's current sees one resistor
    # chain alone, and a chain that is open leaves only the simulator's shunts.
    # Range 2 ties range and en to the corner's vdd, so the switch's Ron is in Rf.
    if gain_range not in model.RANGES:
        raise ValueError(f"gain range {gain_range!r} is not one of {model.RANGES}")
    mode = "0 0" if gain_range == 1 else "vdd vdd"
    lines = [
        f"* noaci model, feedback network alone, range {gain_range}",
        f".include {header}",
        f".include {netlist}",
        "",
        f"xfb inp inn sump sumn outp outn {mode} vdd 0 noaci_fb",
        "vsupply vdd 0 {vdd}",
        f"vbridgep bp 0 {BRIDGE_CM:.6g}",
        f"vbridgen bn 0 {BRIDGE_CM:.6g}",
        f"rbridgep bp inp {BRIDGE_LEG}",
        f"rbridgen bn inn {BRIDGE_LEG}",
        f"vsump sump 0 {summing:.6g}",
        f"vsumn sumn 0 {summing:.6g}",
        f"voutp outp 0 {output:.6g}",
        f"voutn outn 0 {output:.6g}",
        "",
        ".control",
        "set numdgt=12",
    ]
    levels = {"bridgep": BRIDGE_CM, "bridgen": BRIDGE_CM, "outp": output, "outn": output}
    for name, shift in (("low", -step), ("high", step)):
        lines += [f"alter v{source} dc={levels[source] + shift:.9g}" for source in SOURCES]
        lines.append("op")
        for source in SOURCES:
            lines += [f"let fb_{name}_{source} = i(v{source})", f"print fb_{name}_{source}"]
    return "\n".join(lines + [".endc", ".end", ""])


def resistor_halves(text, step=RESISTOR_STEP):
    names = [f"fb_{name}_{source}" for name in ("low", "high") for source in SOURCES]
    currents = ngspice.parse_figures(text, names)
    resistance = {}
    for source in SOURCES:
        conductance = -(currents[f"fb_high_{source}"] - currents[f"fb_low_{source}"]) / (2 * step)
        if not conductance > 0:
            raise SimulationError(f"feedback network: conductance {conductance!r} S at {source}")
        resistance[source] = 1 / conductance
    # Rf of the p half runs from sump to outn, that of the n half to outp.
    return {"rs_rin_p": resistance["bridgep"], "rs_rin_n": resistance["bridgen"],
            "rf_p": resistance["outn"], "rf_n": resistance["outp"]}


# ----------------------------------------------------------------------------
# Noise of the unchopped amplifier
# ----------------------------------------------------------------------------

NOISE_CONTROL = [
    "alter vbridgep acmag=1",
    f"noise v(outp,outn) vbridgep lin 2 {NOISE_LOW:g} {CHOP_FREQUENCY:g}",
    "setplot noise1",
    "let density_low = inoise_spectrum[0]",
    "let density_chopped = inoise_spectrum[1]",
    "print density_low",
    "print density_chopped",
]


def noise_fit(low, chopped, f_low=NOISE_LOW, f_chop=CHOP_FREQUENCY):
    # density^2 = white^2 (1 + corner / f) through both points
    flicker = (low ** 2 - chopped ** 2) / (1 / f_low - 1 / f_chop)
    white_squared = chopped ** 2 - flicker / f_chop
    if not (flicker >= 0 and white_squared > 0):
        raise SimulationError(
            f"noise {low:.4g} at {f_low:g} Hz and {chopped:.4g} V/rtHz at {f_chop:g} Hz "
            "fit no white floor with a flicker term")
    return math.sqrt(white_squared), flicker / white_squared


# ----------------------------------------------------------------------------
# Parameters from the block runs
# ----------------------------------------------------------------------------

def ratio_mismatch(halves):
    k_p = halves["rf_p"] / halves["rs_rin_p"]
    k_n = halves["rf_n"] / halves["rs_rin_n"]
    return (k_p - k_n) / ((k_p + k_n) / 2)


def block_parameters(corner, gains, halves, reads, ranges, densities):
    # gains, halves and ranges hold one entry for each gain range
    white, corner_frequency = noise_fit(*densities)
    p = Parameters(corner=corner, a0=gains[1], rf=(halves[1]["rf_p"] + halves[1]["rf_n"]) / 2,
                   rs_rin=(halves[1]["rs_rin_p"] + halves[1]["rs_rin_n"]) / 2,
                   ratio_mismatch=ratio_mismatch(halves[1]),
                   cm_difference=BRIDGE_CM - ranges[1].out_cm, residue=0.0, vos_core=0.0, lsb=0.0,
                   white=white, flicker_corner=corner_frequency,
                   a0_range2=gains[2], rf_range2=(halves[2]["rf_p"] + halves[2]["rf_n"]) / 2,
                   ratio_mismatch_range2=ratio_mismatch(halves[2]),
                   cm_difference_range2=BRIDGE_CM - ranges[2].out_cm, residue_range2=0.0)

    # The held reads hold the feedback-ratio term too, so the residue is what
    # is left of their mean without it.
    for gain_range, name in ((1, "residue"), (2, "residue_range2")):
        phase1, phase2 = ranges[gain_range].phases
        mean = (phase1 + phase2) / 2 / model.closed_loop_gain(p, gain_range)
        setattr(p, name, mean - model.ratio_offset(p, gain_range))

    gain = model.closed_loop_gain(p)
    (first1, first2), (second1, second2) = reads[0], reads[SECOND_CODE]
    p.vos_core = (first1 - first2) / 2 / gain
    p.lsb = ((first1 - first2) - (second1 - second2)) / (2 * SECOND_CODE * gain)
    model.check(p)
    return p


# ----------------------------------------------------------------------------
# Whole circuit, 5 mV bridge after power-up
# ----------------------------------------------------------------------------

def function_control(period=SETTLED_PERIOD):
    sample1, sample2 = sample_instants(period)
    return [
        "save outp outn",
        f"tran 20n {sample2 + 0.5e-6:.6g} 0 {MEASURE_STEP:g}",
        "let out = v(outp) - v(outn)",
        f"meas tran settled_phase1 find out at={sample1:.6g}",
        f"meas tran settled_phase2 find out at={sample2:.6g}",
        "let run_phase1 = settled_phase1",
        "let run_phase2 = settled_phase2",
        "print run_phase1",
        "print run_phase2",
    ]


def settled_transistors(text):
    values = ngspice.parse_figures(text, ["run_phase1", "run_phase2"])
    return (values["run_phase1"] + values["run_phase2"]) / 2


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def model_figures(p, transistors, transistors2):
    for value in (transistors, transistors2):
        if not value > 0:
            raise SimulationError(f"settled output {value!r} V is not positive")
    predicted = model.settled_output(p, BRIDGE)
    predicted2 = model.settled_output(p, BRIDGE_RANGE2, 2)
    codes, steps = model.trim_transfer(p)
    records = {chopped: model.noise_record(p, RECORD_SECONDS, PAIR_RATE, RECORD_SEED, chopped)
               for chopped in (True, False)}
    return {
        "error_pct": abs(100 * (predicted - transistors) / transistors),
        "gain_db": 20 * math.log10(model.closed_loop_gain(p)),
        "offset_uv": model.residual_offset(p) * 1e6,
        "step_mv": abs(float(model.phase_step(p, 0))) * 1e3,
        "noise_nv": float(model.noise_density(p, CHOP_FREQUENCY)) * 1e9,
        "model_mv": predicted * 1e3,
        "transistors_mv": transistors * 1e3,
        "gain_error_pct": model.gain_error(p) * 100,
        "best_code": model.best_code(p),
        "best_step_mv": abs(float(model.phase_step(p, model.best_code(p)))) * 1e3,
        "step_low_mv": steps[0] * 1e3,
        "step_high_mv": steps[-1] * 1e3,
        "chopped_rms_nv": model.band_rms(*records[True]) * 1e9,
        "unchopped_rms_nv": model.band_rms(*records[False]) * 1e9,
        "error2_pct": abs(100 * (predicted2 - transistors2) / transistors2),
        "gain2_db": 20 * math.log10(model.closed_loop_gain(p, 2)),
        "offset2_uv": model.residual_offset(p, 2) * 1e6,
        "model2_mv": predicted2 * 1e3,
        "transistors2_mv": transistors2 * 1e3,
        "gain_error2_pct": model.gain_error(p, 2) * 100,
    }


def run_model(setup):
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise SimulationError("environment lacks SIGNOFF_CORNER")
    header = write_header(setup, "corner_header.spice", setup.header)
    vdd = header_vdd(setup.header)

    def amplifier(title, control, **options):
        return deck(title, header, setup.netlist, setup.root, 0, BRIDGE_CM, control, **options)

    # block runs
    reads, ranges = held_reads(setup, header, vdd)
    text = ngspice.run(amplifier("noaci model, OTA gain in the loop", gain_control(vdd), held=True),
                       "model_gain", setup.folder)
    gains = {1: open_loop_gain(text), 2: open_loop_gain(text, "2")}
    halves = {gain_range: resistor_halves(ngspice.run(
        resistor_deck(header, setup.netlist, ranges[gain_range].sum_cm, ranges[gain_range].out_cm,
                      gain_range),
        f"model_feedback{gain_range}", setup.folder)) for gain_range in model.RANGES}
    noise = ngspice.parse_figures(ngspice.run(
        amplifier("noaci model, noise unchopped", NOISE_CONTROL, held=True),
        "model_noise", setup.folder), ["density_low", "density_chopped"])
    p = block_parameters(corner, gains, halves, reads, ranges,
                         (noise["density_low"], noise["density_chopped"]))
    model.write_parameters(p, setup.folder / PARAMETERS_FILE)

    # whole circuit
    transistors = settled_transistors(ngspice.run(
        amplifier("noaci model check, 5 mV bridge after power-up", function_control(),
                  held=False, vin=BRIDGE, supply=SUPPLY_RAMP),
        "model_function", setup.folder))
    # Range 2 starts from its operating point. Its 200 ns step bound gave the same
    # samples to seven digits as 20 ns at fast, the corner of its largest error.
    transistors2 = settled_transistors(ngspice.run(
        amplifier(f"noaci model check, range 2, {BRIDGE_RANGE2 * 1e3:g} mV bridge from the operating point",
                  function_control(RANGE2_PERIOD), held=False, vin=BRIDGE_RANGE2,
                  range_pin="dc {vdd}"),
        "model_function2", setup.folder))

    print_figures(model_figures(p, transistors, transistors2))
    ranged = {f"{name}_range2": value for name, value in halves[2].items()}
    print_figures({**halves[1], **ranged, **{name: value for name, value in vars(p).items()
                                             if name != "corner"}})

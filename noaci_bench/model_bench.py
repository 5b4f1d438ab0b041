# ============================================================================
# model_bench.py    Block runs of the model against a whole-circuit run
# ============================================================================

import math
import os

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

BRIDGE          = 5e-3       # V, bridge open-circuit voltage of the check
BRIDGE_CM       = 0.55       # V, as in benches/function.sp
BRIDGE_LEG      = 500        # ohm, each leg of the test strip
SECOND_CODE     = 32
RESISTOR_STEP   = 10e-3      # V, each way about the working point
GAIN_FREQUENCY  = 1.0        # Hz, far under the open-loop pole
NOISE_LOW       = 10.0       # Hz, the flicker point of .noise
SUPPLY_RAMP     = "pwl(0 0 10u {vdd})"
SETTLED_PERIOD  = 4          # samples near 90 and 100 us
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


def held_reads(setup, header, vdd):
    reads_deck = deck("noaci model reads", header, setup.netlist, setup.root, 0, BRIDGE_CM, [],
                      held=True, sweep=True)
    with ngspice.Session(reads_deck, "model_reads", setup.folder) as session:
        sweep = HeldSweep(session, held_levels(0, vdd), [*HELD_SAVES, "xdut.sump", "xdut.sumn"])
        reads = HeldReads(sweep, vdd)
        first = reads(0)
        # code 0 is read in phase 1 and then in phase 2, where the common modes are read
        levels = ngspice.parse_figures(sweep.read(COMMON_MODE_PROBE), ["read_out_cm", "read_sum_cm"])
        second = reads(SECOND_CODE)
    return {0: first, SECOND_CODE: second}, levels["read_out_cm"], levels["read_sum_cm"]


# ----------------------------------------------------------------------------
# OTA gain in the loop, choppers held in phase 1
# ----------------------------------------------------------------------------

GAIN_CONTROL = [
    "save outp outn xdut.sump xdut.sumn",
    "alter vbridgep acmag=0.5",
    "alter vbridgen acmag=0.5",
    "alter vbridgen acphase=180",
    f"ac lin 1 {GAIN_FREQUENCY:g} {GAIN_FREQUENCY:g}",
    "let forward = (v(outp) - v(outn)) / (v(xdut.sump) - v(xdut.sumn))",
    "let ota_gain = real(forward)",
    "let ota_phase = 180 / pi * cph(forward)",
    "print ota_gain",
    "print ota_phase",
]


def open_loop_gain(text):
    # The OTA drives its own feedback network, CMFB and SAR load here, so the
    # ratio of output to summing-node voltage is its loaded forward gain.
    values = ngspice.parse_figures(text, ["ota_gain", "ota_phase"])
    if values["ota_gain"] <= 0 or abs(values["ota_phase"]) > 5:
        raise SimulationError(
            f"OTA gain {values['ota_gain']:.4g} at {values['ota_phase']:.3g} deg "
            "is not a positive DC gain")
    return values["ota_gain"]


# ----------------------------------------------------------------------------
# Feedback network alone at the amplifier's working point
# ----------------------------------------------------------------------------

def resistor_deck(header, netlist, summing, output, step=RESISTOR_STEP):
    # The summing nodes are held, so each source's current sees one resistor
    # chain alone, and a chain that is open leaves only the simulator's shunts.
    lines = [
        "* noaci model, feedback network alone",
        f".include {header}",
        f".include {netlist}",
        "",
        "xfb inp inn sump sumn outp outn 0 0 vdd 0 noaci_fb",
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

def block_parameters(corner, a0, halves, reads, out_cm, densities):
    rs_rin = (halves["rs_rin_p"] + halves["rs_rin_n"]) / 2
    rf = (halves["rf_p"] + halves["rf_n"]) / 2
    k_p = halves["rf_p"] / halves["rs_rin_p"]
    k_n = halves["rf_n"] / halves["rs_rin_n"]
    white, corner_frequency = noise_fit(*densities)
    p = Parameters(corner=corner, a0=a0, rf=rf, rs_rin=rs_rin,
                   ratio_mismatch=(k_p - k_n) / ((k_p + k_n) / 2),
                   cm_difference=BRIDGE_CM - out_cm, residue=0.0, vos_core=0.0, lsb=0.0,
                   white=white, flicker_corner=corner_frequency)

    # The held reads hold the feedback-ratio term too, so the residue is what
    # is left of their mean without it.
    gain = model.closed_loop_gain(p)
    (first1, first2), (second1, second2) = reads[0], reads[SECOND_CODE]
    p.residue = (first1 + first2) / 2 / gain - model.ratio_offset(p)
    p.vos_core = (first1 - first2) / 2 / gain
    p.lsb = ((first1 - first2) - (second1 - second2)) / (2 * SECOND_CODE * gain)
    model.check(p)
    return p


# ----------------------------------------------------------------------------
# Whole circuit, 5 mV bridge after power-up
# ----------------------------------------------------------------------------

def function_control():
    sample1, sample2 = sample_instants(SETTLED_PERIOD)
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

def model_figures(p, transistors):
    if not transistors > 0:
        raise SimulationError(f"settled output {transistors!r} V is not positive")
    predicted = model.settled_output(p, BRIDGE)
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
    }


def run_model(setup):
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise SimulationError("environment lacks SIGNOFF_CORNER")
    header = write_header(setup, "corner_header.spice", setup.header)
    vdd = header_vdd(setup.header)

    reads, out_cm, sum_cm = held_reads(setup, header, vdd)
    a0 = open_loop_gain(ngspice.run(
        deck("noaci model, OTA gain in the loop", header, setup.netlist, setup.root,
             0, BRIDGE_CM, GAIN_CONTROL, held=True),
        "model_gain", setup.folder))
    halves = resistor_halves(ngspice.run(
        resistor_deck(header, setup.netlist, sum_cm, out_cm), "model_feedback", setup.folder))
    noise = ngspice.parse_figures(ngspice.run(
        deck("noaci model, noise unchopped", header, setup.netlist, setup.root,
             0, BRIDGE_CM, NOISE_CONTROL, held=True),
        "model_noise", setup.folder), ["density_low", "density_chopped"])
    p = block_parameters(corner, a0, halves, reads, out_cm,
                         (noise["density_low"], noise["density_chopped"]))
    model.write_parameters(p, setup.folder / PARAMETERS_FILE)

    transistors = settled_transistors(ngspice.run(
        deck("noaci model check, 5 mV bridge after power-up", header, setup.netlist, setup.root,
             0, BRIDGE_CM, function_control(), held=False, vin=BRIDGE, supply=SUPPLY_RAMP),
        "model_function", setup.folder))
    print_figures(model_figures(p, transistors))
    print_figures({**halves, **{name: value for name, value in vars(p).items()
                                if name != "corner"}})

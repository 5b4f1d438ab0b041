# ============================================================================
# test_model.py    Model equations, noise records and the model bench
# ============================================================================

import json
import math
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from noaci import model
from noaci.model import ParameterError, Parameters
from noaci_bench import model_bench
from noaci_bench.ngspice import SimulationError, run
from noaci_bench.runs import Setup

CASES = Path(__file__).parent / "cases"

IDEAL = Parameters(corner="tt", a0=1e12, rf=1e6, rs_rin=1e4, ratio_mismatch=0.0,
                   cm_difference=0.0, residue=0.0, vos_core=1e-3, lsb=50e-6,
                   white=20e-9, flicker_corner=0.0, a0_range2=1e12, rf_range2=1e5,
                   ratio_mismatch_range2=0.0, cm_difference_range2=0.0, residue_range2=0.0)


# ----------------------------------------------------------------------------
# Gain, offset and trim transfer
# ----------------------------------------------------------------------------

def test_gain_error_known_answer():
    p = replace(IDEAL, a0=1000)
    assert model.gain_error(p) == pytest.approx(0.0917, abs=1e-4)
    assert model.closed_loop_gain(p) == pytest.approx(100 * (1 - 0.0917), abs=0.01)


def test_settled_output_adds_the_offset_at_the_input():
    p = replace(IDEAL, residue=10e-6)
    assert model.settled_output(p, 5e-3) == pytest.approx(100 * 5.01e-3, rel=1e-9)


def test_ratio_offset_against_the_network_solved():
    # ideal OTA: equal summing nodes, output common mode held, Rf of p to outn
    k_p, k_n, bridge, output = 101.0, 99.0, 0.65, 0.57
    step = 0.0
    for _ in range(50):
        sum_p = (bridge * k_p + output - step / 2) / (1 + k_p)
        sum_n = (bridge * k_n + output + step / 2) / (1 + k_n)
        step += (sum_p - sum_n) * (1 + 100.0)
    p = replace(IDEAL, vos_core=0.0, rf=1e6, rs_rin=1e4, ratio_mismatch=2 / 100,
                cm_difference=bridge - output)
    assert model.residual_offset(p) == pytest.approx(step / 100, rel=1e-3)
    assert model.residual_offset(p) == pytest.approx(0.02 * 0.08 / 101, rel=1e-9)


# ----------------------------------------------------------------------------
# Range 2
# ----------------------------------------------------------------------------

def test_range2_gain_known_answer():
    # ratio 10 and beta 1/11, so A0 = 1000 leaves 11/1011 of gain error
    p = replace(IDEAL, a0_range2=1000)
    assert model.feedback_ratio(p, 2) == pytest.approx(10)
    assert model.feedback_factor(p, 2) == pytest.approx(1 / 11)
    assert model.gain_error(p, 2) == pytest.approx(11 / 1011, rel=1e-9)
    assert model.closed_loop_gain(p, 2) == pytest.approx(10 * 1000 / 1011, rel=1e-9)
    assert model.closed_loop_gain(p) == pytest.approx(100, rel=1e-9)


def test_each_range_takes_its_own_loop_gain():
    p = replace(IDEAL, a0=1000, a0_range2=1e12)
    assert model.gain_error(p) == pytest.approx(101 / 1101, rel=1e-9)
    assert model.gain_error(p, 2) == pytest.approx(0, abs=1e-9)


def test_range2_offset_known_answer():
    p = replace(IDEAL, ratio_mismatch=-0.01, cm_difference=0.05, residue=3e-6,
                ratio_mismatch_range2=0.02, cm_difference_range2=0.08, residue_range2=-7e-6)
    assert model.ratio_offset(p, 2) == pytest.approx(0.02 * 0.08 / 11, rel=1e-9)
    assert model.residual_offset(p, 2) == pytest.approx(-7e-6 + 0.02 * 0.08 / 11, rel=1e-9)
    assert model.residual_offset(p) == pytest.approx(3e-6 - 0.01 * 0.05 / 101, rel=1e-9)
    expected = 10 * (48e-3 - 7e-6 + 0.02 * 0.08 / 11)
    assert model.settled_output(p, 48e-3, 2) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("gain_range", [0, 3, "2", None, 1.5, True])
def test_unknown_range_fails(gain_range):
    with pytest.raises(ValueError, match="gain range"):
        model.closed_loop_gain(IDEAL, gain_range)


def test_phase_step_sign_and_size_against_the_code():
    gain = model.closed_loop_gain(IDEAL)
    assert float(model.phase_step(IDEAL, 0)) == pytest.approx(2 * gain * 1e-3)
    assert float(model.phase_step(IDEAL, 10)) == pytest.approx(2 * gain * 0.5e-3)
    assert float(model.phase_step(IDEAL, -10)) == pytest.approx(2 * gain * 1.5e-3)


def test_trim_transfer_covers_every_code():
    codes, steps = model.trim_transfer(IDEAL)
    assert list(codes) == list(range(-127, 128))
    assert np.all(np.diff(steps) < 0)
    assert steps[codes == 20][0] == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("vos_core, code", [(1e-3, 20), (-1e-3, -20), (1.02e-3, 20),
                                             (-0.98e-3, -20), (20e-3, 127), (-20e-3, -127)])
def test_best_code_of_either_sign(vos_core, code):
    assert model.best_code(replace(IDEAL, vos_core=vos_core)) == code
    assert model.best_code(replace(IDEAL, vos_core=-vos_core, lsb=-IDEAL.lsb)) == code


# ----------------------------------------------------------------------------
# Noise density and records
# ----------------------------------------------------------------------------

def test_noise_density_and_fit():
    p = replace(IDEAL, white=20e-9, flicker_corner=10e3)
    assert float(model.noise_density(p, 10e3)) == pytest.approx(20e-9 * math.sqrt(2))
    low, chopped = model.noise_density(p, [10.0, 50e3])
    white, corner = model_bench.noise_fit(low, chopped)
    assert white == pytest.approx(20e-9, rel=1e-9)
    assert corner == pytest.approx(10e3, rel=1e-9)


def test_noise_fit_fails_without_a_floor():
    with pytest.raises(SimulationError):
        model_bench.noise_fit(20e-9, 30e-9)


@pytest.mark.parametrize("frequency, expected", [(1.0, 1 / math.sqrt(2)), (3.0, 1 / math.sqrt(2)),
                                                 (20.0, 0.0), (0.05, 0.0)])
def test_band_rms_of_a_tone(frequency, expected):
    time = np.arange(200_000) / 10e3
    values = np.sin(2 * np.pi * frequency * time)
    assert model.band_rms(time, values) == pytest.approx(expected, abs=1e-6)


def test_band_rms_fails_on_a_short_or_uneven_record():
    time = np.arange(10_000) / 10e3
    with pytest.raises(ValueError):
        model.band_rms(time, np.zeros_like(time))
    time = np.arange(200_000) / 10e3
    time[7] += 1e-5
    with pytest.raises(ValueError):
        model.band_rms(time, np.zeros_like(time))


def test_noise_record_is_seeded():
    p = replace(IDEAL, flicker_corner=30e3)
    first = model.noise_record(p, 10.0, 50e3, seed=4, chopped=True)
    again = model.noise_record(p, 10.0, 50e3, seed=4, chopped=True)
    other = model.noise_record(p, 10.0, 50e3, seed=5, chopped=True)
    assert len(first[0]) == 500_000
    assert first[0][1] == pytest.approx(20e-6)
    assert np.array_equal(first[1], again[1])
    assert not np.array_equal(first[1], other[1])


def test_chopping_removes_the_flicker_from_the_band():
    p = replace(IDEAL, flicker_corner=30e3)
    chopped = model.band_rms(*model.noise_record(p, 10.0, 50e3, 1, chopped=True))
    unchopped = model.band_rms(*model.noise_record(p, 10.0, 50e3, 1, chopped=False))
    assert chopped < unchopped / 20
    # what is left is the density near the chopper frequency
    expected = float(model.noise_density(p, 50e3)) * math.sqrt(9.9)
    assert chopped == pytest.approx(expected, rel=0.15)


@pytest.mark.parametrize("chopped", [True, False])
def test_white_record_matches_the_density(chopped):
    # 40 s holds 397 bins between 0.1 and 10 Hz, so the rms of one record
    # scatters by 2.5%, and 7.5% is three times that.
    time, values = model.noise_record(IDEAL, 40.0, 50e3, 2, chopped)
    assert model.band_rms(time, values) == pytest.approx(20e-9 * math.sqrt(9.9), rel=0.075)


# ----------------------------------------------------------------------------
# Parameters file
# ----------------------------------------------------------------------------

def test_parameters_round_trip(tmp_path):
    path = tmp_path / "model_parameters.json"
    model.write_parameters(IDEAL, path)
    assert model.read_parameters(path) == IDEAL


@pytest.mark.parametrize("change", [
    lambda values: values.pop("lsb"),
    lambda values: values.update(a0="15e3"),
    lambda values: values.update(white=float("nan")),
    lambda values: values.update(rf=-1e6),
    lambda values: values.update(a0=True),
    lambda values: values.update(gain=100),
    lambda values: values.pop("rf_range2"),
    lambda values: values.update(a0_range2=0.0),
    lambda values: values.update(residue_range2="0"),
])
def test_garbled_parameters_fail(tmp_path, change):
    values = json.loads(json.dumps(IDEAL.__dict__))
    change(values)
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(values))
    with pytest.raises(ParameterError):
        model.read_parameters(path)


@pytest.mark.parametrize("text", [None, "", "{\"corner\": \"tt\"", "[1, 2]"])
def test_missing_or_unreadable_parameters_fail(tmp_path, text):
    path = tmp_path / "model_parameters.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ParameterError):
        model.read_parameters(path)


# ----------------------------------------------------------------------------
# Bench readings
# ----------------------------------------------------------------------------

HALVES = {"rs_rin_p": 1e4, "rs_rin_n": 1e4, "rf_p": 1.01e6, "rf_n": 0.99e6}
HALVES2 = {"rs_rin_p": 1e4, "rs_rin_n": 1e4, "rf_p": 0.995e5, "rf_n": 1.005e5}
READS = {0: (0.1 + 2e-3, -0.1 + 2e-3), 32: (-0.22 + 2e-3, 0.22 + 2e-3)}
RANGES = {1: model_bench.RangeReads(READS[0], 0.6, 0.5505),
          2: model_bench.RangeReads((0.01 - 3e-4, -0.01 - 3e-4), 0.58, 0.554)}


def _parameters(halves=HALVES, reads=READS, halves2=HALVES2, ranges=RANGES):
    return model_bench.block_parameters("tt", {1: 1e9, 2: 2e9}, {1: halves, 2: halves2}, reads,
                                        ranges, (1e-6, 30e-9))


def test_block_parameters_known_answer():
    p = _parameters()
    gain = model.closed_loop_gain(p)
    assert p.ratio_mismatch == pytest.approx(0.02, rel=1e-9)
    assert p.cm_difference == pytest.approx(-0.05)
    assert p.vos_core == pytest.approx(0.1 / gain)
    assert p.lsb == pytest.approx(0.64 / (64 * gain))
    assert float(model.phase_step(p, 32)) == pytest.approx(-0.44)
    # the mean read is the whole residual offset, the ratio term included
    assert model.residual_offset(p) == pytest.approx(2e-3 / gain)
    assert p.residue == pytest.approx(2e-3 / gain + 0.02 * 0.05 / 101, rel=1e-6)


def test_block_parameters_range2_known_answer():
    p = _parameters()
    gain2 = model.closed_loop_gain(p, 2)
    assert (p.a0, p.a0_range2) == (1e9, 2e9)
    assert p.rf_range2 == pytest.approx(1e5)
    assert p.ratio_mismatch_range2 == pytest.approx(-0.01, rel=1e-9)
    assert p.cm_difference_range2 == pytest.approx(-0.03)
    assert model.residual_offset(p, 2) == pytest.approx(-3e-4 / gain2, rel=1e-9)
    assert p.residue_range2 == pytest.approx(-3e-4 / gain2 - 0.01 * 0.03 / 11, rel=1e-6)
    # range 2's reads leave the trim terms, which come from range 1, alone
    assert p.vos_core == pytest.approx(0.1 / model.closed_loop_gain(p))


def test_block_parameters_with_the_halves_swapped():
    swapped = {"rs_rin_p": 1e4, "rs_rin_n": 1e4, "rf_p": 0.99e6, "rf_n": 1.01e6}
    assert _parameters(swapped).ratio_mismatch == pytest.approx(-0.02, rel=1e-9)
    assert _parameters(swapped).rf == _parameters().rf


@pytest.mark.parametrize("transistors, error", [(0.49, 100 * 0.01 / 0.49),
                                                (0.51, 100 * 0.01 / 0.51)])
def test_error_is_a_magnitude_either_way(transistors, error):
    figures = model_bench.model_figures(replace(IDEAL, vos_core=0.0), transistors, 0.475)
    assert figures["model_mv"] == pytest.approx(500)
    assert figures["error_pct"] == pytest.approx(error, rel=1e-6)
    assert figures["gain_db"] == pytest.approx(40, abs=1e-9)


@pytest.mark.parametrize("transistors2, error", [(0.465, 100 * 0.01 / 0.465),
                                                 (0.485, 100 * 0.01 / 0.485)])
def test_range2_error_is_a_magnitude_either_way(transistors2, error):
    # 47.5 mV in range 2, a gain of exactly 10 here
    figures = model_bench.model_figures(replace(IDEAL, vos_core=0.0), 0.5, transistors2)
    assert figures["model2_mv"] == pytest.approx(475)
    assert figures["error2_pct"] == pytest.approx(error, rel=1e-6)
    assert figures["gain2_db"] == pytest.approx(20, abs=1e-9)
    assert figures["error_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("function, text", [
    (model_bench.open_loop_gain, "ota_gain = 1.5e4\n"),
    (model_bench.open_loop_gain, "ota_gain = -1.5e4\nota_phase = 0.1\n"),
    (model_bench.open_loop_gain, "ota_gain = 1.5e4\nota_phase = 179\n"),
    (lambda text: model_bench.open_loop_gain(text, "2"), "ota_gain = 1.5e4\nota_phase = 0.1\n"),
    (lambda text: model_bench.open_loop_gain(text, "2"), "ota_gain2 = 1.5e4x\nota_phase2 = 0.1\n"),
    (model_bench.settled_transistors, "run_phase1 = 0.5\nrun_phase2 = nan\n"),
    (model_bench.resistor_halves, "fb_low_bridgep = 1e-6\n"),
])
def test_garbled_logs_fail(function, text):
    with pytest.raises(SimulationError):
        function(text)


@pytest.mark.parametrize("transistors, transistors2", [(-0.5, 0.475), (0.5, -0.475), (0.5, 0.0)])
def test_settled_output_must_be_positive(transistors, transistors2):
    with pytest.raises(SimulationError):
        model_bench.model_figures(IDEAL, transistors, transistors2)


def test_open_loop_gain_of_each_range():
    text = "ota_gain = 2.2e4\nota_phase = -0.01\nota_gain2 = 1.9e4\nota_phase2 = -0.02\n"
    assert model_bench.open_loop_gain(text) == 2.2e4
    assert model_bench.open_loop_gain(text, "2") == 1.9e4


def test_gain_control_raises_the_range_pin_before_the_second_pass():
    lines = model_bench.gain_control(1.14)
    first, second = [index for index, line in enumerate(lines) if line.startswith("ac ")]
    assert lines[first - 1] == "alter vrange dc=0"
    assert lines[second - 1] == "alter vrange dc=1.14"
    assert "let ota_gain2 = real(forward)" in lines[second:]


# ----------------------------------------------------------------------------
# Feedback network and bench runs in ngspice
# ----------------------------------------------------------------------------

def _feedback_run(tmp_path, netlist_text, gain_range=1):
    header = tmp_path / "header.spice"
    header.write_text("* test header\n.option rshunt=1e12\n.temp 27\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    deck = model_bench.resistor_deck(header, netlist, 0.5505, 0.6, gain_range)
    return model_bench.resistor_halves(run(deck, "model_feedback", tmp_path))


def test_range2_feedback_halves_in_ngspice(tmp_path):
    # Rf1 of 100 and 99 kohm plus 1 kohm across 900 kohm, only with range and en high
    text = (CASES / "model_fb_range.spice").read_text()
    halves = _feedback_run(tmp_path, text, 2)
    switched = 1 / (1 / 1e3 + 1 / 900e3)
    assert halves["rf_p"] == pytest.approx(100e3 + switched, rel=1e-5)
    assert halves["rf_n"] == pytest.approx(99e3 + switched, rel=1e-5)
    assert halves["rs_rin_p"] == pytest.approx(10e3, rel=1e-5)
    halves = _feedback_run(tmp_path, text, 1)
    assert halves["rf_p"] == pytest.approx(1e6, rel=1e-5)
    assert halves["rf_n"] == pytest.approx(0.999e6, rel=1e-5)


def test_range2_feedback_needs_en_as_well(tmp_path):
    text = (CASES / "model_fb_range.spice").read_text().replace("v(en) > 0.6", "v(en) < 0.6")
    halves = _feedback_run(tmp_path, text, 2)
    assert halves["rf_p"] == pytest.approx(1e6, rel=1e-5)


@pytest.mark.parametrize("gain_range", [0, 3])
def test_feedback_deck_of_an_unknown_range_fails(tmp_path, gain_range):
    with pytest.raises(ValueError, match="gain range"):
        model_bench.resistor_deck(tmp_path / "h", tmp_path / "n", 0.55, 0.6, gain_range)


def test_feedback_halves_in_ngspice(tmp_path):
    halves = _feedback_run(tmp_path, (CASES / "model_fb.spice").read_text())
    assert halves["rs_rin_p"] == pytest.approx(10e3, rel=1e-5)
    assert halves["rs_rin_n"] == pytest.approx(10e3, rel=1e-5)
    assert halves["rf_p"] == pytest.approx(1e6, rel=1e-5)
    assert halves["rf_n"] == pytest.approx(0.99e6, rel=1e-5)


def test_open_feedback_half_moves_the_gain_off_its_row(tmp_path):
    text = (CASES / "model_fb.spice").read_text().replace("sump outn 1meg", "sump open 1meg")
    halves = _feedback_run(tmp_path, text)
    assert halves["rf_p"] > 1e10
    gain_db = 20 * math.log10(model.closed_loop_gain(replace(_parameters(halves), a0=15e3)))
    assert not 39.5 <= gain_db <= 40.5


def test_bench_fails_on_ngspice_error(tmp_path, monkeypatch):
    project = tmp_path / "project"
    (project / "cells").mkdir(parents=True)
    (project / "cells" / "noaci_ota.spice").write_text("* empty\n")
    (project / "cells" / "noaci_amp.spice").write_text(
        ".subckt noaci_amp vdd vss inp inn outp outn vcm ph1 ph2 t7 t6 t5 t4 t3 t2 t1 t0 range en\n"
        "xload vdd vss nokit_load\n.ends noaci_amp\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no leaf cells\n")
    setup = Setup(project, tmp_path, ".temp 27\n.param vdd=1.2\n", netlist)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(SimulationError, match="model_reads"):
        model_bench.run_model(setup)
    monkeypatch.delenv("SIGNOFF_CORNER")
    with pytest.raises(SimulationError, match="SIGNOFF_CORNER"):
        model_bench.run_model(setup)


def test_function_check_samples_the_fifth_period_at_a_bounded_step():
    lines = model_bench.function_control()
    assert "tran 20n 0.000100028 0 2e-07" in lines
    assert "meas tran settled_phase1 find out at=8.95275e-05" in lines
    assert "meas tran settled_phase2 find out at=9.95275e-05" in lines


def test_range2_check_samples_the_second_period():
    lines = model_bench.function_control(model_bench.RANGE2_PERIOD)
    assert "tran 20n 4.00275e-05 0 2e-07" in lines
    assert "meas tran settled_phase1 find out at=2.95275e-05" in lines
    assert "meas tran settled_phase2 find out at=3.95275e-05" in lines

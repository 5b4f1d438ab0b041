# ============================================================================
# test_psrr.py    Supply-tone terms, mismatch draws and the psrr bench
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from noaci_bench import deck, psrr_bench, tones
from noaci_bench.deck import HeaderError
from noaci_bench.ngspice import SimulationError
from test_bench import FAST_HEADER, MODELS, SLOW_HEADER, TT_HEADER, _part, _project, _run, _sections

OMEGA = 2 * np.pi * tones.TONE_FREQUENCY
SIN18 = math.sin(math.radians(18))
COS18 = math.cos(math.radians(18))


def _grid(stop=260e-6, step=20e-9):
    return np.linspace(0.0, stop, round(stop / step) + 1)


def _chopper(time):
    # +1 in phase 1, -1 in phase 2, a grid point on an edge starts the next phase
    half_periods = np.floor(time / (deck.PERIOD / 2) + 1e-6)
    return np.where(half_periods % 2 == 0, 1.0, -1.0)


def _db(output_amplitude):
    return 20 * math.log10(20e-3 / (output_amplitude / 100))


def _write(path, time, value, header="time out"):
    lines = [header] + [f" {t:.15e}  {v:.15e}" for t, v in zip(time, value)]
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------
# Window and sample instants
# ----------------------------------------------------------------------------

def test_tone_window_and_pairs():
    start, stop = tones.tone_window()
    assert (start, stop) == pytest.approx((60e-6, 260e-6))

    pairs = tones.tone_pairs(start, stop)
    assert len(pairs) == 10
    assert pairs[0] == pytest.approx((69.5275e-6, 79.5275e-6))
    assert pairs[-1] == pytest.approx((249.5275e-6, 259.5275e-6))
    assert pairs[0] == pytest.approx(deck.sample_instants(3))
    assert pairs[0] == pytest.approx(deck.Timing(settle_periods=3).samples)


def test_tone_pairs_need_whole_periods():
    with pytest.raises(ValueError):
        tones.tone_pairs(60e-6, 270e-6)


def test_tone_control_writes_the_waveform():
    lines = tones.tone_control("wave.txt")
    assert "tran 20n 0.00026 0 2e-07" in lines
    assert lines[-1] == "wrdata wave.txt out"
    assert lines.index("set wr_singlescale") < len(lines) - 1
    assert lines.index("set wr_vecnames") < len(lines) - 1
    assert lines[0] == "save outp outn vcm"
    assert "meas tran period_cm avg cm from=6e-05 to=0.00026" in lines
    assert tones.tone_supply() == "sin({vdd} 0.02 10000)"


# ----------------------------------------------------------------------------
# Fourier terms
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("phase", [0.0, 40.0, 135.0, -90.0])
def test_tone_of_known_amplitude(phase):
    # DC and chopper ripple must not leak into the 10 kHz terms
    time = _grid()
    value = 3e-3 * np.cos(OMEGA * time + math.radians(phase)) + 1e-3 + 2e-3 * _chopper(time)
    start, stop = tones.tone_window()
    assert tones.continuous_term(time, value, start, stop) == pytest.approx(3e-3, rel=1e-2)

    # samples 10 us apart average a tone down by cos(18 deg)
    pairs = tones.tone_pairs(start, stop)
    assert tones.pair_term(time, value, pairs) == pytest.approx(3e-3 * COS18, rel=1e-2)


def test_pairs_take_late_samples_phase1_first():
    # Phase 2 repeats the phase-1 tone 10 us late, so only pairs of a phase-1
    # sample and the following phase-2 sample see the full amplitude. The first
    # 2 us of each phase carry a larger tone that an early sample would read.
    time = _grid()
    local = time % deck.PERIOD
    late = np.where(local < deck.PERIOD / 2, np.cos(OMEGA * time),
                    np.cos(OMEGA * (time - deck.PERIOD / 2)))
    early = 3 * np.cos(OMEGA * time)
    value = 1e-3 * np.where(local % (deck.PERIOD / 2) < 2e-6, early, late)

    figures = tones.tone_figures(time, value)
    assert figures["pairs_db"] == pytest.approx(_db(1e-3), abs=0.05)

    # a phase-2 sample followed by the next phase-1 sample reads cos(36 deg)
    start, stop = tones.tone_window()
    swapped = [(second - deck.PERIOD, first)
               for first, second in tones.tone_pairs(start, stop)]
    assert tones.pair_term(time, value, swapped) == pytest.approx(
        1e-3 * math.cos(math.radians(36)), rel=1e-2)


@pytest.mark.parametrize("phase", [0.0, 70.0])
def test_chopped_tone_reaches_only_the_pairs(phase):
    # C sin(wt) chopped: the pair is C/2 (sin(wt1) - sin(wt1 + 36 deg)),
    # which is -C sin(18 deg) cos(wt1 + 18 deg)
    time = _grid()
    value = 5e-3 * np.sin(OMEGA * time + math.radians(phase)) * _chopper(time)
    start, stop = tones.tone_window()
    assert tones.continuous_term(time, value, start, stop) < 5e-3 * 1e-3
    pairs = tones.tone_pairs(start, stop)
    assert tones.pair_term(time, value, pairs) == pytest.approx(5e-3 * SIN18, rel=1e-2)


def test_40khz_term_reaches_only_the_pairs():
    # A 40 kHz sine advances 144 deg between the samples of a pair, so the pair
    # holds A cos(72 deg) = A sin(18 deg), aliased to 10 kHz by the 50 kHz pairs.
    time = _grid()
    value = 4e-3 * np.sin(4 * OMEGA * time + 0.3)
    start, stop = tones.tone_window()
    assert tones.continuous_term(time, value, start, stop) < 4e-3 * 1e-3
    pairs = tones.tone_pairs(start, stop)
    assert tones.pair_term(time, value, pairs) == pytest.approx(4e-3 * SIN18, rel=1e-2)


def test_terms_need_the_whole_window():
    time = _grid(stop=200e-6)
    value = np.cos(OMEGA * time)
    start, stop = tones.tone_window()
    with pytest.raises(SimulationError):
        tones.continuous_term(time, value, start, stop)
    with pytest.raises(SimulationError):
        tones.pair_term(time, value, tones.tone_pairs(start, stop))


# ----------------------------------------------------------------------------
# Rejection
# ----------------------------------------------------------------------------

def test_rejection_of_known_terms():
    # 2 mV at the output is 20 uV at the input, 1000 times under 20 mV
    assert tones.rejection_db(2e-3) == pytest.approx(60.0)
    assert tones.rejection_db(1e-3) == pytest.approx(66.0206)


@pytest.mark.parametrize("continuous, pairs", [(1e-4, 2e-4), (2e-4, 1e-4)])
def test_rejection_is_the_lower_in_both_orders(continuous, pairs):
    figures = tones.rejection_figures(continuous, pairs)
    assert figures["cont_db"] == pytest.approx(_db(continuous))
    assert figures["pairs_db"] == pytest.approx(_db(pairs))
    assert figures["rejection_db"] == pytest.approx(80.0)


@pytest.mark.parametrize("steady, chopped, lower", [
    (2e-3, 1e-3, "cont_db"),
    (1e-4, 5e-3, "pairs_db"),
])
def test_waveform_rejection_is_the_lower(steady, chopped, lower):
    time = _grid()
    value = steady * np.sin(OMEGA * time) + chopped * np.sin(OMEGA * time) * _chopper(time)
    figures = tones.tone_figures(time, value)
    assert figures["cont_db"] == pytest.approx(_db(steady), abs=0.1)
    # the steady and chopped parts of a pair are in quadrature
    assert figures["pairs_db"] == pytest.approx(
        _db(math.hypot(steady * COS18, chopped * SIN18)), abs=0.1)
    assert figures["rejection_db"] == figures[lower]


@pytest.mark.parametrize("term", [0.0, -1e-3, float("nan"), float("inf")])
def test_rejection_of_no_term_fails(term):
    with pytest.raises(SimulationError):
        tones.rejection_db(term)


# ----------------------------------------------------------------------------
# Waveform file
# ----------------------------------------------------------------------------

def test_waveform_file_round_trip(tmp_path):
    time = _grid()
    value = 2e-3 * np.cos(OMEGA * time)
    path = _write(tmp_path / "wave.txt", time, value)
    read_time, read_value = tones.tone_waveform(path)
    assert read_time == pytest.approx(time, rel=1e-12, abs=1e-18)
    assert tones.tone_figures(read_time, read_value)["cont_db"] == pytest.approx(
        _db(2e-3), abs=0.05)


def _garble(path, line, text):
    lines = path.read_text().splitlines()
    lines[line] = text
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("damage, message", [
    (lambda path: path.unlink(), "missing"),
    (lambda path: path.write_text(""), "header"),
    (lambda path: path.write_text("time out\n"), "data lines"),
    (lambda path: _garble(path, 0, "time v(outp)"), "header"),
    (lambda path: _garble(path, 5000, " 9.998e-05  0.0x1"), "unparsed"),
    (lambda path: _garble(path, 5000, " 9.998e-05"), "unparsed"),
    (lambda path: _garble(path, 5000, " 9.998e-05  nan"), "unparsed"),
    (lambda path: _garble(path, 5000, " 9.998e-05  1e999"), "out of range"),
    (lambda path: _garble(path, 5000, " 1.0e-05  0.0"), "increase"),
])
def test_broken_waveform_fails(tmp_path, damage, message):
    time = _grid()
    path = _write(tmp_path / "wave.txt", time, np.cos(OMEGA * time))
    damage(path)
    with pytest.raises(SimulationError, match=message):
        tones.tone_waveform(path)


def test_short_waveform_fails(tmp_path):
    time = _grid(stop=259e-6)
    path = _write(tmp_path / "wave.txt", time, np.cos(OMEGA * time))
    with pytest.raises(SimulationError, match="covers"):
        tones.tone_waveform(path)


def test_waveform_at_the_step_bound_passes(tmp_path):
    time = _grid(step=200e-9)
    path = _write(tmp_path / "wave.txt", time, np.cos(OMEGA * time))
    read_time, value = tones.tone_waveform(path)
    assert len(read_time) == 1301
    assert value[0] == pytest.approx(1.0)


def test_coarse_waveform_fails(tmp_path):
    time = _grid(step=400e-9)
    path = _write(tmp_path / "wave.txt", time, np.cos(OMEGA * time))
    with pytest.raises(SimulationError, match="coarser"):
        tones.tone_waveform(path)


# ----------------------------------------------------------------------------
# Mismatch draws
# ----------------------------------------------------------------------------

SLOW_PLAIN = SLOW_HEADER.replace("_mismatch", "").replace("seed=3", "seed=1")
FAST_PLAIN = FAST_HEADER.replace("_mismatch", "").replace("seed=3", "seed=1")
TT_PLAIN = TT_HEADER.replace("_mismatch", "").replace("seed=3", "seed=1")


def test_mismatch_header_is_the_sample_of_the_same_seed():
    # seed 3 of a plain slow header is CI's slow sample 3, line for line
    assert deck.mismatch_header(SLOW_PLAIN, 3) == SLOW_HEADER
    assert _sections(deck.mismatch_header(FAST_PLAIN, 5)) == [
        "mos_ff_mismatch", "mos_ff_mismatch", "res_bcs_mismatch",
        "cap_bcs_mismatch", "hbt_bcs_mismatch", "dio_ff",
    ]
    assert ".option seed=5 reltol=1e-4 method=gear\n" in deck.mismatch_header(FAST_PLAIN, 5)


def test_mismatch_draw_trims_at_typical_with_its_seed():
    # corner to mismatch, then mismatch to typical for the trim
    typical = deck.rewrite_header(deck.mismatch_header(FAST_PLAIN, 4))
    assert _sections(typical) == [
        "mos_tt_mismatch", "mos_tt_mismatch", "res_typ_mismatch",
        "cap_typ_mismatch", "hbt_typ_mismatch", "dio_tt",
    ]
    assert ".option seed=4 reltol=1e-4 method=gear\n" in typical
    assert ".temp 27\n" in typical and ".param vdd=1.2\n" in typical


def test_plain_header_gives_five_draws():
    draws = deck.mismatch_draws(FAST_PLAIN)
    assert [seed for seed, _ in draws] == [1, 2, 3, 4, 5]
    for seed, header in draws:
        assert header == deck.mismatch_header(FAST_PLAIN, seed)
        assert deck.header_seed(header) == seed


def test_header_with_samples_is_its_own_draw():
    draws = deck.mismatch_draws(FAST_HEADER.replace("seed=3", "seed=7"))
    assert draws == [(7, FAST_HEADER.replace("seed=3", "seed=7"))]


@pytest.mark.parametrize("broken, message", [
    (SLOW_PLAIN.replace(".option seed=1 reltol=1e-4 method=gear\n", ""), "seed 0 times"),
    (SLOW_PLAIN.replace("seed=1 ", ""), "seed 0 times"),
    (SLOW_PLAIN + ".options seed=2\n", "seed 2 times"),
    (SLOW_PLAIN.replace("seed=1", "seed=one"), "whole number"),
    (SLOW_PLAIN.replace("seed=1", "seed=-1"), "whole number"),
    ("\n".join(line for line in SLOW_PLAIN.splitlines() if "cornerMOS" not in line), "no MOS"),
    (SLOW_PLAIN.replace("mos_ss", "mos_nokit", 1), "mos_nokit"),
    (SLOW_PLAIN.replace("res_wcs", "res_stat"), "res_stat"),
    (SLOW_PLAIN.replace("res_wcs", "res_wcs_mismatch"), "mixes"),
])
def test_broken_header_for_draws_fails(broken, message):
    with pytest.raises(HeaderError, match=message):
        deck.mismatch_draws(broken)


@pytest.mark.parametrize("rejections, worst", [
    ({1: 81.0, 2: 74.5, 3: 90.2}, 2),
    ({1: 74.5, 2: 81.0, 3: 90.2}, 1),
    ({1: 90.2, 2: 81.0, 3: 74.5}, 3),
])
def test_worst_draw_in_any_order(rejections, worst):
    assert psrr_bench.worst_draw(rejections) == worst


def test_no_draw_fails():
    with pytest.raises(SimulationError):
        psrr_bench.worst_draw({})


# ----------------------------------------------------------------------------
# Whole bench on a behavioural stand-in
# ----------------------------------------------------------------------------

# draw k: offset, chopped supply term at the input, steady term at the output
DRAW_PARTS = {
    1: _part(-0.5e-3, supply_out=0.01),
    2: _part(-1.0e-3, supply_out=0.025),
    3: _part(-1.5e-3, supply_in=0.001, supply_out=0.001),
    4: _part(-2.0e-3, supply_out=0.005),
    5: _part(-2.5e-3, supply_out=0.002),
}


def _draw_parts(monkeypatch, parts):
    # the stand-in takes each draw's part from a line after its header
    rewrite = deck.mismatch_header
    monkeypatch.setattr(deck, "mismatch_header",
                        lambda text, seed: rewrite(text, seed) + parts[seed])


def test_psrr_bench_known_answer(tmp_path, monkeypatch, capsys):
    _draw_parts(monkeypatch, DRAW_PARTS)
    project, environment = _project(tmp_path, TT_PLAIN, "")
    status, figures, err = _run(monkeypatch, capsys, project, environment, "psrr")
    assert status == 0, err

    for seed in range(1, 6):
        assert figures[f"draw{seed}_code"] == 10 * seed
        assert figures[f"draw{seed}_rejected"] == 0
        assert figures[f"draw{seed}_cm_error_mv"] < 1e-3
    assert figures["draw1_cont_db"] == pytest.approx(80.0, abs=0.1)
    assert figures["draw2_cont_db"] == pytest.approx(_db(0.025 * 20e-3), abs=0.1)
    assert figures["draw5_rejection_db"] == pytest.approx(_db(0.002 * 20e-3), abs=0.1)

    # draw 3 is worst through its chopped input term, which only the pairs see
    steady = 0.001 * 20e-3
    chopped = 101 * 0.001 * 20e-3
    assert figures["draw3_cont_db"] == pytest.approx(100.0, abs=0.1)
    assert figures["draw3_pairs_db"] == pytest.approx(
        _db(math.hypot(steady * COS18, chopped * SIN18)), abs=0.1)
    assert figures["draw3_rejection_db"] == figures["draw3_pairs_db"]
    assert figures["worst_draw"] == 3
    assert figures["rejection_db"] == figures["draw3_rejection_db"]

    run = Path(environment["SIGNOFF_DIR"]) / "draw3"
    text = (run / "psrr.sp").read_text()
    assert "vsupply vdd 0 sin({vdd} 0.02 10000)" in text
    assert "vbridgep bp 0 0.55" in text
    assert "vtrim5 trim5s 0 dc 0" in text and "vtrim4 trim4s 0 dc {vdd}" in text
    assert "vtrim1 trim1s 0 dc {vdd}" in text and "vtrim0 trim0s 0 dc 0" in text
    assert (run / ".spiceinit").is_file()
    for name in ("typical_header.spice", "corner_header.spice"):
        header = (run / name).read_text()
        assert "mos_tt_mismatch" in header
        assert deck.header_seed(header) == 3


def test_psrr_bench_with_samples_measures_one_draw(tmp_path, monkeypatch, capsys):
    project, environment = _project(tmp_path, TT_HEADER, _part(-2.1e-3, supply_out=0.01))
    status, figures, err = _run(monkeypatch, capsys, project, environment, "psrr")
    assert status == 0, err
    assert figures["worst_draw"] == 3
    assert figures["draw3_code"] == 42
    assert figures["rejection_db"] == pytest.approx(80.0, abs=0.1)
    assert not any(name.startswith("draw1_") for name in figures)


def test_psrr_bench_fails_on_a_failed_draw(tmp_path, monkeypatch, capsys):
    _draw_parts(monkeypatch, {**DRAW_PARTS, 2: _part(7e-3)})
    project, environment = _project(tmp_path, TT_PLAIN, "")
    status, figures, err = _run(monkeypatch, capsys, project, environment, "psrr")
    assert status == 1
    assert "draw 2: " in err and "beyond" in err
    assert "draw1_rejection_db" in figures
    assert "rejection_db" not in figures
    # The draws run side by side, so a later draw may have run, but nothing
    # after the failed draw is reported.
    assert "draw3_rejection_db" not in figures


def test_psrr_bench_fails_without_a_seed(tmp_path, monkeypatch, capsys):
    header = TT_PLAIN.replace("seed=1 ", "")
    project, environment = _project(tmp_path, header, _part(1e-3))
    status, figures, err = _run(monkeypatch, capsys, project, environment, "psrr")
    assert status == 1
    assert "seed" in err
    assert figures == {}


def test_psrr_bench_never_reads_a_stale_waveform(tmp_path, monkeypatch, capsys):
    project, environment = _project(tmp_path, TT_HEADER, _part(1e-3, supply_out=0.01))
    run = Path(environment["SIGNOFF_DIR"]) / "draw3"
    run.mkdir()
    time = _grid()
    _write(run / tones.TONE_WAVEFORM, time, 1e-3 * np.cos(OMEGA * time))

    control = tones.tone_control
    monkeypatch.setattr(psrr_bench, "tone_control", lambda waveform: control(waveform)[:-1])
    status, figures, err = _run(monkeypatch, capsys, project, environment, "psrr")
    assert status == 1
    assert "missing waveform" in err
    assert "rejection_db" not in figures

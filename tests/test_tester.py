# ============================================================================
# test_tester.py    Seeded SAR reader and trim statistics
# ============================================================================

import math

import numpy as np
import pytest

from noaci.tester import (PARTS, SEED, Part, compare_parts, draw_parts, sar_reader,
                          trim_statistics)
from noaci.trim import (DEFAULT_PAIRS, NOISE_GAIN, NOMINAL_LSB, SAMPLE_NOISE, SAR_STEP,
                        STEP_ERROR, HeldReader, find_code)

PHASES    = (0.1234, -0.0567)
IDEAL     = tuple(2.0 ** bit for bit in range(7))
SLOPE     = 11.1e-3
TOP_LEVEL = 511.5 * SAR_STEP


def fixed(code):
    return PHASES


def constant(phase1, phase2):
    return lambda code: (phase1, phase2)


def sample_error(noise):
    return math.hypot(noise, SAR_STEP / math.sqrt(12))


# ----------------------------------------------------------------------------
# Reader known answers
# ----------------------------------------------------------------------------

def test_mean_equals_noiseless():
    phase1, phase2 = sar_reader(fixed, SAMPLE_NOISE, 1)(0, 100_000)
    assert abs(phase1 - PHASES[0]) < 30e-6
    assert abs(phase2 - PHASES[1]) < 30e-6


@pytest.mark.parametrize("noise", [SAMPLE_NOISE, 5e-3])
def test_sample_rms_matches_noise(noise):
    read = sar_reader(fixed, noise, 2)
    samples = np.array([read(0, 1) for _ in range(20_000)])
    assert samples.std(axis=0) == pytest.approx([sample_error(noise)] * 2, rel=0.03)

    # independent phases, so the step has sqrt(2) of one sample
    steps = samples[:, 0] - samples[:, 1]
    assert steps.std() == pytest.approx(math.sqrt(2) * sample_error(noise), rel=0.03)


def test_averaged_step_error():
    read = sar_reader(fixed, SAMPLE_NOISE, 3)
    steps = np.array([phase1 - phase2 for phase1, phase2 in
                      (read(0, DEFAULT_PAIRS) for _ in range(4000))])
    assert steps.mean() == pytest.approx(PHASES[0] - PHASES[1], abs=50e-6)
    assert steps.std() == pytest.approx(STEP_ERROR, rel=0.04)


@pytest.mark.parametrize("volts, level", [
    (0.3e-3,  0.5),
    (-0.3e-3, -0.5),
    (1.0e-3,  1.5),
    (-1.0e-3, -1.5),
    (0.1234,  126.5),
    (0.499,   510.5),
])
def test_quantization(volts, level):
    read = sar_reader(constant(volts, -volts), 0.0, 1)
    assert read(0, 1) == (level * SAR_STEP, -level * SAR_STEP)
    assert read(0, 8) == (level * SAR_STEP, -level * SAR_STEP)


def test_noisy_samples_sit_on_levels():
    read = sar_reader(fixed, SAMPLE_NOISE, 4)
    levels = np.array([read(0, 1) for _ in range(200)]) / SAR_STEP - 0.5
    assert np.allclose(levels, np.round(levels), atol=1e-9)
    assert len(np.unique(levels[:, 0])) > 5


@pytest.mark.parametrize("volts", [0.5, 0.7, 3.0])
def test_clipping_at_full_scale(volts):
    read = sar_reader(constant(volts, -volts), 0.0, 1)
    assert read(0, 1) == (TOP_LEVEL, -TOP_LEVEL)
    assert read(0, 1) == pytest.approx((0.5, -0.5), abs=SAR_STEP / 2)


def test_noise_never_reads_past_full_scale():
    phase1, phase2 = sar_reader(constant(0.7, -0.7), 30e-3, 5)(0, 1000)
    assert phase1 == TOP_LEVEL
    assert phase2 == -TOP_LEVEL


def test_seed_repeats():
    codes = [0, -32, 5, 5, 6]

    def run(seed):
        read = sar_reader(fixed, SAMPLE_NOISE, seed)
        return [read(code, 4) for code in codes]

    first = run(7)
    assert run(7) == first
    assert run(8) != first
    assert first[2] != first[3]


# ----------------------------------------------------------------------------
# Procedure through the reader
# ----------------------------------------------------------------------------

def test_part_known_answer():
    part = Part(1.3e-3, NOMINAL_LSB, IDEAL)
    core = 1.3e-3 - 26 * NOMINAL_LSB
    assert part(-26) == pytest.approx((NOISE_GAIN * core, -NOISE_GAIN * core), rel=1e-12)
    assert Part(0.0, NOMINAL_LSB, (1.5, 2.5) + IDEAL[2:])(3)[0] == pytest.approx(
        NOISE_GAIN * 4 * NOMINAL_LSB, rel=1e-12)
    assert Part(6e-3, NOMINAL_LSB, IDEAL)(0) == (0.5, -0.5)


@pytest.mark.parametrize("offset_mv", [1.3, -2.9, 5.2])
def test_noisy_search_finds_the_noiseless_code(offset_mv):
    part = Part(offset_mv * 1e-3, NOMINAL_LSB, IDEAL)
    reference = find_code(HeldReader(part))
    found = find_code(sar_reader(part, SAMPLE_NOISE, 11))
    assert found.code == reference.code == round(-offset_mv * 1e-3 / NOMINAL_LSB)
    assert found.pairs == DEFAULT_PAIRS
    assert abs(found.step - reference.step) < 4 * STEP_ERROR
    assert not found.rejected


def test_noisy_search_with_reversed_trim():
    part = Part(-2.9e-3, NOMINAL_LSB, IDEAL)
    reversed_part = lambda code: part(-code)
    found = find_code(sar_reader(reversed_part, SAMPLE_NOISE, 12), expected_sign=-1)
    assert found.code == -53
    assert not found.rejected


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("noise", [-1e-3, float("nan"), float("inf"), "1e-3", None, True])
def test_garbled_noise_fails(noise):
    with pytest.raises(ValueError, match="noise"):
        sar_reader(fixed, noise, 1)


def test_missing_seed_fails():
    with pytest.raises(ValueError, match="seed"):
        sar_reader(fixed, SAMPLE_NOISE, None)


def test_part_not_callable_fails():
    with pytest.raises(ValueError, match="callable"):
        sar_reader(PHASES, SAMPLE_NOISE, 1)


@pytest.mark.parametrize("pairs", [0, -1, 2.5, "4", True, None])
def test_garbled_pairs_fail(pairs):
    with pytest.raises(ValueError, match="pairs"):
        sar_reader(fixed, SAMPLE_NOISE, 1)(0, pairs)


@pytest.mark.parametrize("phases", [None, 0.1, (0.1,), (0.1, 0.2, 0.3), (0.1, float("nan")),
                                    ("0.1", 0.2), (True, 0.2)])
def test_garbled_part_fails(phases):
    with pytest.raises(ValueError, match="code 0"):
        sar_reader(lambda code: phases, SAMPLE_NOISE, 1)(0, 1)


@pytest.mark.parametrize("arguments", [{"parts": 0}, {"parts": 2.5}, {"seed": -1}, {"seed": None},
                                       {"pairs": 0}, {"noise": -1e-3}])
def test_garbled_statistics_arguments_fail(arguments):
    with pytest.raises(ValueError):
        trim_statistics(**{"parts": 5, **arguments})


def test_no_parts_fails():
    with pytest.raises(ValueError, match="no parts"):
        compare_parts([])


# ----------------------------------------------------------------------------
# Counting known answers
# ----------------------------------------------------------------------------

def gap_part(gap, residual):
    # A gap of twice gap between codes -1 and 0, nominal slope elsewhere
    def part(code):
        step = SLOPE * code + gap if code >= 0 else SLOPE * (code + 1) - gap
        return residual + step / 2, residual - step / 2
    return part


class DriftingPart:
    # The offset moves once code 0 is read a second time, which is the
    # first read of the search after the noiseless one.
    def __init__(self, before, after):
        self.offsets = [before, after]
        self.reads_of_zero = 0

    def __call__(self, code):
        self.reads_of_zero += code == 0
        offset = self.offsets[self.reads_of_zero > 1]
        return Part(offset, NOMINAL_LSB, IDEAL)(code)


def test_counting_known_answers():
    # Without noise, quantization alone moves the gap parts across 8 mV.
    # Phases of plus and minus 3.95 mV read 4.39 mV, so 7.9 mV reads 8.79 mV.
    # A residual of 0.45 mV puts 8.1 mV at 4.39 and -3.42 mV, 7.81 mV.
    parts = [
        Part(1.3e-3, NOMINAL_LSB, IDEAL),          # good, kept
        gap_part(7.9e-3, 0.0),                     # good, rejected
        gap_part(8.1e-3, 0.45e-3),                 # bad, accepted
        Part(-1.7e-3, NOMINAL_LSB / 2, IDEAL),     # bad, rejected
        Part(7.5e-3, NOMINAL_LSB, IDEAL),          # beyond the span
        DriftingPart(1.3e-3, 1.5e-3),              # code -24, then -27
    ]
    statistics = compare_parts(parts, pairs=1, noise=0.0, seed=1)
    assert (statistics.parts, statistics.pairs, statistics.seed) == (6, 1, 1)
    assert statistics.good == 3
    assert statistics.bad == 3
    assert statistics.false_rejects == 1
    assert statistics.false_accepts == 1
    assert statistics.code_misses == 1
    assert statistics.failures == 1


# ----------------------------------------------------------------------------
# Seeded parts
# ----------------------------------------------------------------------------

def test_drawn_parts():
    parts = draw_parts(PARTS, np.random.default_rng(SEED))
    offsets = np.array([part.offset for part in parts])
    lsbs = np.array([part.lsb for part in parts])
    weights = np.array([part.weights for part in parts])
    assert abs(offsets.mean()) < 0.1e-3
    assert offsets.std() == pytest.approx(1e-3, rel=0.08)
    assert lsbs.mean() == pytest.approx(NOMINAL_LSB, rel=0.005)
    assert lsbs.std() / lsbs.mean() == pytest.approx(0.03, rel=0.1)
    assert weights.mean(axis=0) == pytest.approx(IDEAL, abs=0.01)
    assert weights[:, 6].std() == pytest.approx(0.02 * 8, rel=0.1)


def test_statistics_repeat_for_a_seed():
    first = trim_statistics(pairs=1, parts=50, seed=3)
    assert trim_statistics(pairs=1, parts=50, seed=3) == first
    assert draw_parts(5, np.random.default_rng(3)) != draw_parts(5, np.random.default_rng(4))


@pytest.fixture(scope="module")
def default_statistics():
    return trim_statistics()


@pytest.fixture(scope="module")
def single_pair():
    return trim_statistics(pairs=1)


def report(statistics):
    print(f"{statistics.parts} parts, seed {statistics.seed}, {statistics.pairs} pairs: "
          f"{statistics.good} good, {statistics.code_misses} codes off by more than one, "
          f"{statistics.false_rejects} good rejected, {statistics.false_accepts} bad accepted, "
          f"{statistics.failures} failed")


def test_default_pairs_over_seeded_parts(default_statistics):
    statistics = default_statistics
    report(statistics)
    assert (statistics.parts, statistics.pairs, statistics.seed) == (PARTS, DEFAULT_PAIRS, SEED)
    assert statistics.good >= 0.95 * statistics.parts
    assert statistics.false_rejects <= 0.01 * statistics.good
    assert statistics.code_misses <= 0.01 * statistics.parts
    assert statistics.false_accepts <= 0.01 * statistics.parts


def test_one_pair_is_clearly_worse(default_statistics, single_pair):
    report(single_pair)
    assert single_pair.good == default_statistics.good
    assert single_pair.false_rejects >= 0.005 * single_pair.good
    assert single_pair.false_rejects >= 4 * max(1, default_statistics.false_rejects)


def test_wide_lsb_spread():
    # Many parts fail the slope window or the 8 mV step here, so bad
    # parts are accepted only near those edges.
    statistics = trim_statistics(lsb_spread=0.3)
    report(statistics)
    assert statistics.bad >= 100
    assert statistics.false_accepts <= 0.03 * statistics.bad
    assert statistics.false_rejects <= 0.01 * statistics.good
    assert statistics.code_misses <= 0.01 * statistics.parts

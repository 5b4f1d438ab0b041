# ============================================================================
# test_trim.py    Trim search against synthetic parts
# ============================================================================

import math

import pytest

from noaci.trim import (CODE_LIMIT, DEFAULT_PAIRS, LARGEST_GOOD_STEP, NOMINAL_LSB, REJECT_STEP,
                        SAMPLE_NOISE, SAR_STEP, STEP_ERROR, AveragingReader, HeldReader, TrimError,
                        find_code)

NOISE_GAIN  = 101
LSB         = 50.3e-6
RESIDUAL    = 15e-3
FULL_SCALE  = 0.5
CLIP_LEVEL  = 0.475


# ----------------------------------------------------------------------------
# Synthetic parts
# ----------------------------------------------------------------------------

def _clip(value):
    return max(-FULL_SCALE, min(FULL_SCALE, value))


def dac_voltage(code, lsb=LSB, weights=None):
    weights = weights or [2 ** bit for bit in range(7)]
    magnitude = sum(weight for bit, weight in enumerate(weights) if (abs(code) >> bit) & 1)
    return math.copysign(magnitude * lsb, code) if code else 0.0


def chopped_part(offset, lsb=LSB, residual=RESIDUAL, weights=None, polarity=+1, log=None,
                 gain=NOISE_GAIN):
    # The core offset and the trim current sit between the choppers, so both
    # change sign together from phase 1 to phase 2. The residual does not.
    def read(code):
        if log is not None:
            log.append(code)
        core = offset + polarity * dac_voltage(code, lsb, weights)
        return _clip(gain * core + residual), _clip(-gain * core + residual)
    return HeldReader(read)


def table_part(steps, residual=RESIDUAL):
    def read(code):
        step = steps(code)
        return residual + step / 2, residual - step / 2
    return HeldReader(read)


def best_code(read):
    usable = {}
    for code in range(-CODE_LIMIT, CODE_LIMIT + 1):
        phase1, phase2 = read(code)
        if max(abs(phase1), abs(phase2)) < CLIP_LEVEL:
            usable[code] = phase1 - phase2
    return min(usable, key=lambda code: abs(usable[code]))


# ----------------------------------------------------------------------------
# Parts inside the span
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("offset_mv", [4.0, 5.0, 5.5, 6.3, -4.0, -5.0, -5.5, -6.3])
def test_offsets_inside_span(offset_mv):
    offset = offset_mv * 1e-3
    read = chopped_part(offset)
    result = find_code(read)

    assert result.code == best_code(read)
    assert result.code == round(-offset / LSB)
    assert abs(result.step) < 8e-3
    assert not result.rejected

    codes = [reading.code for reading in result.reads]
    side = -1 if offset > 0 else +1
    if abs(offset_mv) >= 4.7:
        assert codes[:3] == [0, 64 * side, 96 * side]
    else:
        assert codes[:2] == [0, 32 * side]


def test_known_answer():
    offset = 1.3e-3
    log = []
    result = find_code(chopped_part(offset, log=log))

    residual_core = offset - 26 * LSB
    assert result.code == -26
    assert result.step == pytest.approx(2 * NOISE_GAIN * residual_core, rel=1e-9)
    assert result.phase1 == pytest.approx(NOISE_GAIN * residual_core + RESIDUAL, rel=1e-9)
    assert result.phase2 == pytest.approx(-NOISE_GAIN * residual_core + RESIDUAL, rel=1e-9)
    assert log[:2] == [0, -32]
    assert result.read_count == len(log)
    assert [reading.code for reading in result.reads] == log


def test_no_code_read_twice():
    log = []
    find_code(chopped_part(-3.7e-3, log=log))
    assert len(log) == len(set(log))
    assert len(log) <= 8


def test_expected_sign_parameter():
    read = chopped_part(2.2e-3, polarity=-1)
    result = find_code(read, expected_sign=-1)
    assert result.code == best_code(read) == 44
    assert not result.rejected


# ----------------------------------------------------------------------------
# Neighbour confirmation, best on either side
# ----------------------------------------------------------------------------

def _linear_step(code):
    return 10e-3 * (code - 10.3)


@pytest.mark.parametrize("better, expected", [(None, 10), (9, 9), (11, 11)])
def test_neighbour_confirmation(better, expected):
    def steps(code):
        if code == better:
            return 1e-3 if better < 10 else -1e-3
        return _linear_step(code)

    result = find_code(table_part(steps))
    assert result.code == expected
    assert {9, 10, 11} <= {reading.code for reading in result.reads}


def test_bowed_dac_converges():
    # The first interpolation from codes 0 and 32 lands at 11, six codes
    # short, so only the rounds from the reads nearest the null reach 18.
    def steps(code):
        return 30e-3 * (math.exp((code - 17.6) / 20) - 1)

    read = table_part(steps)
    result = find_code(read)
    assert result.code == best_code(read) == 18
    assert 11 in {reading.code for reading in result.reads}


def test_neighbours_clamped_at_end_of_span():
    log = []
    read = chopped_part(-6.35e-3, lsb=50e-6, log=log)
    result = find_code(read)
    assert result.code == 127
    assert max(log) == 127
    assert min(abs(code) for code in log) == 0


# ----------------------------------------------------------------------------
# Per-bit DNL
# ----------------------------------------------------------------------------

DNL_WEIGHTS = [1.03, 1.97, 4.06, 7.91, 16.12, 31.84, 64.25]


@pytest.mark.parametrize("offset_mv", [-5.9, -3.21, -1.62, 0.07, 0.83, 3.18, 4.9, 6.1])
def test_dnl_part(offset_mv):
    read = chopped_part(offset_mv * 1e-3, weights=DNL_WEIGHTS)
    result = find_code(read)
    assert result.code == best_code(read)
    assert not result.rejected


def test_major_carry_gap_is_rejected():
    # bit 6 long by 2.8 LSB leaves 28 mV between codes 63 and 64
    weights = [1, 2, 4, 8, 16, 32, 66.8]
    offset = -(63 + 1.9) * LSB
    read = chopped_part(offset, weights=weights)
    result = find_code(read)
    assert result.code in (63, 64)
    assert result.rejected
    assert abs(result.step) > 8e-3


def test_coarse_lsb_is_rejected():
    # 100 uV per code gives 20.2 mV per code, code -20 leaves 8.08 mV
    read = chopped_part(2.04e-3, lsb=100e-6, residual=0.0)
    result = find_code(read)
    assert result.code == -20
    assert result.step == pytest.approx(8.08e-3, rel=1e-6)
    assert result.rejected
    assert result.read_count >= 4


# ----------------------------------------------------------------------------
# Slope window
# ----------------------------------------------------------------------------

def test_saturated_part_is_rejected():
    # Both outputs at the rail: the phases move by half the core offset
    # instead of 101 times it, and still null at the right code.
    read = chopped_part(-0.28e-3, lsb=NOMINAL_LSB, gain=0.5)
    result = find_code(read)
    assert result.code == 5
    assert abs(result.step) < 0.02e-3
    assert result.slope_ratio == pytest.approx(0.5 / NOISE_GAIN, rel=1e-9)
    assert result.rejected


@pytest.mark.parametrize("offset_mv", [1.12, -2.3])
def test_half_slope_is_rejected(offset_mv):
    read = chopped_part(offset_mv * 1e-3, lsb=NOMINAL_LSB / 2)
    result = find_code(read)
    assert result.code == best_code(read) == round(-offset_mv * 1e-3 / (NOMINAL_LSB / 2))
    assert abs(result.step) < 8e-3
    assert result.slope_ratio == pytest.approx(0.5, rel=1e-9)
    assert result.rejected


@pytest.mark.parametrize("offset_mv", [1.3, -2.9, 5.2, -5.2])
@pytest.mark.parametrize("ratio", [0.8, 1.2])
def test_slope_within_20_percent_passes(offset_mv, ratio):
    lsb = NOMINAL_LSB * ratio
    read = chopped_part(offset_mv * 1e-3, lsb=lsb)
    result = find_code(read)
    assert result.code == best_code(read) == round(-offset_mv * 1e-3 / lsb)
    assert result.slope_ratio == pytest.approx(ratio, rel=1e-9)
    assert not result.rejected


@pytest.mark.parametrize("ratio, rejected", [(0.68, True), (0.72, False), (1.28, False), (1.32, True)])
def test_slope_window_edges(ratio, rejected):
    result = find_code(chopped_part(-1.7e-3, lsb=NOMINAL_LSB * ratio))
    assert result.slope_ratio == pytest.approx(ratio, rel=1e-9)
    assert result.rejected == rejected


def test_slope_from_64_and_96_when_code_0_clips():
    # 1.5 times the nominal slope: codes 64 and 96 read 0.22 and -2.42 mV
    log = []
    result = find_code(chopped_part(5.5e-3, lsb=NOMINAL_LSB * 1.5, log=log))
    assert log[:3] == [0, -64, -96]
    assert result.slope_ratio == pytest.approx(1.5, rel=1e-9)
    assert result.code == -67
    assert result.rejected


def test_major_carry_dnl_keeps_the_coarse_slope():
    # bit 6 short by 0.7 LSB: codes 63 and 64 lie 0.3 LSB apart, a one-code
    # slope far outside the window, while codes 0 and 32 give the nominal one
    weights = [1, 2, 4, 8, 16, 32, 63.3]
    read = chopped_part(63.6 * NOMINAL_LSB, lsb=NOMINAL_LSB, weights=weights)
    result = find_code(read)
    one_code = (read(-64)[0] - read(-64)[1]) - (read(-63)[0] - read(-63)[1])
    assert one_code / -(2 * NOISE_GAIN * NOMINAL_LSB) == pytest.approx(0.3, rel=1e-6)
    assert result.code == best_code(read) == -64
    assert result.slope_ratio == pytest.approx(1.0, rel=1e-9)
    assert not result.rejected


# ----------------------------------------------------------------------------
# Parts that must fail
# ----------------------------------------------------------------------------

# A part whose null lies beyond the DAC span fails outright. A reject is kept
# for a part that has a code in range but whose best step is still too large.

@pytest.mark.parametrize("offset_mv", [7.0, -7.0])
def test_null_beyond_span_fails(offset_mv):
    with pytest.raises(TrimError, match="beyond"):
        find_code(chopped_part(offset_mv * 1e-3))


# at 8 mV codes 0 and 64 clip, which leaves code 96 alone in range
@pytest.mark.parametrize("offset_mv", [8.0, -8.0])
def test_too_few_in_range_reads_fails(offset_mv):
    with pytest.raises(TrimError, match="fewer than two"):
        find_code(chopped_part(offset_mv * 1e-3))


@pytest.mark.parametrize("offset_mv", [2.0, -2.0, -0.4])
def test_wrong_sign_fails(offset_mv):
    with pytest.raises(TrimError, match="wrong sign"):
        find_code(chopped_part(offset_mv * 1e-3, polarity=-1))


def test_wrong_sign_fails_when_clipped():
    with pytest.raises(TrimError):
        find_code(chopped_part(5.2e-3, polarity=-1))


def test_flat_part_fails():
    with pytest.raises(TrimError, match="wrong sign"):
        find_code(table_part(lambda code: 40e-3))


def test_bad_expected_sign():
    with pytest.raises(ValueError):
        find_code(chopped_part(1e-3), expected_sign=0)


# ----------------------------------------------------------------------------
# Garbled readings
# ----------------------------------------------------------------------------

GARBLED = [
    None,
    (0.1,),
    (0.1, 0.2, 0.3),
    (0.1, float("nan")),
    (float("inf"), 0.1),
    ("0.1", 0.2),
    (True, 0.2),
    0.1,
]


@pytest.mark.parametrize("reading", GARBLED)
def test_garbled_first_read_fails(reading):
    with pytest.raises(TrimError):
        find_code(HeldReader(lambda code: reading))


@pytest.mark.parametrize("reading", GARBLED)
def test_garbled_later_read_fails(reading):
    good = chopped_part(1.1e-3)

    def read(code):
        return reading if code == -32 else good(code)

    with pytest.raises(TrimError):
        find_code(HeldReader(read))


# ----------------------------------------------------------------------------
# Averaged reads
# ----------------------------------------------------------------------------

def averaging_part(offset, log):
    part = chopped_part(offset)

    def read(code, pairs):
        log.append(pairs)
        return part(code)
    return AveragingReader(read)


def test_default_pairs_reach_the_reader():
    log = []
    result = find_code(averaging_part(1.3e-3, log))
    assert result.code == -26
    assert len(log) == result.read_count
    assert set(log) == {DEFAULT_PAIRS}
    assert result.pairs == DEFAULT_PAIRS == 40


def test_given_pairs_reach_the_reader():
    log = []
    result = find_code(averaging_part(-2.2e-3, log), pairs=4)
    assert result.code == 44
    assert set(log) == {4}
    assert result.pairs == 4


def test_code_only_reader_states_no_pairs():
    result = find_code(chopped_part(1.3e-3))
    assert result.code == -26
    assert result.pairs is None


def test_pairs_for_a_code_only_reader_fail():
    with pytest.raises(ValueError, match="only the code"):
        find_code(chopped_part(1.3e-3), pairs=4)


# ----------------------------------------------------------------------------
# Readers called the wrong way
# ----------------------------------------------------------------------------

def test_a_bare_function_is_no_reader():
    part = chopped_part(1.3e-3)
    with pytest.raises(TypeError, match="neither"):
        find_code(lambda code: part(code))
    with pytest.raises(TypeError, match="neither"):
        find_code(lambda code, pairs: part(code), pairs=4)


def test_a_held_reader_that_needs_pairs_fails():
    log = []
    held = HeldReader(averaging_part(1.3e-3, log).read)
    with pytest.raises(TypeError):
        find_code(held)
    assert log == []


def test_an_averaging_reader_that_takes_only_the_code_fails():
    with pytest.raises(TypeError):
        find_code(AveragingReader(chopped_part(1.3e-3).read))


@pytest.mark.parametrize("kind", [HeldReader, AveragingReader])
def test_a_reader_must_be_callable(kind):
    with pytest.raises(TypeError, match="not callable"):
        kind((0.1, 0.2))


@pytest.mark.parametrize("pairs", [0, -16, 2.5, 16.0, "16", True])
def test_garbled_pairs_fail(pairs):
    log = []
    with pytest.raises(ValueError, match="pairs"):
        find_code(averaging_part(1.3e-3, log), pairs=pairs)
    assert log == []


def test_noise_arithmetic():
    # 27.83 nV/rtHz x 101 x sqrt(pi / 2 x 727.5 kHz), then with 0.28 mV of
    # quantization, sqrt(2) for the pair and over 40 pairs
    assert SAMPLE_NOISE == pytest.approx(3.0048e-3, rel=1e-4)
    assert SAR_STEP == pytest.approx(0.97656e-3, rel=1e-4)
    assert STEP_ERROR == pytest.approx(0.67484e-3, rel=1e-4)


def test_default_pairs_margin():
    margin = REJECT_STEP - LARGEST_GOOD_STEP
    assert LARGEST_GOOD_STEP == pytest.approx(5.555e-3, rel=1e-4)
    assert margin / STEP_ERROR > 3.5
    assert margin / (STEP_ERROR * math.sqrt(2)) < 3

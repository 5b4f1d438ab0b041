# ============================================================================
# model.py    Gain, offset, ripple and noise model of NOACI
# ============================================================================

import json
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np

CHOP_FREQUENCY = 50e3        # Hz
PAIR_RATE      = 50e3        # one SAR sample pair a chopper period
CODE_LIMIT     = 127
RANGES         = (1, 2)      # range pin low (gain 100) and high (gain 10)


class ParameterError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

@dataclass
class Parameters:
    corner: str
    a0: float                     # OTA gain in the range-1 loop, V/V, choppers held
    rf: float                     # feedback resistance, ohm, mean of the halves
    rs_rin: float                 # source plus input resistance, ohm, mean of the halves
    ratio_mismatch: float         # (k_p - k_n) / k of the two feedback halves
    cm_difference: float          # bridge common mode minus the output common mode, V
    residue: float                # chopped residue, input-referred, V
    vos_core: float               # core offset seen by the trim, input-referred, V
    lsb: float                    # trim step per code, input-referred, V
    white: float                  # input-referred white density, V/rtHz
    flicker_corner: float         # Hz

    # range 2, range switch closed
    a0_range2: float              # OTA gain in the range-2 loop, V/V
    rf_range2: float              # Rf1 plus the switch across Rf2, ohm
    ratio_mismatch_range2: float
    cm_difference_range2: float   # V
    residue_range2: float         # V, input-referred

    def __post_init__(self):
        check(self)


POSITIVE = ("a0", "rf", "rs_rin", "a0_range2", "rf_range2")
NOT_NEGATIVE = ("white", "flicker_corner")


def check(p):
    if not isinstance(p.corner, str) or not p.corner:
        raise ParameterError(f"corner {p.corner!r} is not a name")
    for field in fields(p)[1:]:
        value = getattr(p, field.name)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ParameterError(f"{field.name} = {value!r} is not a number")
        if not math.isfinite(value):
            raise ParameterError(f"{field.name} = {value!r} is not finite")
    for name in POSITIVE:
        if getattr(p, name) <= 0:
            raise ParameterError(f"{name} = {getattr(p, name)!r} is not positive")
    for name in NOT_NEGATIVE:
        if getattr(p, name) < 0:
            raise ParameterError(f"{name} = {getattr(p, name)!r} is negative")


def write_parameters(p, path):
    check(p)
    Path(path).write_text(json.dumps(asdict(p), indent=2) + "\n")


def read_parameters(path):
    path = Path(path)
    try:
        values = json.loads(path.read_text())
    except FileNotFoundError:
        raise ParameterError(f"missing parameters file {path}") from None
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    if not isinstance(values, dict):
        raise ParameterError(f"{path}: not a table of parameters")
    names = [field.name for field in fields(Parameters)]
    missing = [name for name in names if name not in values]
    unknown = [name for name in values if name not in names]
    if missing or unknown:
        raise ParameterError(f"{path}: missing {missing}, unknown {unknown}")
    return Parameters(**values)


# ----------------------------------------------------------------------------
# Gain and offset
# ----------------------------------------------------------------------------

def term(p, name, gain_range):
    # range 2 has its own loop gain, feedback resistance, mismatch and residue
    if isinstance(gain_range, bool) or gain_range not in RANGES:
        raise ValueError(f"gain range {gain_range!r} is not one of {RANGES}")
    return getattr(p, name if gain_range == 1 else f"{name}_range2")


def feedback_ratio(p, gain_range=1):
    return term(p, "rf", gain_range) / p.rs_rin


def feedback_factor(p, gain_range=1):
    return p.rs_rin / (p.rs_rin + term(p, "rf", gain_range))


def closed_loop_gain(p, gain_range=1):
    loop = term(p, "a0", gain_range) * feedback_factor(p, gain_range)
    return feedback_ratio(p, gain_range) / (1 + 1 / loop)


def gain_error(p, gain_range=1):
    return 1 - closed_loop_gain(p, gain_range) / feedback_ratio(p, gain_range)


def ratio_offset(p, gain_range=1):
    mismatch = term(p, "ratio_mismatch", gain_range)
    return mismatch * term(p, "cm_difference", gain_range) / (1 + feedback_ratio(p, gain_range))


def residual_offset(p, gain_range=1):
    return term(p, "residue", gain_range) + ratio_offset(p, gain_range)


def settled_output(p, vin, gain_range=1):
    return closed_loop_gain(p, gain_range) * (vin + residual_offset(p, gain_range))


# ----------------------------------------------------------------------------
# Ripple trim
# ----------------------------------------------------------------------------

def phase_step(p, code):
    return 2 * closed_loop_gain(p) * (p.vos_core - np.asarray(code) * p.lsb)


def trim_transfer(p):
    codes = np.arange(-CODE_LIMIT, CODE_LIMIT + 1)
    return codes, phase_step(p, codes)


def best_code(p):
    codes, steps = trim_transfer(p)
    return int(codes[np.argmin(np.abs(steps))])


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def noise_density(p, frequency):
    frequency = np.asarray(frequency, dtype=float)
    if np.any(frequency <= 0):
        raise ValueError("noise density needs frequencies above 0 Hz")
    return p.white * np.sqrt(1 + p.flicker_corner / frequency)


def noise_record(p, seconds, pair_rate, seed, chopped):
    pairs = int(round(seconds * pair_rate))
    if pairs < 2:
        raise ValueError(f"a record of {seconds!r} s at {pair_rate!r} Hz holds under two pairs")

    # one sample a chopper phase, shaped to the density up to half the sample rate
    sample_rate = 2 * pair_rate
    count = 2 * pairs
    white = np.random.default_rng(seed).standard_normal(count)
    spectrum = np.fft.rfft(white)
    frequency = np.fft.rfftfreq(count, 1 / sample_rate)
    spectrum[0] = 0
    spectrum[1:] *= noise_density(p, frequency[1:]) * math.sqrt(sample_rate / 2)
    samples = np.fft.irfft(spectrum, count)

    # The output chopper turns the OTA's noise over in phase 2, so the pair
    # average keeps the difference of the two samples.
    phase1, phase2 = samples[0::2], samples[1::2]
    values = (phase1 - phase2) / 2 if chopped else (phase1 + phase2) / 2
    time = np.arange(pairs) / pair_rate
    return time, values


def band_rms(time, values, low=0.1, high=10.0):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise ValueError("a record needs matching time and value columns")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("a record holds values that are not finite")
    steps = np.diff(time)
    step = steps.mean()
    if step <= 0 or np.ptp(steps) > 1e-6 * step:
        raise ValueError("a record needs evenly spaced, increasing times")
    count = len(values)
    if not 0 < low < high <= 1 / (2 * step):
        raise ValueError(f"band {low!r} to {high!r} Hz does not fit the record's rate")
    if count * step < 1 / low * (1 - 1e-9):
        raise ValueError(f"a {count * step:g} s record cannot resolve {low:g} Hz")

    spectrum = np.fft.rfft(values)
    frequency = np.fft.rfftfreq(count, step)
    band = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    return math.sqrt(2 * np.sum(np.abs(spectrum[band]) ** 2) / count ** 2)

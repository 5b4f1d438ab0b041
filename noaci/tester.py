# ============================================================================
# tester.py    Seeded SAR reader and trim statistics
# ============================================================================

import math
import numbers
from dataclasses import dataclass

import numpy as np

from noaci.trim import (DEFAULT_PAIRS, FULL_SCALE, NOISE_GAIN, NOMINAL_LSB, SAMPLE_NOISE, SAR_BITS,
                        SAR_STEP, AveragingReader, HeldReader, TrimError, check_pairs, find_code)

PARTS        = 1000          # resolves rates near 1%
SEED         = 1
OFFSET_SIGMA = 1e-3          # V, core offset input-referred
LSB_SPREAD   = 0.03          # relative sigma of the trim step
UNIT_SPREAD  = 0.02          # relative sigma of one DAC unit
DAC_BITS     = 7
SAR_CODES    = 2 ** SAR_BITS


# ----------------------------------------------------------------------------
# SAR and reader
# ----------------------------------------------------------------------------

def sar_sample(values):
    # mid-rise levels, symmetric about zero
    codes = np.floor(np.asarray(values, dtype=float) / SAR_STEP)
    codes = np.clip(codes, -SAR_CODES // 2, SAR_CODES // 2 - 1)
    return (codes + 0.5) * SAR_STEP


def _check_real(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} = {value!r} is not a finite number")
    return float(value)


def _check_seed(seed):
    if isinstance(seed, bool) or not isinstance(seed, numbers.Integral) or seed < 0:
        raise ValueError(f"seed = {seed!r} is not a non-negative whole number")
    return int(seed)


def _noiseless(part, code):
    try:
        values = tuple(part(code))
    except TypeError:
        raise ValueError(f"part at code {code} gave no pair of phases") from None
    if len(values) != 2:
        raise ValueError(f"part at code {code} gave {values!r}, not two phases")
    return [_check_real(f"phase at code {code}", value) for value in values]


def sar_reader(part, noise, seed):
    """Return an AveragingReader, the mean of pairs running sample pairs through the SAR.

    part(code) gives the noiseless (phase1, phase2). Each sample gets noise
    volts rms of its own and is quantized to the SAR's 10 bits.
    """
    if not callable(part):
        raise ValueError(f"part {part!r} is not callable")
    noise = _check_real("noise", noise)
    if noise < 0:
        raise ValueError(f"noise = {noise!r} is negative")
    if seed is None:
        raise ValueError("a reader needs a seed to repeat")
    generator = np.random.default_rng(seed)

    def read(code, pairs):
        pairs = check_pairs(pairs)
        levels = np.array(_noiseless(part, code))
        samples = sar_sample(levels + noise * generator.standard_normal((pairs, 2)))
        phase1, phase2 = samples.mean(axis=0)
        return float(phase1), float(phase2)

    return AveragingReader(read)


# ----------------------------------------------------------------------------
# Seeded parts
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Part:
    offset: float            # V, core offset input-referred
    lsb: float               # V per code, input-referred
    weights: tuple           # bit weights in codes

    def __call__(self, code):
        magnitude = sum(weight for bit, weight in enumerate(self.weights) if (abs(code) >> bit) & 1)
        core = self.offset + math.copysign(magnitude * self.lsb, code)

        # The output cannot leave the SAR's range either.
        phase1 = min(FULL_SCALE, max(-FULL_SCALE, NOISE_GAIN * core))
        phase2 = min(FULL_SCALE, max(-FULL_SCALE, -NOISE_GAIN * core))
        return phase1, phase2


def draw_parts(count, generator, offset_sigma=OFFSET_SIGMA, lsb_spread=LSB_SPREAD,
               unit_spread=UNIT_SPREAD):
    units = 2 ** np.arange(DAC_BITS)
    offsets = generator.normal(0, offset_sigma, count)
    lsbs = NOMINAL_LSB * (1 + generator.normal(0, lsb_spread, count))
    weights = units + unit_spread * np.sqrt(units) * generator.standard_normal((count, DAC_BITS))
    return [Part(float(offset), float(lsb), tuple(float(w) for w in row))
            for offset, lsb, row in zip(offsets, lsbs, weights)]


# ----------------------------------------------------------------------------
# Statistics over seeded parts
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class TrimStatistics:
    parts: int
    pairs: int
    seed: int
    noise: float             # V rms a sample
    good: int                # parts the noiseless search accepts
    code_misses: int         # found code more than one from the noiseless code
    false_rejects: int       # good parts rejected or failed
    false_accepts: int       # other parts accepted
    failures: int            # noisy searches that raised TrimError

    @property
    def bad(self):
        return self.parts - self.good


def compare_parts(parts, pairs=DEFAULT_PAIRS, noise=SAMPLE_NOISE, seed=SEED):
    """Trim each part noiselessly and through its own seeded tester reader."""
    pairs = check_pairs(pairs)
    seed = _check_seed(seed)
    parts = list(parts)
    if not parts:
        raise ValueError("no parts to trim")

    good = code_misses = false_rejects = false_accepts = failures = 0
    for part, stream in zip(parts, np.random.SeedSequence(seed).spawn(len(parts))):
        try:
            reference = find_code(HeldReader(part))
            accepted_before, code_before = not reference.rejected, reference.code
        except TrimError:
            accepted_before, code_before = False, None

        try:
            found = find_code(sar_reader(part, noise, stream), pairs=pairs)
            accepted, code = not found.rejected, found.code
        except TrimError:
            failures += 1
            accepted, code = False, None

        good += accepted_before
        false_rejects += accepted_before and not accepted
        false_accepts += accepted and not accepted_before
        if code is not None and code_before is not None and abs(code - code_before) > 1:
            code_misses += 1

    return TrimStatistics(len(parts), pairs, seed, noise, good, code_misses, false_rejects,
                          false_accepts, failures)


def trim_statistics(pairs=DEFAULT_PAIRS, parts=PARTS, seed=SEED, noise=SAMPLE_NOISE, **spreads):
    """Draw parts from seed and compare their trims, spreads going to draw_parts.

    The same seed gives the same parts and noise streams for every count of pairs.
    """
    if isinstance(parts, bool) or not isinstance(parts, numbers.Integral) or parts < 1:
        raise ValueError(f"parts = {parts!r} is not a whole number of parts")
    seed = _check_seed(seed)
    drawn = draw_parts(parts, np.random.default_rng(seed), **spreads)
    return compare_parts(drawn, pairs, noise, seed)

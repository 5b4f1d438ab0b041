# ============================================================================
# trim.py    Production ripple trim search
# ============================================================================

import math
import numbers
from dataclasses import dataclass, field

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

FULL_SCALE      = 0.5        # V differential at the output
CLIP_LEVEL      = 0.475      # V, 5% inside full scale
CODE_LIMIT      = 127
REJECT_STEP     = 8e-3       # V, largest step a trimmed part may keep
FIRST_DISTANCE  = 32
CLIPPED_NEAR    = 64
CLIPPED_FAR     = 96
MAX_ROUNDS      = 3

# step between phases per code
NOMINAL_LSB     = 55e-6      # V per code, input-referred
NOISE_GAIN      = 101
NOMINAL_SLOPE   = 2 * NOISE_GAIN * NOMINAL_LSB
SLOPE_TOLERANCE = 0.30       # largest relative slope error of a good part

# ----------------------------------------------------------------------------
# Tester reads through the SAR
# ----------------------------------------------------------------------------

# Density and crossover are each taken at their worst corner (slow, fast),
# so the noise bounds every part that the tester sees.
NOISE_DENSITY     = 27.83e-9                        # V/rtHz input-referred at 50 kHz, slow
CROSSOVER         = 727.5e3                         # Hz, differential loop, fast
NOISE_BANDWIDTH   = math.pi / 2 * CROSSOVER         # Hz, one-pole closed loop
SAMPLE_NOISE      = NOISE_GAIN * NOISE_DENSITY * math.sqrt(NOISE_BANDWIDTH)    # V rms, 3.00 mV
SAR_BITS          = 10
SAR_STEP          = 2 * FULL_SCALE / 2 ** SAR_BITS  # V, 0.98 mV over 1 V differential
QUANTIZATION      = SAR_STEP / math.sqrt(12)        # V rms, 0.28 mV
SAMPLE_ERROR      = math.hypot(SAMPLE_NOISE, QUANTIZATION)                     # V rms, 3.02 mV

# A lone best step of half a code sits 3.6 sigma of STEP_ERROR under the
# reject and reads above it about once in 7000, against once in 200 with
# 20 pairs.
LARGEST_GOOD_STEP = NOMINAL_SLOPE / 2               # V, 5.6 mV
DEFAULT_PAIRS     = 40                              # running pairs averaged a code
STEP_ERROR        = SAMPLE_ERROR * math.sqrt(2 / DEFAULT_PAIRS)                # V rms, 0.67 mV


class TrimError(Exception):
    pass


@dataclass(frozen=True)
class Reading:
    code: int
    phase1: float
    phase2: float

    @property
    def step(self):
        return self.phase1 - self.phase2

    @property
    def clipped(self):
        return max(abs(self.phase1), abs(self.phase2)) >= CLIP_LEVEL


@dataclass
class TrimResult:
    code: int
    step: float
    phase1: float
    phase2: float
    rejected: bool
    slope: float
    reads: list = field(default_factory=list)
    pairs: int = None

    @property
    def read_count(self):
        return len(self.reads)

    @property
    def slope_ratio(self):
        return abs(self.slope) / NOMINAL_SLOPE


# ----------------------------------------------------------------------------
# Reader checks
# ----------------------------------------------------------------------------

def _check_reading(code, values):
    try:
        values = tuple(values)
    except TypeError:
        raise TrimError(f"code {code}: reading {values!r} is not a pair of numbers") from None
    if len(values) != 2:
        raise TrimError(f"code {code}: reading {values!r} does not hold two phases")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise TrimError(f"code {code}: reading {values!r} is not numeric")
        if not math.isfinite(value):
            raise TrimError(f"code {code}: reading {values!r} is not finite")
    return Reading(code, float(values[0]), float(values[1]))


def check_pairs(pairs):
    if isinstance(pairs, bool) or not isinstance(pairs, numbers.Integral) or pairs < 1:
        raise ValueError(f"pairs = {pairs!r} is not a whole number of sample pairs")
    return int(pairs)


def _nearest_integer(value):
    return int(math.floor(value + 0.5))


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

class _Reader:
    def __init__(self, read):
        if not callable(read):
            raise TypeError(f"reader {read!r} is not callable")
        self.read = read


class HeldReader(_Reader):
    """Reads a code as it stands: read(code) -> (phase1, phase2)."""

    def __call__(self, code):
        return self.read(code)


class AveragingReader(_Reader):
    """Averages running sample pairs: read(code, pairs) -> (phase1, phase2)."""

    def __call__(self, code, pairs):
        return self.read(code, pairs)


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def find_code(reader, expected_sign=+1, reject_step=REJECT_STEP, pairs=None):
    """Return the TrimResult for a part read through reader.

    An AveragingReader returns the mean of pairs running sample pairs at the
    code, DEFAULT_PAIRS unless given. A HeldReader reads the code as it
    stands, as the sign-off bench's held operating points do, takes no count
    and the result states none.

    expected_sign is the sign of d(step)/d(code). The default is the circuit's:
    code +N sinks at dp, a positive input-referred offset in phase 1.
    """
    if expected_sign not in (+1, -1):
        raise ValueError("expected_sign must be +1 or -1")

    if isinstance(reader, AveragingReader):
        pairs = check_pairs(DEFAULT_PAIRS if pairs is None else pairs)
        measure = lambda code: reader(code, pairs)
    elif isinstance(reader, HeldReader):
        if pairs is not None:
            raise ValueError(f"pairs = {pairs!r} given to a reader that takes only the code")
        measure = reader
    else:
        raise TypeError(f"reader {reader!r} is neither a HeldReader nor an AveragingReader")

    reads = []
    by_code = {}

    def take(code):
        if abs(code) > CODE_LIMIT:
            raise TrimError(f"code {code} is beyond plus or minus {CODE_LIMIT}")
        if code not in by_code:
            reading = _check_reading(code, measure(code))
            by_code[code] = reading
            reads.append(reading)
        return by_code[code]

    def in_range_nearest_null():
        usable = sorted((r for r in reads if not r.clipped), key=lambda r: (abs(r.step), r.code))
        if len(usable) < 2:
            raise TrimError("fewer than two in-range readings, the offset is beyond the trim span")
        return usable[0], usable[1]

    def slope_between(first, second):
        slope = (second.step - first.step) / (second.code - first.code)
        if slope == 0 or (slope > 0) != (expected_sign > 0):
            raise TrimError(
                f"slope of the wrong sign between codes {first.code} and {second.code} "
                f"({slope * 1e3:.4g} mV per code, expected sign {expected_sign:+d})"
            )
        return slope

    def null_code(first, second):
        slope = slope_between(first, second)
        code = _nearest_integer(first.code - first.step / slope)
        if abs(code) > CODE_LIMIT:
            raise TrimError(f"null code {code} is beyond plus or minus {CODE_LIMIT}")
        return code

    # coarse reads toward the null
    start = take(0)
    direction = -expected_sign if start.step > 0 else expected_sign
    if start.clipped:
        take(CLIPPED_NEAR * direction)
        take(CLIPPED_FAR * direction)
    else:
        take(FIRST_DISTANCE * direction)

    # first interpolation
    code = null_code(*in_range_nearest_null())

    # A saturated amplifier still nulls near some code, so the slope is judged
    # as well. It comes from the widest in-range coarse pair, because DNL at a
    # major carry moves a one-code slope.
    coarse = sorted((r for r in reads if not r.clipped), key=lambda r: r.code)
    slope = slope_between(coarse[0], coarse[-1])
    wrong_slope = abs(abs(slope) / NOMINAL_SLOPE - 1) > SLOPE_TOLERANCE

    # refine from the two in-range reads nearest the null
    for _ in range(MAX_ROUNDS):
        take(code)
        refined = null_code(*in_range_nearest_null())
        if refined == code:
            break
        code = refined

    # confirm against the neighbours
    neighbours = sorted({max(-CODE_LIMIT, code - 1), code, min(CODE_LIMIT, code + 1)})
    candidates = [take(c) for c in neighbours]
    best = min(candidates, key=lambda r: (r.clipped, abs(r.step)))

    rejected = best.clipped or abs(best.step) > reject_step or wrong_slope
    return TrimResult(best.code, best.step, best.phase1, best.phase2, rejected, slope, list(reads),
                      pairs)

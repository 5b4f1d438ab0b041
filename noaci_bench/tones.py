# ============================================================================
# tones.py    Supply tone stimulus and its Fourier terms
# ============================================================================

import math

import numpy as np

from noaci_bench import ngspice
from noaci_bench.deck import GAIN, PERIOD, cm_control, sample_instants
from noaci_bench.ngspice import SimulationError

TONE_AMPLITUDE  = 20e-3      # supply tone
TONE_FREQUENCY  = 10e3
# Two tone periods after 60 us of settling gave the same rejection within
# 0.02 dB as four periods after 100 us, in all 15 draws of a 500 us run.
TONE_SETTLE     = 60e-6
TONE_PERIODS    = 2
TONE_STEP       = 200e-9     # largest transient step, also the coarsest waveform grid
TONE_CM         = 0.55
TONE_WAVEFORM   = "psrr_wave.txt"

# ----------------------------------------------------------------------------
# Supply tone
# ----------------------------------------------------------------------------

def tone_window():
    # rounded to the picosecond, so that the stop is the transient's last point
    return round(TONE_SETTLE, 12), round(TONE_SETTLE + TONE_PERIODS / TONE_FREQUENCY, 12)


def tone_supply():
    return f"sin({{vdd}} {TONE_AMPLITUDE:g} {TONE_FREQUENCY:g})"


def tone_control(waveform):
    start, stop = tone_window()
    return [
        "save outp outn vcm",
        f"tran 20n {stop:.6g} 0 {TONE_STEP:g}",
        "let out = v(outp) - v(outn)",
        *cm_control(start, stop),
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=15",
        f"wrdata {waveform} out",
    ]


def tone_pairs(start, stop):
    first, last = start / PERIOD, stop / PERIOD
    if abs(first - round(first)) > 1e-6 or abs(last - round(last)) > 1e-6:
        raise ValueError("the tone window must hold whole clock periods")
    return [sample_instants(period) for period in range(round(first), round(last))]


def _check_span(time, earliest, latest):
    if earliest < time[0] or latest > time[-1]:
        raise SimulationError(
            f"waveform covers {time[0]:.6g} to {time[-1]:.6g} s, "
            f"not {earliest:.6g} to {latest:.6g} s"
        )


def continuous_term(time, value, start, stop, frequency=TONE_FREQUENCY):
    _check_span(time, start, stop)
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(grid, time, value)
    product = level * np.exp(-2j * np.pi * frequency * grid)
    integral = np.sum((product[1:] + product[:-1]) * np.diff(grid)) / 2
    return 2 * abs(integral) / (stop - start)


def pair_term(time, value, pairs, frequency=TONE_FREQUENCY):
    instants = np.asarray(pairs, dtype=float)
    if instants.ndim != 2 or instants.shape[1] != 2 or len(instants) == 0:
        raise ValueError("pairs must be (phase 1, phase 2) sample instants")
    _check_span(time, instants.min(), instants.max())
    averages = np.interp(instants, time, value).mean(axis=1)
    middles = instants.mean(axis=1)
    phasor = np.sum(averages * np.exp(-2j * np.pi * frequency * middles))
    return 2 * abs(phasor) / len(averages)


def rejection_db(term):
    # term is the output amplitude at the tone frequency
    if not math.isfinite(term) or term <= 0:
        raise SimulationError(f"tone term {term!r} is not a positive amplitude")
    return 20 * math.log10(TONE_AMPLITUDE / (term / GAIN))


def rejection_figures(continuous, pairs):
    figures = {"cont_db": rejection_db(continuous), "pairs_db": rejection_db(pairs)}
    figures["rejection_db"] = min(figures.values())
    return figures


def tone_waveform(path):
    time, value = ngspice.read_wrdata(path, ["out"])
    start, stop = tone_window()
    _check_span(time, 0.0, stop * (1 - 1e-9))
    inside = (time >= start) & (time <= stop)
    widest = np.diff(time[inside]).max(initial=0.0)
    if inside.sum() < 2 or widest > 1.5 * TONE_STEP:
        raise SimulationError(
            f"{path}: steps up to {widest:.3g} s in the tone window, "
            f"coarser than {TONE_STEP:g} s"
        )
    return time, value


def tone_figures(time, value):
    start, stop = tone_window()
    return rejection_figures(continuous_term(time, value, start, stop),
                             pair_term(time, value, tone_pairs(start, stop)))

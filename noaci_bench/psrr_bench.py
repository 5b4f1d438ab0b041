# ============================================================================
# psrr_bench.py    Supply rejection of five trimmed mismatch draws
# ============================================================================

from dataclasses import replace

from noaci.trim import TrimError
from noaci_bench import ngspice
from noaci_bench.deck import HeaderError, deck, mismatch_draws
from noaci_bench.ngspice import SimulationError
from noaci_bench.runs import cm_figures, print_figures, trim_at_typical, trim_figures, write_header
from noaci_bench.tones import TONE_CM, TONE_WAVEFORM, tone_control, tone_figures, tone_supply, tone_waveform


def worst_draw(rejections):
    if not rejections:
        raise SimulationError("no draw was measured")
    return min(rejections, key=rejections.get)


def psrr_draw(setup):
    result = trim_at_typical(setup)

    header_path = write_header(setup, "corner_header.spice", setup.header)
    # A stale waveform from an earlier run must never be read as this one.
    waveform = setup.folder / TONE_WAVEFORM
    waveform.unlink(missing_ok=True)
    text = ngspice.run(
        deck(f"noaci supply tone, code {result.code}", header_path, setup.netlist, setup.root,
             result.code, TONE_CM, tone_control(TONE_WAVEFORM), held=False,
             supply=tone_supply()),
        "psrr", setup.folder,
    )
    return {**trim_figures(result), **tone_figures(*tone_waveform(waveform)), **cm_figures(text)}


def run_psrr(setup):
    # The draws run one after another, each in a folder of its own, because
    # sign-off already keeps every core busy with one run each.
    rejections = {}
    for seed, header in mismatch_draws(setup.header):
        draw_setup = replace(setup, folder=ngspice.write_spiceinit(setup.folder / f"draw{seed}"),
                             header=header)
        try:
            figures = psrr_draw(draw_setup)
        except (SimulationError, HeaderError, TrimError) as error:
            raise type(error)(f"draw {seed}: {error}") from None
        print_figures(figures, prefix=f"draw{seed}_")
        rejections[seed] = figures["rejection_db"]

    worst = worst_draw(rejections)
    print(f"worst_draw = {worst}")
    print(f"rejection_db = {rejections[worst]:.6g}")

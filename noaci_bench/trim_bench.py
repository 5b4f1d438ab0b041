# ============================================================================
# trim_bench.py    Trim at typical, offset and step at the corner
# ============================================================================

from noaci_bench.deck import REJECTED_STEP, header_vdd
from noaci_bench.runs import measure, print_figures, trim_at_typical, trim_figures, write_header


def run_trim(setup):
    result = trim_at_typical(setup)
    print_figures(trim_figures(result))

    header_path = write_header(setup, "corner_header.spice", setup.header)
    figures = measure(setup, header_path, header_vdd(setup.header), result.code, "measure", range2=True)
    # A part with a collapsed slope measures a small step, so a rejected part
    # is printed at the full-scale step, with its measured step beside it.
    if result.rejected:
        figures["measured_step_mv"] = figures["step_mv"]
        figures["step_mv"] = REJECTED_STEP * 1e3
    print_figures(figures)

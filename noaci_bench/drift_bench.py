# ============================================================================
# drift_bench.py    Offset drift from 0 C to 70 C
# ============================================================================

from noaci_bench.deck import DRIFT_TEMPS, TYPICAL_VDD, rewrite_header
from noaci_bench.runs import measure, print_figures, trim_at_typical, trim_figures, write_header


def run_drift(setup):
    result = trim_at_typical(setup)
    print_figures(trim_figures(result))

    offsets = []
    for temp in DRIFT_TEMPS:
        header = rewrite_header(setup.header, temp=temp)
        header_path = write_header(setup, f"typical_{temp:g}c_header.spice", header)
        figures = measure(setup, header_path, TYPICAL_VDD, result.code, f"measure_{temp:g}c")
        offsets.append(figures["offset_uv"])
        print(f"offset_{temp:g}c_uv = {figures['offset_uv']:.6g}")
    print(f"drift_uv_per_c = {drift_slope(offsets, DRIFT_TEMPS):.6g}")


def drift_slope(offsets, temps):
    (low, high), (cold, hot) = offsets, temps
    return (high - low) / (hot - cold)

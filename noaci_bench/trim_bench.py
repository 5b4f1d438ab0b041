# ============================================================================
# trim_bench.py    Trim at typical, offset and step at the corner
# ============================================================================

from noaci_bench.deck import HIGH_CM, LOW_CM, REJECTED_STEP, header_vdd, measurement_cm, typical_header
from noaci_bench.runs import measure, print_figures, trim_at_typical, trim_figures, write_header


def run_trim(setup):
    result = trim_at_typical(setup)
    print_figures(trim_figures(result))

    header_path = write_header(setup, "corner_header.spice", setup.header)
    vdd = header_vdd(setup.header)
    figures = measure(setup, header_path, vdd, result.code, "measure", range2=True)

    # The tester trims once, so at typical the one code must serve a bridge at
    # either end of its common-mode range: the step is read at the other end too.
    if typical_header(setup.header):
        near = measurement_cm(vdd)
        far = HIGH_CM if near == LOW_CM else LOW_CM
        steps = {near: figures["step_mv"],
                 far: measure(setup, header_path, vdd, result.code, "measure_far", bridge_cm=far)["step_mv"]}
        figures["step_low_cm_mv"] = steps[LOW_CM]
        figures["step_high_cm_mv"] = steps[HIGH_CM]
        figures["step_cm_range_mv"] = max(steps.values())

    # A part with a collapsed slope measures a small step, so a rejected part
    # is printed at the full-scale step, with its measured step beside it.
    if result.rejected:
        figures["measured_step_mv"] = figures["step_mv"]
        for name in ("step_mv", "step_cm_range_mv"):
            if name in figures:
                figures[name] = REJECTED_STEP * 1e3
    print_figures(figures)

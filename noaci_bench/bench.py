# ============================================================================
# bench.py    Command line of the command benches
# ============================================================================

import sys

from noaci.trim import TrimError
from noaci_bench.deck import HeaderError
from noaci_bench.drift_bench import run_drift
from noaci_bench.model_bench import run_model
from noaci_bench.ngspice import SimulationError
from noaci_bench.psrr_bench import run_psrr
from noaci_bench.runs import setup_from_environment
from noaci_bench.trim_bench import run_trim

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

COMMANDS = {"trim": run_trim, "drift": run_drift, "psrr": run_psrr, "model": run_model}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in COMMANDS:
        print("usage: python3 -m noaci_bench " + "|".join(COMMANDS), file=sys.stderr)
        return 2
    try:
        COMMANDS[argv[0]](setup_from_environment())
    except (SimulationError, HeaderError, TrimError, ValueError) as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

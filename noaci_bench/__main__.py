# ============================================================================
# __main__.py    Entry point of python3 -m noaci_bench
# ============================================================================

import sys

from noaci_bench.bench import main

if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# __main__.py    Entry point of python3 -m noaci_datasheet
# ============================================================================

import sys

from noaci_datasheet.datasheet import main

if __name__ == "__main__":
    sys.exit(main())

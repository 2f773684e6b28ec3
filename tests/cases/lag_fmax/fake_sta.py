# ============================================================================
# fake_sta.py        sta stand-in printing a stored run
# ============================================================================

import os
import sys
from pathlib import Path

script = Path(sys.argv[-1])
print((Path(os.environ["FAKE_STA_CASES"]) / f"{script.stem}.txt").read_text(), end="")
sys.exit(int(os.environ.get("FAKE_STA_STATUS", "0")))

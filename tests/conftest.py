# =============================================================================
# conftest.py    Module paths of the tested code
# =============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for folder in ("software", "bench/scripts", "doc/tools"):
    sys.path.insert(0, str(ROOT / folder))

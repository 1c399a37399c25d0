# ---------------------------------------------------------------------------
# conftest.py : put the benches folder on the import path
# ---------------------------------------------------------------------------

import pathlib
import sys

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
if str(BENCHES) not in sys.path:
    sys.path.insert(0, str(BENCHES))

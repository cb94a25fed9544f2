# ----------------------------------------------------------------------------
# conftest.py    repository root on the import path
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

# keep compiled files out of the work tree
sys.dont_write_bytecode = True

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

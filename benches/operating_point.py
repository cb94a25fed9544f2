#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# operating_point.py    refuses a run on a false operating point
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from leapfrog.bench import check_operating_point

check_operating_point()

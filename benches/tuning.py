#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tuning.py    cutoff at the three settings and their ratio
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from leapfrog.bench import check_operating_point, load, report
from leapfrog.measure import cutoff_hz

check_operating_point()

cutoff = {}
for setting in (100, 320, 1000):
    f, h = load(f"tuning_{setting}.txt", "i(vprobe)")
    cutoff[setting] = cutoff_hz(f, h)
    report(f"fc_{setting}_hz", cutoff[setting])

report("ratio", cutoff[1000] / cutoff[100])

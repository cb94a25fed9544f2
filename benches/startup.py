#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# startup.py    time from the supply ramp to a settled output
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from leapfrog.bench import load, report
from leapfrog.measure import settle_time

SETTLED = 1e-9
FINAL_S = 2e-3

t, output = load("startup_tran.txt", "i(vprobe)")
tail = t >= t[-1] - FINAL_S
final = np.trapezoid(output[tail], t[tail]) / (t[tail][-1] - t[tail][0])
report("final_na", final * 1e9)
report("settle_ms", settle_time(t, output, SETTLED, final) * 1e3)

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ripple.py    supply ripple at the output against full scale
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from leapfrog.bench import check_operating_point, load, report
from leapfrog.staircase import analyse

check_operating_point()

t, output, envelope = load("ripple_tran.txt", "i(vprobe)", "v(env)")
stairs = analyse(t, output, envelope)
report("fullscale_na", stairs.fullscale * 1e9)

for label, frequency in (("1k", 1e3), ("100k", 1e5)):
    f, ripple = load(f"ripple_{label}.txt", "i(vprobe)")
    index = int(np.argmin(np.abs(f - frequency)))
    if abs(f[index] - frequency) > 1e-6 * frequency:
        raise SystemExit(f"ripple: no point at {frequency:g} Hz")
    report(f"psr_{label}_db", 20 * math.log10(stairs.fullscale_output / abs(ripple[index])))

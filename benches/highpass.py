#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# highpass.py    drift tone and DC step rejection in one transient
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from leapfrog.bench import check_operating_point, load, report

check_operating_point()

TONE_IN = 10e-9
STEP_IN = 2e-9
START = 2e-3
FIT = (42e-3, 82e-3)

t, output = load("highpass_tran.txt", "i(vprobe)")
if t[-1] < FIT[1] * 0.999:
    raise SystemExit(f"highpass: the transient ends at {t[-1]:g} s")

# idle output before the stimulus
quiet = (t > 0.5e-3) & (t < START)
idle = np.trapezoid(output[quiet], t[quiet]) / (t[quiet][-1] - t[quiet][0])

# DC, 25 Hz and 1 kHz with its harmonics, fitted over one drift period
grid = np.linspace(FIT[0], FIT[1], 20001)
samples = np.interp(grid, t, output)
phase = 2 * np.pi * (grid - START)
columns = [np.ones_like(grid)]
for frequency in (25.0, 1e3, 2e3, 3e3):
    columns += [np.sin(frequency * phase), np.cos(frequency * phase)]
fit, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
dc = fit[0]
drift = math.hypot(fit[1], fit[2])
tone = math.hypot(fit[3], fit[4])

passband = tone / TONE_IN
tone_rejection = 20 * math.log10(passband / (drift / TONE_IN))
step_rejection = 20 * math.log10(passband / (abs(dc - idle) / STEP_IN))
report("tone_gain_db", 20 * math.log10(passband))
report("drift_reject_db", tone_rejection)
report("step_reject_db", step_rejection)
report("reject_db", min(tone_rejection, step_rejection))

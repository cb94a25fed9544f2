#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# response.py    passband gain and stopband attenuation at 320 Hz
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from leapfrog.bench import check_operating_point, load, report
from leapfrog.measure import cutoff_hz, db, gain_db_at

check_operating_point()

f, h = load("response.txt", "i(vprobe)")
fc = cutoff_hz(f, h)
report("fc_hz", fc)
report("gain_10fc_db", gain_db_at(f, h, 10 * fc))
report("peaking_db", float(np.max(db(h))) - gain_db_at(f, h, 10 * fc))
report("atten_quarter_db", -gain_db_at(f, h, fc / 4))

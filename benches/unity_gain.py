#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# unity_gain.py    unity-gain frequency, gm and capacitance of integrator A
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from leapfrog.bench import check_operating_point, load, report
from leapfrog.measure import falling_crossing

F_SPOT_HZ = 100.0

check_operating_point()

f, i_s, i_ca, v_ca = load("unity_gain.txt", "i(vsense)", "i(vcasense)", "v(ca)")
gain = np.abs(i_s) / np.abs(i_ca)

# transconductance and capacitance at a spot frequency well below the crossing
k = int(np.argmin(np.abs(np.log(f / F_SPOT_HZ))))
g = abs(i_s[k] / v_ca[k])
c = abs(np.imag(i_ca[k] / v_ca[k])) / (2 * np.pi * f[k])

report("fu_hz", falling_crossing(f, gain, 1.0))
report("g_ns", g * 1e9)
report("c_pf", c * 1e12)

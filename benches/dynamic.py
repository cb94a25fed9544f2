#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dynamic.py    full scale, output noise and dynamic range
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from leapfrog.bench import check_operating_point, load, report
from leapfrog.measure import integrated_noise
from leapfrog.staircase import analyse, swing_at

check_operating_point()

t, output, envelope, e_signal = load(
    "dynamic_tran.txt", "i(vprobe)", "v(env)", "v(xdut.xcore_xinta_ecap)")
stairs = analyse(t, output, envelope)

f, density = load("dynamic_noise.txt", "onoise_spectrum")
noise = integrated_noise(f, density, 20.0, 10e3)

report("fullscale_na", stairs.fullscale * 1e9)
report("noise_pa", noise * 1e12)
report("dr_db", 20 * math.log10(stairs.fullscale_output / math.sqrt(2) / noise))

# E swing of the signal half of integrator A at full scale
report("e_swing_v", swing_at(t, e_signal, envelope, stairs.fullscale))

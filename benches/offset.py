#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# offset.py    output offset against full scale, DC margin of integrator A
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from leapfrog.bench import load, passband_sign, report
from leapfrog.staircase import analyse

# Integrator A is railed once the output DC has moved by this much.
RAILED_A = 1e-9

t, output, envelope = load("offset_tran.txt", "i(vprobe)", "v(env)")
stairs = analyse(t, output, envelope)
report("fullscale_na", stairs.fullscale * 1e9)
report("offset_na", stairs.idle * 1e9)
report("offset_pct", 100 * stairs.idle / stairs.fullscale)

# added input DC that rails integrator A, both ways
added, response = load("offset_dc.txt", "i(vprobe)")
order = np.argsort(added)
added, response = added[order], response[order]
if not added[0] < 0 < added[-1]:
    raise SystemExit("offset: the DC sweep does not span zero")
moved = np.abs(response - np.interp(0.0, added, response))

margins = []
for side in (added > 0, added < 0):
    steps, shifts = np.abs(added[side]), moved[side]
    steps, shifts = steps[np.argsort(steps)], shifts[np.argsort(steps)]
    beyond = np.flatnonzero(shifts > RAILED_A)
    if beyond.size == 0:
        raise SystemExit(f"offset: integrator A not railed within {steps[-1] * 1e9:g} nA")
    upper = beyond[0]
    lower = max(upper - 1, 0)
    margins.append(float(np.interp(RAILED_A, shifts[[lower, upper]], steps[[lower, upper]])))
report("railed_pos_na", margins[0] * 1e9)
report("railed_neg_na", margins[1] * 1e9)

# integrator A's own share of a full-scale 1 kHz tone, a = y - x
f, h = load("offset_ac.txt", "i(vprobe)")
share = abs(passband_sign(h) * h[-1] - 1.0) * stairs.fullscale
report("signal_share_na", share * 1e9)
report("dc_margin_na", (min(margins) - share) * 1e9)

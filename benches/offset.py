#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# offset.py    output offset against full scale, DC margin of integrator A
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from leapfrog.bench import check_operating_point, load, passband_sign, report
from leapfrog.measure import tone_phasor
from leapfrog.staircase import analyse

check_operating_point()

# Integrator A is railed once the output DC has moved by this much.
RAILED_A = 1e-9

t, output, envelope = load("offset_tran.txt", "i(vprobe)", "v(env)")
stairs = analyse(t, output, envelope)
report("fullscale_na", stairs.fullscale * 1e9)
report("offset_na", stairs.idle * 1e9)
report("offset_pct", 100 * stairs.idle / stairs.fullscale)

# added input DC that rails integrator A, both ways
STEP_A = 48e-9
STEP_AT = 16e-3
BASELINE_S = 1e-3
FINAL_S = 1e-3
SETTLED_A = 0.2e-9


def absorbed(name):
    """DC that integrator A absorbs out of a step of STEP_A.

    The output's shift after the step has settled is the part of the step
    that A cannot take. A shift of less than RAILED_A means that A took the
    whole step, and the step is returned as a lower bound of its reach.
    """
    t, output = load(name, "i(vprobe)")
    if t[-1] < STEP_AT + 4 * FINAL_S:
        raise SystemExit(f"offset: {name} ends before the step has settled")
    before = (t >= STEP_AT - BASELINE_S) & (t < STEP_AT)
    last = t >= t[-1] - FINAL_S
    previous = (t >= t[-1] - 2 * FINAL_S) & ~last
    earlier = (t >= STEP_AT - 2 * BASELINE_S) & (t < STEP_AT - BASELINE_S)
    baseline = np.mean(output[before])
    if abs(baseline - np.mean(output[earlier])) > SETTLED_A:
        raise SystemExit(f"offset: {name} has not settled from the supply ramp before its step")
    shift = abs(np.mean(output[last]) - baseline)
    drift = abs(np.mean(output[last]) - np.mean(output[previous]))
    if drift > SETTLED_A:
        raise SystemExit(f"offset: {name} still moves by {drift * 1e9:g} nA a millisecond at its end")
    if shift < RAILED_A:
        print(f"note: {name}: integrator A took the whole {STEP_A * 1e9:g} nA step, a lower bound is taken")
        return STEP_A
    return STEP_A - shift


margins = [absorbed("offset_step_pos.txt"), absorbed("offset_step_neg.txt")]
report("railed_pos_na", margins[0] * 1e9)
report("railed_neg_na", margins[1] * 1e9)

# integrator A's own share of a full-scale 1 kHz tone, a = y - x
TONE_A = 10e-9
FIT_START = 18e-3

t, output = load("offset_tone.txt", "i(vprobe)")
gain = tone_phasor(t, output, 1e3, FIT_START, t[-1]) / (-1j * TONE_A)
gain *= passband_sign([gain])
share = abs(gain - 1.0) * stairs.fullscale
report("gain_1k_100", abs(gain))
report("signal_share_na", share * 1e9)
report("dc_margin_na", (min(margins) - share) * 1e9)

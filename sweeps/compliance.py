#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# compliance.py    output voltage range of a steady idle output and gain
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from leapfrog.bench import check_operating_point, load, report
from leapfrog.measure import db

CENTRE_V          = 0.9
IDLE_TOLERANCE_A  = 1e-9
GAIN_TOLERANCE_DB = 0.1


def sweep(v, values):
    """Output voltages and values of one sweep, checked."""
    v = np.asarray(v, dtype=float)
    values = np.asarray(values, dtype=float)
    if v.ndim != 1 or v.size != values.size or v.size < 3:
        raise ValueError("compliance: voltages and values of equal lengths, three or more, needed")
    if not np.all(np.isfinite(v)) or not np.all(np.isfinite(values)):
        raise ValueError("compliance: NaN or infinity in the sweep")
    if np.any(np.diff(v) <= 0):
        raise ValueError("compliance: output voltage is not increasing")
    return v, values


def held_range(v, values, tolerance, centre=CENTRE_V):
    """Output voltages around centre over which values stay within
    tolerance of their value at centre.

    The range grows outward from centre point by point and ends where the
    deviation first exceeds tolerance, interpolated linearly between that
    point and the last one inside. A range that reaches an end of the sweep
    ends there.
    """
    v, values = sweep(v, values)
    if not v[0] <= centre <= v[-1]:
        raise ValueError(f"compliance: {centre:g} V outside the sweep {v[0]:g} to {v[-1]:g} V")
    if not tolerance > 0:
        raise ValueError("compliance: tolerance must be positive")
    deviation = np.abs(values - np.interp(centre, v, values))

    def edge(indices):
        inside = None
        for index in indices:
            if deviation[index] > tolerance:
                if inside is None:
                    return centre
                share = (tolerance - deviation[inside]) / (deviation[index] - deviation[inside])
                return float(v[inside] + share * (v[index] - v[inside]))
            inside = index
        return float(v[indices[-1]])

    below = np.flatnonzero(v <= centre)[::-1]
    above = np.flatnonzero(v >= centre)
    return edge(below), edge(above)


def compliance(v, idle, gain):
    """Ranges of the idle output, of the gain and of both, as (low, high)."""
    v, idle = sweep(v, idle)
    v, gain = sweep(v, gain)
    if np.any(gain <= 0):
        raise ValueError("compliance: zero gain at some output voltage")
    idle_range = held_range(v, idle, IDLE_TOLERANCE_A)
    gain_range = held_range(v, db(gain), GAIN_TOLERANCE_DB)
    both = (max(idle_range[0], gain_range[0]), min(idle_range[1], gain_range[1]))
    return idle_range, gain_range, both


def main():
    check_operating_point()
    v, idle, gain = load("compliance.txt", "idle", "gain")
    idle_range, gain_range, both = compliance(v, idle, gain)
    report("idle_centre_na", np.interp(CENTRE_V, v, idle) * 1e9)
    report("gain_centre_db", np.interp(CENTRE_V, v, db(gain)))
    report("idle_low_v", idle_range[0])
    report("idle_high_v", idle_range[1])
    report("gain_low_v", gain_range[0])
    report("gain_high_v", gain_range[1])
    report("low_v", both[0])
    report("high_v", both[1])


if __name__ == "__main__":
    main()

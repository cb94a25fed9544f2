#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ripple_sweep.py    supply ripple rejection from 10 Hz to 10 MHz
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from leapfrog.bench import check_operating_point, load, report

# Full scale at the output is taken as the 1 kHz input level at 1% THD that
# signoff run recorded for the dynamic bench at each corner. The passband
# gain lies within 0.12 dB of unity at every corner.
FULLSCALE_A = {"tt": 79.3e-9, "slow": 80.9e-9, "fast": 75.7e-9}
FLOOR_DB    = 40.0
START_HZ    = 10.0
STOP_HZ     = 10e6


def fullscale(corner):
    """Recorded full scale of one corner, in A peak."""
    if corner not in FULLSCALE_A:
        raise SystemExit(f"ripple_sweep: no recorded full scale for corner '{corner}'")
    return FULLSCALE_A[corner]


def rejection_db(f, ripple, fullscale_a):
    """Full scale over the output ripple, in dB, at every frequency."""
    f = np.asarray(f, dtype=float)
    magnitude = np.abs(np.asarray(ripple))
    if f.ndim != 1 or f.size != magnitude.size or f.size < 2:
        raise ValueError("ripple: frequency and output of equal lengths, two or more, needed")
    if not np.all(np.isfinite(f)) or not np.all(np.isfinite(magnitude)):
        raise ValueError("ripple: NaN or infinity in the sweep")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("ripple: frequency is not positive and increasing")
    if np.any(magnitude == 0):
        raise ValueError("ripple: zero output, the ripple source is not connected")
    if not fullscale_a > 0:
        raise ValueError("ripple: full scale must be positive")
    return 20 * np.log10(fullscale_a / magnitude)


def check_span(f, start=START_HZ, stop=STOP_HZ):
    """Refuse a sweep that does not cover start to stop."""
    if f[0] > start * 1.001 or f[-1] < stop * 0.999:
        raise ValueError(f"ripple: sweep {f[0]:g} to {f[-1]:g} Hz, {start:g} to {stop:g} Hz needed")


def lowest(f, rejection):
    """Lowest rejection and its frequency."""
    index = int(np.argmin(rejection))
    return float(rejection[index]), float(f[index])


def main():
    check_operating_point()
    f, ripple = load("ripple_sweep.txt", "i(vprobe)")
    check_span(f)
    fullscale_a = fullscale(os.environ.get("SIGNOFF_CORNER", ""))
    rejection = rejection_db(f, ripple, fullscale_a)
    worst_db, worst_hz = lowest(f, rejection)
    report("fullscale_na", fullscale_a * 1e9)
    report("lowest_db", worst_db)
    report("lowest_hz", worst_hz)
    report("points_below_40", int(np.count_nonzero(rejection < FLOOR_DB)))


if __name__ == "__main__":
    main()

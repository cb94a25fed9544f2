#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# band_edge.py    upper -3 dB frequency above the passband at 320 Hz
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from leapfrog.bench import check_operating_point, load, report
from leapfrog.measure import HALF_POWER, falling_crossing, gain_db_at

# The passband is read at ten times the setting's nominal cutoff.
PASSBAND_HZ = 3.2e3


def band_edge(f, h, passband_hz=PASSBAND_HZ):
    """Passband gain in dB and the first frequency above passband_hz at
    which the gain falls 3.01 dB below it."""
    f = np.asarray(f, dtype=float)
    h = np.asarray(h)
    passband_db = gain_db_at(f, h, passband_hz)
    above = f >= passband_hz
    if np.count_nonzero(above) < 2:
        raise ValueError(f"band edge: sweep ends below {passband_hz:g} Hz")
    level = 10 ** (passband_db / 20) * HALF_POWER
    return passband_db, falling_crossing(f[above], h[above], level)


def main():
    check_operating_point()
    f, h = load("band_edge.txt", "i(vprobe)")
    passband_db, edge_hz = band_edge(f, h)
    report("passband_db", passband_db)
    report("edge_khz", edge_hz * 1e-3)


if __name__ == "__main__":
    main()

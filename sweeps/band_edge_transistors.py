#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# band_edge_transistors.py    half-power point above the passband at 320 Hz
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from leapfrog.bench import check_operating_point, load, report
from leapfrog.measure import db, upper_edge_hz


def band_edge(f, h):
    """Passband gain in dB, the largest of the sweep, and the half-power
    point above it, as the model's sweep reads them."""
    edge_hz = upper_edge_hz(f, h)
    return float(db(np.max(np.abs(h)))), edge_hz


def main():
    check_operating_point()
    f, h = load("band_edge.txt", "i(vprobe)")
    passband_db, edge_hz = band_edge(f, h)
    report("passband_db", passband_db)
    report("edge_khz", edge_hz * 1e-3)


if __name__ == "__main__":
    main()

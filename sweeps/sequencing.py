#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sequencing.py    iout current and gain against a rising supply
# ----------------------------------------------------------------------------

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from leapfrog.bench import report, run_dir
from leapfrog.operating_point import outside_rails, read_ascii_raw
from leapfrog.wrdata import read_wrdata

SETTINGS   = (100, 320, 1000)
POINTS     = 82
STEP_V     = 0.02
VOUT_V     = 0.9
GAIN_DB    = 1.0
IOUT_A     = 1e-6

# the kit's documented gate-source limit of nfet_01v8, the iref pin's devices
IREF_MAX_V = 1.95

# Pins and junctions may be forward-biased while the supply is low, but no
# node may go further than one forward junction beyond the rails or the
# output node. The iref pin is judged on its own, because the ideal
# reference source drives it into the breakdown of its antenna diodes
# until the bias tree can take the current.
JUNCTION_V = 0.7


@dataclass
class Sweep:
    vdd: np.ndarray             # supply of each point, V
    iout: np.ndarray            # current out of iout into the 0.9 V node, A
    gain: np.ndarray            # complex gain at 4 kHz, iin to iout


def read_sweep(path, points=POINTS, step=STEP_V):
    """One setting's sweep, refused unless it holds every supply step in order."""
    try:
        data = read_wrdata(path, ["iout_a", "gain_re", "gain_im"])
    except ValueError as error:
        raise ValueError(f"sequencing: {error}") from None
    vdd = data["vdd_v"]
    expected = np.arange(points) * step
    if vdd.size != points or not np.allclose(vdd, expected, atol=1e-6):
        raise ValueError(f"sequencing: {path} holds {vdd.size} supply points, "
                         f"not 0 V to {expected[-1]:g} V in {step:g} V steps")
    return Sweep(vdd, data["iout_a"], data["gain_re"] + 1j * data["gain_im"])


def lowest_from(vdd, passing, measure=None, limit=None):
    """Lowest supply from which every point up to the last one passes.

    The crossing is interpolated linearly in measure against limit between
    the last point that fails and the next one. Raises ValueError when the
    last point fails, and returns the first supply when every point passes.
    """
    vdd = np.asarray(vdd, dtype=float)
    passing = np.asarray(passing, dtype=bool)
    if vdd.size < 2 or vdd.size != passing.size:
        raise ValueError("sequencing: supply and judgement differ in length or are too short")
    if not passing[-1]:
        raise ValueError(f"sequencing: still failing at {vdd[-1]:g} V")
    failing = np.flatnonzero(~passing)
    if failing.size == 0:
        return float(vdd[0])
    last = failing[-1]
    if measure is None:
        return float(vdd[last + 1])
    before, after = measure[last] - limit, measure[last + 1] - limit
    share = before / (before - after)
    return float(vdd[last] + share * (vdd[last + 1] - vdd[last]))


def passes_from(sweep):
    """Lowest supply from which the gain at 4 kHz stays within 1 dB."""
    error_db = np.abs(20 * np.log10(np.maximum(np.abs(sweep.gain), 1e-30)))
    return lowest_from(sweep.vdd, error_db <= GAIN_DB, error_db, GAIN_DB)


def quiet_from(sweep):
    """Lowest supply from which the iout current stays below IOUT_A."""
    size = np.abs(sweep.iout)
    return lowest_from(sweep.vdd, size < IOUT_A, size, IOUT_A)


def polarity(sweep):
    """+1 when a positive input current gives a positive current out of iout
    at the top of the sweep, -1 for the opposite sign."""
    top = sweep.gain[-1]
    if abs(top) < 10 ** (-GAIN_DB / 20):
        raise ValueError("sequencing: no passband gain at the top of the sweep")
    return 1 if top.real > 0 else -1


def operating_points(folder, setting, vdd):
    """iref and itune pin voltages of each point, after the rail check."""
    iref, itune = [], []
    for step, supply in enumerate(vdd):
        name = f"op_seq_{setting}_{step}.raw"
        voltages = read_ascii_raw(Path(folder) / name)
        others = {node: value for node, value in voltages.items() if node != "v(iref)"}
        beyond = outside_rails(others, max(supply, VOUT_V), JUNCTION_V)
        if beyond:
            node, value = beyond[0]
            raise SystemExit(f"false operating point in {name}: {node} at {value:.4g} V "
                             f"with the supply at {supply:g} V")
        iref.append(voltages["v(iref)"])
        itune.append(voltages["v(itune)"])
    return np.array(iref), np.array(itune)


def main():
    if not os.environ.get("SIGNOFF_VDD"):
        raise SystemExit("SIGNOFF_VDD is not set")
    folder = run_dir()

    passes = []
    for setting in SETTINGS:
        try:
            sweep = read_sweep(folder / f"sequencing_{setting}.txt")
            passes.append(passes_from(sweep))
            quiet = quiet_from(sweep)
            sign = polarity(sweep)
        except ValueError as error:
            raise SystemExit(f"setting {setting} Hz: {error}") from None
        iref, itune = operating_points(folder, setting, sweep.vdd)
        try:
            iref_rated = lowest_from(sweep.vdd, iref <= IREF_MAX_V, iref, IREF_MAX_V)
        except ValueError as error:
            raise SystemExit(f"setting {setting} Hz, iref pin: {error}") from None

        report(f"pass_{setting}_v", passes[-1])
        report(f"polarity_{setting}", sign)
        report(f"iout_0v_{setting}_ua", sweep.iout[0] * 1e6)
        report(f"iout_quiet_{setting}_v", quiet)
        report(f"iref_peak_{setting}_v", iref.max())
        report(f"iref_rated_{setting}_v", iref_rated)
        report(f"itune_low_{setting}_v", itune.min())
        report(f"itune_high_{setting}_v", itune.max())

    report("pass_v", max(passes))


if __name__ == "__main__":
    main()

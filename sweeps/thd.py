#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# thd.py    THD against level of a 1 kHz tone
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from leapfrog.measure import level_at_thd, thd
from sweeps import common
from sweeps.table import write_table

TONE_HZ = 1e3
SETTING = 320
LEVELS = np.geomspace(5e-9, 200e-9, 14)    # peak input (A)
PERIODS = 10
HARMONICS = 5
FULL_SCALE_THD = 0.01


# ----------------------------------------------------------------------------
# One corner
# ----------------------------------------------------------------------------

def corner_run(corner, options, folder):
    """THD at every level, or the reason for each level that failed."""
    results = {}
    try:
        path, values = common.corner_parameters(options.parameters, corner)
    except common.SweepError as error:
        return {level: error for level in LEVELS}
    for index, level in enumerate(LEVELS):
        try:
            data = common.run_point(
                "tone.sp", folder / corner / f"level_{index:02d}", path, common.TC1_NONE,
                values["temp"], {"vtune": common.SETTINGS[SETTING], "level": level},
                "tone.dat", ["i(vprobe)"])
            results[level] = thd(data["time"], data["i(vprobe)"], TONE_HZ,
                                 harmonics=HARMONICS, periods=PERIODS)
        except (common.SweepError, ValueError) as error:
            results[level] = error
    return results


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

options = common.arguments("THD against level at the 320 Hz setting")
folder = common.sweep_folder("thd")
results = common.each_corner(lambda corner: corner_run(corner, options, folder), options.jobs)

rows, failures = [], []
for level in LEVELS:
    cells, notes = [], []
    for corner in common.CORNERS:
        value = results[corner][level]
        if isinstance(value, Exception):
            cells.append(None)
            notes.append(f"{corner}: {value}")
            failures.append(f"{corner} at {level * 1e9:.3g} nA: {value}")
        else:
            cells.append(100 * value)
    rows.append([level * 1e9] + cells + ["; ".join(notes)])

# full scale, the level at 1% THD
cells, notes = [], []
for corner in common.CORNERS:
    measured = [(level, value) for level, value in results[corner].items()
                if not isinstance(value, Exception)]
    try:
        if len(measured) < 2:
            raise ValueError(f"{len(measured)} levels measured, too few for full scale")
        levels, values = zip(*measured)
        full_scale = level_at_thd(levels, values, FULL_SCALE_THD)
        cells.append(full_scale * 1e9)
        common.figure(f"full_scale_{corner}_na", full_scale * 1e9)
    except ValueError as error:
        cells.append(None)
        notes.append(f"{corner}: {error}")
        failures.append(f"{corner} full scale: {error}")
rows.append(["full_scale"] + cells + ["; ".join(["level at 1% THD"] + notes)])

write_table(
    common.TABLES / "thd.txt",
    common.generator_line("thd.py", options.run),
    common.run_line(options.run),
    [f"THD of a {TONE_HZ / 1e3:g} kHz input tone at the {SETTING} Hz setting, harmonics 2 to "
     f"{HARMONICS} over the last {PERIODS} of 30 periods,",
     "hp_tc1 = 0 at each corner's own temperature. Level is the input peak in nA, THD in %."],
    [("level_na", ".4g")] + [(f"thd_{corner}_pct", ".4g") for corner in common.CORNERS],
    rows)
common.finish(failures)

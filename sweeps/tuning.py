#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tuning.py    cutoff over the whole tuning range
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from leapfrog.measure import cutoff_hz
from sweeps import common
from sweeps.table import write_table

GRID = np.round(np.linspace(-0.07, 0.07, 15), 4)    # PTAT voltage at 300.15 K (V)
VTUNES = sorted(set(GRID) | set(common.SETTINGS.values()))
SETTING_OF = {vtune: setting for setting, vtune in common.SETTINGS.items()}


# ----------------------------------------------------------------------------
# One corner
# ----------------------------------------------------------------------------

def corner_run(corner, options, folder):
    """Cutoff at every tuning voltage, or the reason for each that failed."""
    results = {}
    try:
        path, values = common.corner_parameters(options.parameters, corner)
    except common.SweepError as error:
        return {vtune: error for vtune in VTUNES}
    for index, vtune in enumerate(VTUNES):
        try:
            f, h = common.response(folder / corner / f"vtune_{index:02d}", path,
                                   common.TC1_NONE, values["temp"], vtune)
            results[vtune] = cutoff_hz(f, h)
        except (common.SweepError, ValueError) as error:
            results[vtune] = error
    return results


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

options = common.arguments("cutoff over the tuning range")
folder = common.sweep_folder("tuning")
results = common.each_corner(lambda corner: corner_run(corner, options, folder), options.jobs)

rows, failures = [], []
for vtune in VTUNES:
    cells = []
    notes = [f"{SETTING_OF[vtune]} Hz setting"] if vtune in SETTING_OF else []
    for corner in common.CORNERS:
        value = results[corner][vtune]
        if isinstance(value, Exception):
            cells.append(None)
            notes.append(f"{corner}: {value}")
            failures.append(f"{corner} at vtune {vtune:g} V: {value}")
        else:
            cells.append(value)
    rows.append([vtune * 1e3] + cells + ["; ".join(notes)])

# figures of the settings and of the range
for corner in common.CORNERS:
    cutoff = results[corner]
    for setting, vtune in common.SETTINGS.items():
        if not isinstance(cutoff[vtune], Exception):
            common.figure(f"fc_{corner}_{setting}_hz", cutoff[vtune])
    low, high = cutoff[VTUNES[0]], cutoff[VTUNES[-1]]
    if not isinstance(low, Exception) and not isinstance(high, Exception):
        common.figure(f"fc_{corner}_lowest_hz", low)
        common.figure(f"fc_{corner}_highest_hz", high)
    low, high = cutoff[common.SETTINGS[100]], cutoff[common.SETTINGS[1000]]
    if not isinstance(low, Exception) and not isinstance(high, Exception):
        common.figure(f"ratio_{corner}", high / low)

write_table(
    common.TABLES / "tuning.txt",
    common.generator_line("tuning.py", options.run),
    common.run_line(options.run),
    ["Cutoff (Hz) against the PTAT tuning voltage at 300.15 K (mV), hp_tc1 = 0 at each",
     "corner's own temperature, from AC analysis of iin to iout."],
    [("vtune_mv", ".4g")] + [(f"fc_{corner}_hz", ".5g") for corner in common.CORNERS],
    rows)
common.finish(failures)

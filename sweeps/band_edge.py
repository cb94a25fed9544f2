#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# band_edge.py    upper band edge at each corner and setting
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from leapfrog.measure import db, upper_edge_hz
from sweeps import common
from sweeps.table import write_table


# ----------------------------------------------------------------------------
# One corner
# ----------------------------------------------------------------------------

def corner_run(corner, options, folder):
    """Passband gain and upper edge by setting, or the reason that it failed."""
    try:
        path, values = common.corner_parameters(options.parameters, corner)
    except common.SweepError as error:
        return dict.fromkeys(common.SETTINGS, error)
    results = {}
    for setting, vtune in common.SETTINGS.items():
        try:
            f, h = common.response(folder / corner / str(setting), path,
                                   common.TC1_NONE, values["temp"], vtune)
            results[setting] = (float(db(np.max(np.abs(h)))), upper_edge_hz(f, h))
        except (common.SweepError, ValueError) as error:
            results[setting] = error
    return results


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

options = common.arguments("upper band edge")
folder = common.sweep_folder("band_edge")
results = common.each_corner(lambda corner: corner_run(corner, options, folder), options.jobs)

rows, failures = [], []
for corner in common.CORNERS:
    for setting in common.SETTINGS:
        value = results[corner][setting]
        if isinstance(value, Exception):
            rows.append([corner, setting, None, None, str(value)])
            failures.append(f"{corner} {setting} Hz: {value}")
            continue
        gain, edge = value
        common.figure(f"edge_{corner}_{setting}_khz", edge / 1e3)
        rows.append([corner, setting, gain, edge / 1e3, ""])

write_table(
    common.TABLES / "band_edge.txt",
    common.generator_line("band_edge.py", options.run),
    common.run_line(options.run),
    ["Passband gain (the largest gain of the sweep, dB) and the half-power point above it",
     "(kHz), from AC analysis of iin to iout up to 10 MHz, hp_tc1 = 0 at each corner's own",
     "temperature."],
    [("corner", "s"), ("setting_hz", "d"), ("passband_db", ".3f"), ("edge_khz", ".4g")],
    rows)
common.finish(failures)

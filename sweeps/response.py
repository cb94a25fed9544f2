#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# response.py    response at the three settings at tt
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from leapfrog.measure import gain_db_at
from sweeps import common
from sweeps.table import write_table

CORNER = "tt"
TABLE_HZ = [float(f"{10 ** (k / 5):.4g}") for k in range(31)]    # five a decade, 1 Hz to 1 MHz

options = common.arguments("response at the three settings at tt")
folder = common.sweep_folder("response")

# gain at the table frequencies by setting
gains, failures = {}, []
try:
    path, values = common.corner_parameters(options.parameters, CORNER)
except common.SweepError as error:
    path, values = None, None
    gains = dict.fromkeys(common.SETTINGS, error)
if path is not None:
    for setting, vtune in common.SETTINGS.items():
        try:
            f, h = common.response(folder / str(setting), path, common.TC1_NONE,
                                   values["temp"], vtune)
            gains[setting] = [gain_db_at(f, h, frequency) for frequency in TABLE_HZ]
        except (common.SweepError, ValueError) as error:
            gains[setting] = error

notes = []
for setting, gain in gains.items():
    if isinstance(gain, Exception):
        failures.append(f"{setting} Hz setting: {gain}")
        notes.append(f"{setting} Hz: {gain}")

rows = []
for index, frequency in enumerate(TABLE_HZ):
    cells = [None if isinstance(gains[setting], Exception) else gains[setting][index]
             for setting in common.SETTINGS]
    rows.append([frequency] + cells + ["; ".join(notes) if index == 0 else ""])

write_table(
    common.TABLES / "response.txt",
    common.generator_line("response.py", options.run, CORNER),
    common.run_line(options.run, (CORNER,)),
    [f"Gain (dB) from iin to iout at the three settings at {CORNER}, from AC analysis",
     "at 100 points a decade, hp_tc1 = 0 at the corner's own temperature."],
    [("f_hz", ".7g")] + [(f"gain_{setting}_db", ".2f") for setting in common.SETTINGS],
    rows)
common.finish(failures)

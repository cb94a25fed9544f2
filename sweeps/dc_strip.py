#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dc_strip.py    largest input DC that the filter strips
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sweeps import common
from sweeps.analysis import strip_limit
from sweeps.table import write_table

RAMP_END = 1e-6       # input at the end of the 20 s ramp (A)
TOLERANCE = 1e-9      # output band around idle (A)
SIGNS = (1, -1)


class InputOff(float):
    """A negative limit set by the input diode turning off, not by integrator A."""


# ----------------------------------------------------------------------------
# One corner
# ----------------------------------------------------------------------------

def corner_run(corner, options, folder):
    """Stripped input DC by (setting, sign), or the reason that it failed."""
    points = [(setting, sign) for setting in common.SETTINGS for sign in SIGNS]
    try:
        path, values = common.corner_parameters(options.parameters, corner)
    except common.SweepError as error:
        return dict.fromkeys(points, error)
    results = {}
    for setting, sign in points:
        name = f"{setting}_{'positive' if sign > 0 else 'negative'}"
        try:
            data = common.run_point(
                "ramp.sp", folder / corner / name, path, common.TC1_NONE, values["temp"],
                {"vtune": common.SETTINGS[setting], "ramp_end": sign * RAMP_END},
                "ramp.dat", ["i(vin)", "i(vprobe)"])
            try:
                results[setting, sign] = strip_limit(data["i(vin)"], data["i(vprobe)"], TOLERANCE)
            except ValueError as error:
                # The input diode carries at most its standing current the
                # other way, so a negative ramp that never moves the output
                # has met the diode, not integrator A.
                if sign > 0 or "stays within" not in str(error):
                    raise
                results[setting, sign] = InputOff(-values["in_bias"])
        except (common.SweepError, ValueError) as error:
            results[setting, sign] = error
    return results


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

options = common.arguments("largest input DC that the filter strips")
folder = common.sweep_folder("dc_strip")
results = common.each_corner(lambda corner: corner_run(corner, options, folder), options.jobs)

rows, failures = [], []
for corner in common.CORNERS:
    for setting in common.SETTINGS:
        cells, notes = [], []
        for sign in SIGNS:
            value = results[corner][setting, sign]
            word = "positive" if sign > 0 else "negative"
            if isinstance(value, Exception):
                cells.append(None)
                notes.append(f"{word}: {value}")
                failures.append(f"{corner} {setting} Hz {word}: {value}")
            else:
                cells.append(value * 1e9)
                common.figure(f"dc_{corner}_{setting}_{word}_na", value * 1e9)
                if isinstance(value, InputOff):
                    notes.append(f"{word}: the output holds to the end of the ramp, because the "
                                 "input diode turns off at its standing current and passes no "
                                 "signal beyond it")
        rows.append([corner, setting] + cells + ["; ".join(notes)])

write_table(
    common.TABLES / "dc_strip.txt",
    common.generator_line("dc_strip.py", options.run),
    common.run_line(options.run),
    ["Largest input DC (nA) after which the output returns to within 1 nA of its idle",
     "value, found on a 20 s input ramp to +-1 uA, hp_tc1 = 0 at each corner's own",
     "temperature. Beyond it integrator A saturates and the excess reaches the output."],
    [("corner", "s"), ("setting_hz", "d"), ("positive_na", ".4g"), ("negative_na", ".4g")],
    rows)
common.finish(failures)

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# itune_pad.py    cutoff against the source resistance at itune
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from leapfrog.measure import cutoff_hz
from leapfrog.wrdata import read_wrdata
from sweeps import common
from sweeps.table import write_table

PADS = {"100meg": 1e8, "1g": 1e9, "open": None}    # resistance from itune to ground (ohm)
SETTLED = "1g"                                     # the pad that the settings were centred on


# ----------------------------------------------------------------------------
# One corner
# ----------------------------------------------------------------------------

def corner_run(corner, options, folder):
    """Pin level and cutoff for each pad by setting, or the reason that it failed."""
    try:
        path, values = common.corner_parameters(options.parameters, corner)
    except common.SweepError as error:
        return dict.fromkeys(common.SETTINGS, error)
    results = {}
    for setting, vtune in common.SETTINGS.items():
        point = folder / corner / str(setting)
        try:
            level = common.run_point("itune_pad.sp", point, path, common.TC1_NONE, values["temp"],
                                     {"vtune": vtune}, "itune.dat", ["v(itune)"])
            cutoff = {}
            for name in PADS:
                data = read_wrdata(point / f"pad_{name}.dat", ["i(vprobe)"])
                cutoff[name] = cutoff_hz(data["frequency"], data["i(vprobe)"])
            results[setting] = (float(level["v(itune)"][0]), cutoff)
        except (common.SweepError, ValueError) as error:
            results[setting] = error
    return results


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

options = common.arguments("cutoff against the pad resistance at itune")
folder = common.sweep_folder("itune_pad")
results = common.each_corner(lambda corner: corner_run(corner, options, folder), options.jobs)

rows, failures = [], []
for corner in common.CORNERS:
    for setting in common.SETTINGS:
        value = results[corner][setting]
        if isinstance(value, Exception):
            rows.append([corner, setting] + [None] * 6 + [str(value)])
            failures.append(f"{corner} {setting} Hz: {value}")
            continue
        level, cutoff = value
        shift = {name: 100 * (cutoff[name] / cutoff[SETTLED] - 1) for name in PADS}
        for name in PADS:
            common.figure(f"fc_{corner}_{setting}_{name}_hz", cutoff[name])
        common.figure(f"shift_{corner}_{setting}_open_pct", shift["open"])
        common.figure(f"shift_{corner}_{setting}_100meg_pct", shift["100meg"])
        rows.append([corner, setting, level, cutoff["100meg"], cutoff["1g"], cutoff["open"],
                     shift["100meg"], shift["open"], ""])

write_table(
    common.TABLES / "itune_pad.txt",
    common.generator_line("itune_pad.py", options.run),
    common.run_line(options.run),
    ["Cutoff (Hz) with the resistance from itune to ground at 100 MOhm, 1 GOhm (the pad that",
     "the settings assume, in parallel with 1.5 pF) and open, from AC analysis of iin to iout,",
     "hp_tc1 = 0 at each corner's own temperature. itune_v is the pin's level with 1 GOhm, and",
     "the shifts are against the cutoff with 1 GOhm."],
    [("corner", "s"), ("setting_hz", "d"), ("itune_v", ".4f"), ("fc_100meg_hz", ".5g"),
     ("fc_1g_hz", ".5g"), ("fc_open_hz", ".5g"), ("shift_100meg_pct", "+.2f"),
     ("shift_open_pct", "+.2f")],
    rows)
common.finish(failures)

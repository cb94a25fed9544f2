#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise.py    output noise spectrum at the 320 Hz setting
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from leapfrog.measure import integrated_noise
from leapfrog.wrdata import read_wrdata
from sweeps import common
from sweeps.analysis import log_resample
from sweeps.table import write_table

SETTING = 320
TABLE_HZ = 20 * 10 ** (np.arange(31) / 10)    # ten a decade, 20 Hz to 20 kHz
BAND = (20.0, 10e3)


# ----------------------------------------------------------------------------
# One corner
# ----------------------------------------------------------------------------

def corner_run(corner, options, folder):
    """Density at the table frequencies and the rms over the band, or the reason."""
    try:
        path, values = common.corner_parameters(options.parameters, corner)
        data = common.run_point(
            "noise.sp", folder / corner, path, common.TC1_NONE, values["temp"],
            {"vtune": common.SETTINGS[SETTING]}, "noise.dat", ["onoise_spectrum"])
        f, density = data["frequency"], data["onoise_spectrum"]
        return log_resample(f, density, TABLE_HZ), integrated_noise(f, density, *BAND)
    except (common.SweepError, ValueError) as error:
        return error


def transistor_run(corner, options):
    """The same from the whole filter's .noise that the model bench ran at
    this corner, copied by make transistor-noise, or the reason."""
    path = options.transistor_noise / f"noise_transistors_{corner}.txt"
    try:
        data = read_wrdata(path, ["onoise_spectrum"])
        f = next(iter(data.values()))
        density = data["onoise_spectrum"]
        return log_resample(f, density, TABLE_HZ), integrated_noise(f, density, *BAND)
    except (OSError, ValueError) as error:
        return ValueError(f"{path.name}: {error}")


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

options = common.arguments("output noise at the 320 Hz setting", transistor_noise=True)
folder = common.sweep_folder("noise")
results = common.each_corner(lambda corner: corner_run(corner, options, folder), options.jobs)
for corner in common.CORNERS:
    results[f"{corner}_transistors"] = transistor_run(corner, options)
COLUMNS = list(common.CORNERS) + [f"{corner}_transistors" for corner in common.CORNERS]

failures, notes = [], []
for corner in COLUMNS:
    if isinstance(results[corner], Exception):
        failures.append(f"{corner}: {results[corner]}")
        notes.append(f"{corner}: {results[corner]}")
    else:
        common.figure(f"noise_{corner}_pa", results[corner][1] * 1e12)

rows = []
for index, frequency in enumerate(TABLE_HZ):
    cells = [None if isinstance(results[corner], Exception) else results[corner][0][index] * 1e12
             for corner in COLUMNS]
    rows.append([frequency] + cells + ["; ".join(notes) if index == 0 else ""])
cells = [None if isinstance(results[corner], Exception) else results[corner][1] * 1e12
         for corner in COLUMNS]
rows.append(["rms"] + cells + [f"pA rms from {BAND[0]:g} Hz to {BAND[1] / 1e3:g} kHz"])

write_table(
    common.TABLES / "noise.txt",
    common.generator_line("noise.py", options.run),
    common.run_line(options.run),
    [f"Output noise current density (pA/sqrt(Hz)) at the {SETTING} Hz setting from .noise,",
     "hp_tc1 = 0 at each corner's own temperature. The last row is the rms over the band,",
     "integrated on the analysis' own points. The _transistors columns are the whole",
     "filter on transistors (extracted macro), from the model bench's own .noise at that",
     "corner (make transistor-noise)."],
    [("f_hz", ".5g")] + [(f"{corner}_pa_rthz", ".4g") for corner in COLUMNS],
    rows)
common.finish(failures)

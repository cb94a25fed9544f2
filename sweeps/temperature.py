#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# temperature.py    cutoff from 0 C to 70 C at the three settings
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from leapfrog.measure import cutoff_hz
from sweeps import common
from sweeps.analysis import relative_error
from sweeps.table import write_table

TEMPERATURES = (0, 10, 20, 30, 40, 50, 60, 70)    # C
COEFFICIENTS = (common.TC1_KIT, common.TC1_NONE)
LIMIT = 0.40                                      # cutoff error against the setting


# ----------------------------------------------------------------------------
# One corner
# ----------------------------------------------------------------------------

def corner_run(corner, options, folder):
    """Cutoffs by (tc1, setting, temperature), and the corner's own temperature.

    Each entry is a cutoff or the reason that it failed. The own
    temperature is returned as its own key, "own", beside the cutoffs.
    """
    try:
        path, values = common.corner_parameters(options.parameters, corner)
    except common.SweepError as error:
        points = [(tc1, setting, temperature) for tc1 in COEFFICIENTS
                  for setting in common.SETTINGS for temperature in TEMPERATURES]
        points += [(common.TC1_KIT, setting, "own") for setting in common.SETTINGS]
        return dict.fromkeys(points, error) | {"own": None}

    own = values["temp"]
    results = {"own": own}
    for tc1 in COEFFICIENTS:
        for setting, vtune in common.SETTINGS.items():
            temperatures = list(TEMPERATURES) + (["own"] if tc1 == common.TC1_KIT else [])
            for temperature in temperatures:
                degrees = own if temperature == "own" else temperature
                name = f"tc1_{tc1:g}_{setting}_{temperature}"
                try:
                    f, h = common.response(folder / corner / name, path, tc1, degrees, vtune)
                    results[tc1, setting, temperature] = cutoff_hz(f, h)
                except (common.SweepError, ValueError) as error:
                    results[tc1, setting, temperature] = error
    return results


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

options = common.arguments("cutoff against temperature")
folder = common.sweep_folder("temperature")
results = common.each_corner(lambda corner: corner_run(corner, options, folder))
failures = []

# cutoff against temperature
rows = []
for corner in common.CORNERS:
    for tc1 in COEFFICIENTS:
        for setting in common.SETTINGS:
            cells, notes = [], []
            for temperature in TEMPERATURES:
                value = results[corner][tc1, setting, temperature]
                if isinstance(value, Exception):
                    cells.append(None)
                    notes.append(f"{temperature} C: {value}")
                    failures.append(f"{corner} {setting} Hz tc1 {tc1:g} at {temperature} C: {value}")
                else:
                    cells.append(value)
            rows.append([corner, setting, tc1] + cells + ["; ".join(notes)])

write_table(
    common.TABLES / "temperature.txt",
    common.generator_line("temperature.py", options.run),
    common.run_line(options.run),
    ["Cutoff (Hz) against die temperature at the three settings. hp_tc1 = -2.5e-3/K (the",
     "kit's res_xhigh_po) scales the degeneration, Rf and the bench resistor together,",
     "and hp_tc1 = 0 is given for comparison. tc1 is in 1/K."],
    [("corner", "s"), ("setting_hz", "d"), ("tc1", "g")]
    + [(f"fc_{temperature}c_hz", ".5g") for temperature in TEMPERATURES],
    rows)

# cutoff at each corner's own temperature with the kit's coefficient
rows = []
for corner in common.CORNERS:
    own = results[corner]["own"]
    for setting in common.SETTINGS:
        value = results[corner][common.TC1_KIT, setting, "own"]
        if isinstance(value, Exception):
            rows.append([corner, setting, own, None, None, "failed", str(value)])
            failures.append(f"{corner} {setting} Hz at its own temperature: {value}")
            continue
        error = relative_error(value, setting)
        inside = abs(error) <= LIMIT
        common.figure(f"fc_{corner}_{setting}_hz", value)
        common.figure(f"error_{corner}_{setting}_pct", 100 * error)
        if not inside:
            print(f"flag: {corner} at {own:g} C, {setting} Hz setting, "
                  f"fc {value:.4g} Hz is {100 * error:+.1f}% off")
        rows.append([corner, setting, own, value, 100 * error,
                     "inside" if inside else "outside", ""])

write_table(
    common.TABLES / "corner_cutoff.txt",
    common.generator_line("temperature.py", options.run),
    common.run_line(options.run),
    ["Cutoff at each corner's own temperature with hp_tc1 = -2.5e-3/K (the silicon",
     "estimate), and its error against the setting's own frequency (100, 320 or 1000 Hz).",
     f"The limit is +-{100 * LIMIT:.0f}%."],
    [("corner", "s"), ("setting_hz", "d"), ("temp_c", "g"), ("fc_hz", ".5g"),
     ("error_pct", "+.1f"), ("flag", "s")],
    rows)
common.finish(failures)

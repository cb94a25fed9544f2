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
LIMIT = 0.40                                      # cutoff error against the setting

# estimate, tc1, tc2 and MIM excess taken off
ESTIMATES = {
    "silicon":   (common.TC1_SIMULATED, common.TC2_SIMULATED, True),
    "bound":     (common.TC1_CARD,      0.0,                  True),
    "extracted": (common.TC1_NONE,      0.0,                  False),
}
SILICON = ("silicon", "bound")


# ----------------------------------------------------------------------------
# One corner
# ----------------------------------------------------------------------------

def corner_run(corner, options, folder):
    """Cutoffs by (estimate, setting, temperature), and the corner's own temperature.

    Each entry is a cutoff or the reason that it failed. The silicon
    estimates are also run at the own temperature, under the key "own",
    which is returned beside the cutoffs.
    """
    points = [(estimate, setting, temperature) for estimate in ESTIMATES
              for setting in common.SETTINGS for temperature in TEMPERATURES]
    points += [(estimate, setting, "own") for estimate in SILICON for setting in common.SETTINGS]
    try:
        path, values = common.corner_parameters(options.parameters, corner)
        screened, _ = common.screened_parameters(path, values, folder / corner)
    except common.SweepError as error:
        return dict.fromkeys(points, error) | {"own": None}

    own = values["temp"]
    results = {"own": own}
    for estimate, setting, temperature in points:
        tc1, tc2, removed = ESTIMATES[estimate]
        degrees = own if temperature == "own" else temperature
        name = f"{estimate}_{setting}_{temperature}"
        try:
            f, h = common.response(folder / corner / name, screened if removed else path,
                                   tc1, degrees, common.SETTINGS[setting], tc2)
            results[estimate, setting, temperature] = cutoff_hz(f, h)
        except (common.SweepError, ValueError) as error:
            results[estimate, setting, temperature] = error
    return results


def coefficient(value, digits=3):
    """A coefficient as the notes write it, -1.47e-3 for -0.00147."""
    mantissa, exponent = f"{value:.{digits - 1}e}".split("e")
    return f"{mantissa}e{int(exponent)}"


def margin(cutoffs, setting):
    """Smallest distance of the cutoffs from the +-40% limits, in % of the setting."""
    errors = [relative_error(value, setting) for value in cutoffs]
    return 100 * (LIMIT - max(abs(error) for error in errors))


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

options = common.arguments("cutoff against temperature")
folder = common.sweep_folder("temperature")
results = common.each_corner(lambda corner: corner_run(corner, options, folder), options.jobs)
failures = []
excess_pf = 1e12 * common.MIM_UNITS * common.MIM_EXCESS

# cutoff against temperature
rows = []
for corner in common.CORNERS:
    for estimate, (tc1, tc2, removed) in ESTIMATES.items():
        for setting in common.SETTINGS:
            cells, notes = [], []
            for temperature in TEMPERATURES:
                value = results[corner][estimate, setting, temperature]
                if isinstance(value, Exception):
                    cells.append(None)
                    notes.append(f"{temperature} C: {value}")
                    failures.append(f"{corner} {setting} Hz {estimate} at {temperature} C: {value}")
                else:
                    cells.append(value)
            rows.append([corner, setting, estimate, tc1, tc2, excess_pf if removed else 0.0]
                        + cells + ["; ".join(notes)])

write_table(
    common.TABLES / "temperature.txt",
    common.generator_line("temperature.py", options.run),
    common.run_line(options.run),
    ["Cutoff (Hz) against die temperature at the three settings. tc1 (1/K) and tc2 (1/K^2)",
     "scale the degeneration, Rf and the bench resistor together about 27 C, and",
     "removed_pf is taken off each of CA and CB. The silicon estimate has the coefficients",
     "of res_xhigh_po that sky130.lib.spice simulates for the body",
     f"({coefficient(common.BODY_TC1)}/K, {coefficient(common.BODY_TC2)}/K^2) and that the "
     f"combined library gives its heads ({coefficient(common.HEAD_TC1)}/K,",
     f"{coefficient(common.HEAD_TC2)}/K^2, {common.head_ohms():.0f} ohm at each end), "
     "weighted by their resistances in the",
     f"degeneration of {common.DEGENERATION_UM} um. The same weighting gives Rf "
     f"{coefficient(common.RF_TC1, 6)}/K and {coefficient(common.RF_TC2, 6)}/K^2,",
     "which the equal bench resistor cancels. The bound has the combined library's card",
     "value and no tc2. The MIM excess is 44 units of 79 fF of metal4 over metal3, which",
     "the top plate screens in silicon. The extracted rows have no coefficient and the",
     "capacitors as extracted, as the transistor benches have them."],
    [("corner", "s"), ("setting_hz", "d"), ("estimate", "s"), ("tc1", "g"), ("tc2", "g"),
     ("removed_pf", ".4g")]
    + [(f"fc_{temperature}c_hz", ".5g") for temperature in TEMPERATURES],
    rows)

# silicon estimates at each corner's own temperature, and their margins
rows = []
worst = dict.fromkeys(SILICON)
for corner in common.CORNERS:
    own = results[corner]["own"]
    for setting in common.SETTINGS:
        cells, notes, outside, failed = [], [], [], False
        for estimate in SILICON:
            value = results[corner][estimate, setting, "own"]
            sweep = [results[corner][estimate, setting, temperature] for temperature in TEMPERATURES]
            if isinstance(value, Exception) or any(isinstance(point, Exception) for point in sweep):
                cells += [None, None, None]
                failed = True
                notes.append(f"{estimate} failed")
                failures.append(f"{corner} {setting} Hz {estimate} at its own temperature "
                                "or over 0 C to 70 C")
                continue
            error = relative_error(value, setting)
            spare = margin(sweep + [value], setting)
            cells += [value, 100 * error, spare]
            common.figure(f"fc_{estimate}_{corner}_{setting}_hz", value)
            common.figure(f"error_{estimate}_{corner}_{setting}_pct", 100 * error)
            common.figure(f"margin_{estimate}_{corner}_{setting}_pct", spare)
            if worst[estimate] is None or spare < worst[estimate][0]:
                worst[estimate] = (spare, corner, setting)
            if spare < 0:
                outside.append(estimate)
                print(f"flag: {corner}, {setting} Hz setting, {estimate} estimate "
                      f"leaves the +-{100 * LIMIT:.0f}% window by {-spare:.1f}%")
        notes += [f"{estimate} outside" for estimate in outside]
        flag = "failed" if failed else "outside" if outside else "inside"
        rows.append([corner, setting, own] + cells + [flag, "; ".join(notes)])

for estimate, entry in worst.items():
    if entry is not None:
        spare, corner, setting = entry
        common.figure(f"margin_{estimate}_pct", spare)
        print(f"worst {estimate} margin: {corner}, {setting} Hz setting, {spare:.1f}%")

write_table(
    common.TABLES / "corner_cutoff.txt",
    common.generator_line("temperature.py", options.run),
    common.run_line(options.run),
    ["Silicon estimate of the cutoff at each corner's own temperature, with the MIM excess",
     f"of {excess_pf:.3g} pF taken off CA and CB. The estimate has the simulated coefficients",
     f"of res_xhigh_po, body and heads together ({coefficient(common.TC1_SIMULATED, 6)}/K,",
     f"{coefficient(common.TC2_SIMULATED, 6)}/K^2), and the bound the combined library's card",
     f"value ({coefficient(common.TC1_CARD)}/K). The error is against the setting's own frequency,",
     "and the margin is the smallest distance from the limit of",
     f"+-{100 * LIMIT:.0f}% at the own temperature and from 0 C to 70 C, in % of the setting."],
    [("corner", "s"), ("setting_hz", "d"), ("temp_c", "g"),
     ("fc_silicon_hz", ".5g"), ("error_silicon_pct", "+.1f"), ("margin_silicon_pct", ".1f"),
     ("fc_bound_hz", ".5g"), ("error_bound_pct", "+.1f"), ("margin_bound_pct", ".1f"),
     ("flag", "s")],
    rows)
common.finish(failures)

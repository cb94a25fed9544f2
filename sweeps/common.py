# ----------------------------------------------------------------------------
# common.py    corners, run folders and ngspice runs of the sweeps
# ----------------------------------------------------------------------------

import argparse
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from leapfrog.bench import report
from leapfrog.ngspice import NgspiceError, run_deck
from leapfrog.wrdata import read_wrdata
from sweeps.analysis import read_parameters

ROOT = Path(__file__).resolve().parent.parent
SWEEPS = ROOT / "sweeps"
BUILD = ROOT / "build" / "sweeps"
TABLES = ROOT / "doc" / "sweeps"
OSDI = ROOT / "build" / "model" / "highpass.osdi"
CARD = ROOT / "model" / "highpass_model.spice"

CORNERS = ("tt", "slow", "fast")
SETTINGS = {100: -0.0469, 320: 0.0005, 1000: 0.0488}    # PTAT voltage at 300.15 K (V)
RUN_DEFAULT = "block-bench parameters"
TIMEOUT = 900

# res_xhigh_po coefficients about 27 C
TC1_NONE      = 0.0
TC1_SIMULATED = -1.47e-3                                 # body, sky130.lib.spice (1/K)
TC2_SIMULATED = 2.7e-6                                   # body, sky130.lib.spice (1/K^2)
TC1_CARD      = -2.47e-3                                 # combined library card at 2 kohm/sq (1/K)

# MIM excess of the extraction, metal4 over metal3 counted beside every unit
MIM_UNITS     = 44                                       # units of CA and of CB
MIM_EXCESS    = 79e-15                                   # F a unit


class SweepError(Exception):
    """A point of a sweep that could not be simulated or measured."""


# ----------------------------------------------------------------------------
# Command line and headers
# ----------------------------------------------------------------------------

def arguments(description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--parameters", type=Path, default=BUILD,
                        help="folder of parameters_<corner>.spice")
    parser.add_argument("--run", default=RUN_DEFAULT,
                        help="name of the parameter set in the tables and plots")
    return parser.parse_args()


def generator_line(script, run, scope="each corner"):
    return f"sweeps/{script} (make sweeps) from the Verilog-A model with the {run} of {scope}"


def run_line(run, corners=CORNERS):
    return f"model, {run} of {'/'.join(corners)}"


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def corner_parameters(folder, corner):
    """Path and values of one corner's parameter file."""
    path = Path(folder).resolve() / f"parameters_{corner}.spice"
    try:
        return path, read_parameters(path)
    except ValueError as error:
        raise SweepError(str(error)) from None


def each_corner(work, corners=CORNERS):
    """Results of work(corner) for every corner, at most three at a time.

    work runs the points of one corner one after another, so that no more
    than three ngspice processes run at once.
    """
    with ThreadPoolExecutor(max_workers=3) as pool:
        return dict(zip(corners, pool.map(work, corners)))


def screened_parameters(path, values, folder):
    """Parameter file of one corner with the MIM excess taken off CA and CB.

    The plate screens metal4 from metal3 in silicon, but the extraction
    counts that capacitance beside the device, so the silicon estimates
    run on this copy.
    """
    excess = MIM_UNITS * MIM_EXCESS
    screened = dict(values)
    for name in ("cap_a", "cap_b"):
        if values[name] <= excess:
            raise SweepError(f"{path}: hp_{name} {values[name]:g} F is not above "
                             f"the MIM excess {excess:g} F")
        screened[name] = values[name] - excess

    lines = [f"* {Path(path).name} less {MIM_UNITS} x {MIM_EXCESS * 1e15:g} fF on CA and CB"]
    lines += [f".param hp_{name} = {value:.9g}" for name, value in screened.items()]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    screened_path = folder / Path(path).name
    screened_path.write_text("\n".join(lines) + "\n")
    return screened_path, screened


def sweep_folder(name):
    folder = BUILD / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

def run_point(deck, folder, parameters, tc1, temperature, values, output, names, tc2=0.0):
    """Run one deck in its own folder and read the wrdata file it writes.

    The folder receives run.spice (the corner's parameters, hp_tc1, hp_tc2,
    the model card, the temperature and the point's values) and a link to
    the compiled model. Any error line in the log, a non-zero exit or an
    unreadable output fails the point.
    """
    if not OSDI.is_file():
        raise SweepError(f"{OSDI.relative_to(ROOT)} missing, run make model")
    folder = Path(folder)
    folder.mkdir(parents=True)
    lines = [
        f"* run.spice    {folder.relative_to(BUILD)}",
        f".include {Path(parameters).resolve()}",
        f".param hp_tc1 = {tc1:g}",
        f".param hp_tc2 = {tc2:g}",
        f".include {CARD}",
        f".temp {temperature:g}",
    ]
    lines += [f".param {name} = {value:.9g}" for name, value in values.items()]
    (folder / "run.spice").write_text("\n".join(lines) + "\n")
    (folder / "highpass.osdi").symlink_to(OSDI)

    try:
        run_deck(SWEEPS / deck, folder, folder / "ngspice.log", TIMEOUT)
    except NgspiceError as error:
        raise SweepError(f"{error} in {folder.relative_to(ROOT)}") from None
    try:
        return read_wrdata(folder / output, names)
    except ValueError as error:
        raise SweepError(str(error)) from None


def response(folder, parameters, tc1, temperature, vtune, tc2=0.0):
    """Frequency and response iin to iout of the model from 1 Hz to 10 MHz."""
    data = run_point("ac.sp", folder, parameters, tc1, temperature, {"vtune": vtune},
                     "ac.dat", ["i(vprobe)"], tc2)
    return data["frequency"], data["i(vprobe)"]


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def figure(name, value):
    report(name, value)


def finish(failures):
    """Print the failures and leave with a non-zero status if there are any."""
    for failure in failures:
        print(f"failed: {failure}")
    sys.exit(1 if failures else 0)

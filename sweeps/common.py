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
CARDS = ROOT / "model" / "cards"
TRANSISTOR_NOISE = BUILD

CORNERS = ("tt", "slow", "fast")
SETTINGS = {100: -0.0469, 320: 0.0005, 1000: 0.0488}    # PTAT voltage at 300.15 K (V)
RUN_DEFAULT = "parameter cards"
TIMEOUT = 900

# res_xhigh_po of 0.35 um in the kit's combined library: body and head
# equations, and the coefficients of each about 27 C
WIDTH_UM        = 0.35
SHEET_OHMS      = 2000.0
BODY_TC1        = -1.47e-3                               # body, sky130.lib.spice (1/K)
BODY_TC2        = 2.7e-6                                 # body, sky130.lib.spice (1/K^2)
HEAD_TC1        = -4.3e-4                                # each head (1/K)
HEAD_TC2        = -1.3e-5                                # each head (1/K^2)
DEGENERATION_UM = 1062                                   # both halves of one integrator
RF_UM           = 182                                    # Rf and the matched resistor
TC1_CARD        = -2.47e-3                               # combined library card at 2 kohm/sq (1/K)
TC1_NONE        = 0.0

# MIM excess of the extraction, metal4 over metal3 counted beside every unit
MIM_UNITS     = 44                                       # units of CA and of CB
MIM_EXCESS    = 79e-15                                   # F a unit


def _crowded_width(width):
    return width - 0.056 - 0.0672 * max(0.69 - width, 0.0)


def body_ohms(length, width=WIDTH_UM):
    """Body of one res_xhigh_po at the nominal sheet value."""
    return SHEET_OHMS * (length - 0.0592) / _crowded_width(width)


def head_ohms(width=WIDTH_UM):
    """One of the two heads of a res_xhigh_po."""
    return 188.2 / (_crowded_width(width) + 1.41)


def effective_coefficients(length, width=WIDTH_UM):
    """tc1 and tc2 of body and both heads in series, each weighted by its
    share of the resistance, which is exact for two quadratic laws about
    the same temperature."""
    body, heads = body_ohms(length, width), 2 * head_ohms(width)
    total = body + heads
    return ((body * BODY_TC1 + heads * HEAD_TC1) / total,
            (body * BODY_TC2 + heads * HEAD_TC2) / total)


# The model carries one pair for the degeneration, Rf and the matched
# resistor. Rf and the matched resistor are equal, so their coefficients
# cancel in the tuning, and the degeneration's pair sets the cutoff.
TC1_SIMULATED, TC2_SIMULATED = effective_coefficients(DEGENERATION_UM)
RF_TC1, RF_TC2 = effective_coefficients(RF_UM)


class SweepError(Exception):
    """A point of a sweep that could not be simulated or measured."""


# ----------------------------------------------------------------------------
# Command line and headers
# ----------------------------------------------------------------------------

def arguments(description, transistor_noise=False):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--parameters", type=Path, default=CARDS,
                        help="folder of the parameter cards highpass_<corner>.spice")
    parser.add_argument("--run", default=RUN_DEFAULT,
                        help="name of the parameter set in the tables and plots")
    parser.add_argument("--jobs", type=int, choices=(1, 2, 3), default=3,
                        help="corners simulated at once, one ngspice process each")
    if transistor_noise:
        parser.add_argument("--transistor-noise", type=Path, default=TRANSISTOR_NOISE,
                            help="folder of noise_transistors_<corner>.txt from the model bench")
    options = parser.parse_args()
    options.parameters = options.parameters.resolve()
    return options


def generator_line(script, run, scope="each corner"):
    return f"sweeps/{script} (make sweeps) from the Verilog-A model with the {run} of {scope}"


def run_line(run, corners=CORNERS):
    return f"model, {run} of {'/'.join(corners)}"


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def card_path(folder, corner):
    return Path(folder).resolve() / f"highpass_{corner}.spice"


def corner_parameters(folder, corner):
    """Path and values of one corner's parameter card."""
    path = card_path(folder, corner)
    try:
        return path, read_parameters(path)
    except ValueError as error:
        raise SweepError(str(error)) from None


def each_corner(work, jobs=3, corners=CORNERS):
    """Results of work(corner) for every corner, jobs corners at a time.

    work runs the points of one corner one after another, so that no more
    than jobs ngspice processes run at once.
    """
    with ThreadPoolExecutor(max_workers=jobs) as pool:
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

    The folder receives a copy of the corner's parameters, run.spice (the
    parameters, hp_tc1, hp_tc2, the model card, the temperature and the
    point's values) and a link to the compiled model. Any error line in the
    log, a non-zero exit or an unreadable output fails the point.

    ngspice looks for a relative include in the folder of every file that
    it has read before the including file's own, so the parameters are
    copied in rather than read from a folder that may hold other decks.
    """
    if not OSDI.is_file():
        raise SweepError(f"{OSDI.relative_to(ROOT)} missing, run make model")
    folder = Path(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(parameters, folder / "parameters.spice")
    lines = [
        f"* run.spice    {folder.relative_to(BUILD)}",
        ".include parameters.spice",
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

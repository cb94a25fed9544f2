# ----------------------------------------------------------------------------
# bench.py    run folder and figure output of the bench scripts
# ----------------------------------------------------------------------------

import math
import os
from pathlib import Path

import numpy as np

from leapfrog.operating_point import check_run
from leapfrog.wrdata import read_wrdata


def run_dir():
    """The folder of the current run, as the sign-off tool sets it."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    return Path(folder)


def load(name, *vectors):
    """Vectors of one wrdata file of the run, scale first."""
    data = read_wrdata(run_dir() / name, vectors)
    scale = next(iter(data.values()))
    return (scale,) + tuple(data[vector] for vector in vectors)


def report(name, value):
    """Print one figure, refusing a value that is not a finite number."""
    value = float(value)
    if not math.isfinite(value):
        raise SystemExit(f"{name}: not a finite number ({value})")
    print(f"{name} = {value:.6g}")


def passband_sign(h):
    """+1 or -1, so that the response at the highest frequency is near +1."""
    return 1.0 if np.real(h[-1]) >= 0 else -1.0


def check_operating_point():
    """Stop the run when an operating point the deck wrote is false."""
    vdd = os.environ.get("SIGNOFF_VDD")
    if not vdd:
        raise SystemExit("SIGNOFF_VDD is not set")
    check_run(run_dir(), float(vdd))

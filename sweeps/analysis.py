# ----------------------------------------------------------------------------
# analysis.py    figures of the model sweeps
# ----------------------------------------------------------------------------

import math

import numpy as np

from leapfrog.cards import read_card


# names that the model card and the sweep decks read
PARAMETER_NAMES = (
    "cap_a", "cap_b", "rhalf", "kf_a", "kf_b", "ns", "tune_quad", "rf", "rbench",
    "i_sat", "clip_order", "gain_in", "mirror_out", "mirror_ca", "mirror_cb", "f_upper",
    "s_bias", "s_share", "v_in", "in_bias", "in_slope", "c_in",
    *(f"noise_{source}_{term}" for source in ("s", "ca", "cb", "out", "a", "b", "line")
      for term in ("white", "flicker", "slope")),
    "line_s", "line_ca", "line_cb", "line_out", "idd", "idd_off",
    "v_half", "v_knee", "i_junction", "v_junction", "i_ref", "v_ref", "ref_slope", "temp", "vdd",
)

# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------

def read_parameters(path):
    """The hp_* values of a parameter file by name, without the prefix.

    The file must be a model card (leapfrog.cards.read_card) that gives
    every name of PARAMETER_NAMES.
    """
    values = read_card(path)
    missing = [name for name in PARAMETER_NAMES if name not in values]
    if missing:
        raise ValueError(f"{path}: missing " + ", ".join("hp_" + name for name in missing))
    return values


def log_resample(f, y, targets):
    """Positive values y(f) at the target frequencies, interpolated in log-log.

    Every target must lie inside the sweep.
    """
    f = np.asarray(f, dtype=float)
    y = np.asarray(y, dtype=float)
    targets = np.asarray(targets, dtype=float)
    if f.shape != y.shape or f.ndim != 1 or f.size < 2:
        raise ValueError("log_resample: frequency and values differ or are too short")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("log_resample: frequencies must be positive and increasing")
    if np.any(y <= 0) or not np.all(np.isfinite(y)):
        raise ValueError("log_resample: values must be positive and finite")
    tolerance = 1e-9 * f[-1]
    if np.any(targets < f[0] * (1 - 1e-9)) or np.any(targets > f[-1] + tolerance):
        raise ValueError(f"log_resample: targets outside the sweep {f[0]:g} to {f[-1]:g} Hz")
    return np.exp(np.interp(np.log(targets), np.log(f), np.log(y)))


# ----------------------------------------------------------------------------
# Stripped input DC
# ----------------------------------------------------------------------------

def strip_limit(x, y, tolerance):
    """Input at which the output first leaves its idle value by tolerance.

    x is a slow ramp of the input from its idle value and y the output at
    the same points. The idle output is y at the first point. The input is
    interpolated linearly between the last point inside the band and the
    first point outside it, and keeps the sign of the ramp.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or x.size < 3:
        raise ValueError("strip_limit: input and output differ or are too short")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("strip_limit: NaN or infinite sample")
    if not tolerance > 0:
        raise ValueError("strip_limit: tolerance must be positive")
    magnitude = np.abs(x - x[0])
    if np.any(np.diff(magnitude) < 0) or magnitude[-1] == 0:
        raise ValueError("strip_limit: the input is not a ramp away from its start")

    deviation = np.abs(y - y[0])
    outside = np.flatnonzero(deviation > tolerance)
    if outside.size == 0:
        raise ValueError(
            f"output stays within {tolerance:g} of idle up to the end of the ramp at {x[-1]:g}")
    first = outside[0]
    share = (tolerance - deviation[first - 1]) / (deviation[first] - deviation[first - 1])
    return float(x[first - 1] + share * (x[first] - x[first - 1]))


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

def relative_error(value, target):
    """(value - target) / target, refusing a target of zero or a non-finite value."""
    if not target or not math.isfinite(target) or not math.isfinite(value):
        raise ValueError(f"relative_error: value {value!r} against target {target!r}")
    return (value - target) / target

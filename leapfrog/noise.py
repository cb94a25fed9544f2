# ----------------------------------------------------------------------------
# noise.py    noise densities of the blocks, fitted and separated
# ----------------------------------------------------------------------------

import math

import numpy as np
from scipy.optimize import minimize_scalar, nnls

from leapfrog.measure import _finite

SLOPE_RANGE = (0.5, 1.5)


def _power_fit(f, power, slope):
    """White and flicker power for one flicker slope, by least squares in
    relative power, and the sum of squared relative residuals."""
    weights = 1.0 / power
    basis = np.column_stack((np.ones(power.size), f ** -slope)) * weights[:, None]
    solution, _ = nnls(basis, power * weights)
    model = solution[0] + solution[1] * f ** -slope
    return solution, float(np.sum((model / power - 1.0) ** 2))


def fit_noise(f, density, f_low, f_high):
    """White level, flicker level at 1 Hz and flicker slope of an amplitude
    density, density^2 = white^2 + flicker^2 / f^slope, fitted over f_low
    to f_high. The slope is searched within SLOPE_RANGE."""
    f = _finite("frequency", f)
    density = _finite("density", density)
    if f.size != density.size:
        raise ValueError("frequency and density differ in length")
    if np.any(f <= 0) or np.any(density <= 0):
        raise ValueError("frequency and density must be positive")
    inside = (f >= f_low) & (f <= f_high)
    if np.count_nonzero(inside) < 4:
        raise ValueError(f"fewer than four points from {f_low:g} to {f_high:g} Hz")
    f, power = f[inside], density[inside] ** 2

    search = minimize_scalar(lambda slope: _power_fit(f, power, slope)[1],
                             bounds=SLOPE_RANGE, method="bounded", options={"xatol": 1e-5})
    slope = float(search.x)
    (white, flicker), _ = _power_fit(f, power, slope)
    if white <= 0:
        raise ValueError("no white noise in the fit")
    return math.sqrt(white), math.sqrt(flicker), slope


def added_density(total, part):
    """Density that a block adds to part when total is measured with it,
    sqrt(total^2 - part^2), refusing a part as large as the total anywhere."""
    total = _finite("total", total)
    part = _finite("part", part)
    if total.size != part.size or total.size == 0:
        raise ValueError("total and part differ in length")
    if np.any(part < 0) or np.any(part >= total):
        worst = int(np.argmax(part / np.where(total > 0, total, np.inf)))
        raise ValueError(f"part {part[worst]:g} reaches the total {total[worst]:g} at point {worst}")
    return np.sqrt(total ** 2 - part ** 2)

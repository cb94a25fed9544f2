# ----------------------------------------------------------------------------
# measure.py    figures from simulated waveforms and sweeps
# ----------------------------------------------------------------------------

import math

import numpy as np
from scipy.interpolate import CubicSpline

HALF_POWER = 1.0 / math.sqrt(2.0)
MIN_POINTS_PER_PERIOD = 256

# top end of a high-pass sweep that must no longer rise
TOP_SPAN = 10 ** 0.2          # a fifth of a decade below the last point
TOP_RISE_DB = 0.01            # largest rise over that span


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _finite(name, values, dtype=float):
    array = np.asarray(values, dtype=dtype)
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a one-dimensional array")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: contains NaN or infinity")
    return array


def _scale(name, scale, values, minimum=2, value_dtype=float):
    """Check a scale and its values; drop repeated scale points.

    A simulator can write one time point twice at a breakpoint. Only the
    later sample of such a pair is kept, so that the scale is strictly
    increasing for interpolation.
    """
    scale = _finite(name, scale)
    values = _finite("values", values, value_dtype)
    if scale.size != values.size:
        raise ValueError(f"{name}: {scale.size} points against {values.size} values")
    step = np.diff(scale)
    if np.any(step < 0):
        raise ValueError(f"{name}: scale is not monotonic increasing")
    keep = np.append(step > 0, True)
    scale, values = scale[keep], values[keep]
    if scale.size < minimum:
        raise ValueError(f"{name}: {scale.size} distinct points, at least {minimum} needed")
    return scale, values


def _frequency(f, h, value_dtype=complex):
    f, h = _scale("frequency", f, h, value_dtype=value_dtype)
    if f[0] <= 0:
        raise ValueError("frequency: must be positive for log interpolation")
    return f, h


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def db(x):
    """Magnitude of an amplitude ratio in decibels (20 log10 |x|)."""
    magnitude = np.abs(np.asarray(x))
    if np.any(np.isnan(magnitude)):
        raise ValueError("db: NaN input")
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(magnitude)


def _log_interp(x_target, x, y):
    """Linear interpolation of y against log x, inside the range only."""
    if not x[0] <= x_target <= x[-1]:
        raise ValueError(f"{x_target:g} outside the sweep {x[0]:g} to {x[-1]:g}")
    return float(np.interp(math.log(x_target), np.log(x), y))


# ----------------------------------------------------------------------------
# Tones
# ----------------------------------------------------------------------------

def _spectrum(t, x, f0, periods):
    """Fourier amplitudes of the harmonics of f0 over whole periods at the end.

    The waveform is resampled by a cubic spline onto a uniform grid that
    spans exactly the chosen number of periods, so index k of the result is
    the amplitude of harmonic k (index 0 is the mean).
    """
    t, x = _scale("time", t, x, minimum=4)
    if not f0 > 0 or not math.isfinite(f0):
        raise ValueError(f"tone frequency {f0!r} must be positive")
    period = 1.0 / f0
    available = int(math.floor((t[-1] - t[0]) / period * (1 + 1e-9)))
    if periods is None:
        periods = available
    if periods < 1 or periods > available:
        raise ValueError(
            f"{periods} periods of {f0:g} Hz requested, {available} in the record")

    start = t[-1] - periods * period
    inside = np.count_nonzero(t >= start)
    per_period = max(MIN_POINTS_PER_PERIOD, 2 * int(math.ceil(inside / periods)))
    count = per_period * periods
    grid = start + np.arange(count) * (periods * period / count)
    grid[0] = max(grid[0], t[0])
    uniform = CubicSpline(t, x)(grid)

    spectrum = np.fft.rfft(uniform) / count
    amplitudes = 2.0 * np.abs(spectrum[::periods])
    amplitudes[0] /= 2.0
    return amplitudes


def tone_amplitude(t, x, f0, periods=None):
    """Peak amplitude of the tone at f0 over the last whole periods.

    periods defaults to every whole period that the record holds.
    """
    return float(_spectrum(t, x, f0, periods)[1])


def tone_phasor(t, x, f0, start, stop):
    """Complex amplitude P of the tone at f0 between start and stop.

    x is fitted by least squares as Re(P exp(j 2 pi f0 t)) plus an offset and
    a slope, so that a slow settling tail does not leak into the tone. A sine
    of amplitude A gives P = -j A.
    """
    t = _finite("t", t)
    x = _finite("x", x)
    if t.shape != x.shape:
        raise ValueError("t and x differ in length")
    window = (t >= start) & (t <= stop)
    if stop <= start or np.count_nonzero(window) < 8:
        raise ValueError("too few points in the fitting window")
    if (stop - start) * f0 < 1:
        raise ValueError("the fitting window holds less than one period")
    tw, xw = t[window], x[window]
    phase = 2 * np.pi * f0 * tw
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(tw), tw - tw[0]])
    coefficients, *_ = np.linalg.lstsq(basis, xw, rcond=None)
    return complex(coefficients[0], -coefficients[1])


def thd(t, x, f0, harmonics=5, periods=None):
    """Total harmonic distortion of a tone at f0, as a ratio.

    Harmonics of order 2 up to and including harmonics are summed in power
    against the fundamental, over the last whole periods of the record.
    """
    if harmonics < 2:
        raise ValueError("harmonics: at least the second harmonic is needed")
    amplitudes = _spectrum(t, x, f0, periods)
    if harmonics >= amplitudes.size:
        raise ValueError(f"harmonic {harmonics} beyond the resampled bandwidth")
    fundamental = amplitudes[1]
    if fundamental == 0:
        raise ValueError("no fundamental at the tone frequency")
    return float(np.sqrt(np.sum(amplitudes[2:harmonics + 1] ** 2)) / fundamental)


def level_at_thd(levels, thd_values, target=0.01):
    """Input level at which THD first rises through target.

    The points are taken in order of increasing level, and the level is
    interpolated in log-log between the last point below target and the
    first point at or above it.
    """
    levels = _finite("levels", levels)
    thd_values = _finite("thd_values", thd_values)
    if levels.size != thd_values.size or levels.size < 2:
        raise ValueError("levels and thd_values: two or more pairs needed")
    if np.any(levels <= 0) or np.any(thd_values <= 0) or not target > 0:
        raise ValueError("levels, thd_values and target must be positive")
    order = np.argsort(levels)
    levels, thd_values = levels[order], thd_values[order]
    if np.any(np.diff(levels) == 0):
        raise ValueError("levels: repeated level")
    if thd_values[0] >= target:
        raise ValueError(f"THD {thd_values[0]:g} already at or above {target:g} at the lowest level")

    above = np.flatnonzero(thd_values >= target)
    if above.size == 0:
        raise ValueError(f"THD never reaches {target:g}, highest {thd_values.max():g}")
    upper = above[0]
    lower = upper - 1
    position = (math.log(target) - math.log(thd_values[lower])) / (
        math.log(thd_values[upper]) - math.log(thd_values[lower]))
    log_level = math.log(levels[lower]) + position * (
        math.log(levels[upper]) - math.log(levels[lower]))
    return math.exp(log_level)


# ----------------------------------------------------------------------------
# Frequency response
# ----------------------------------------------------------------------------

def top_rise_db(f, gain):
    """Rise of the gain in dB over the top fifth of a decade of a sweep."""
    if f[-1] / TOP_SPAN < f[0]:
        raise ValueError(f"sweep {f[0]:g} to {f[-1]:g} Hz spans less than a fifth of a decade")
    if np.any(gain == 0):
        raise ValueError("zero gain in the sweep")
    below = _log_interp(f[-1] / TOP_SPAN, f, db(gain))
    return float(db(gain[-1]) - below)


def cutoff_hz(f, h):
    """Half-power (-3.01 dB) frequency of a high-pass response.

    The passband gain is the largest gain of the sweep, so that a roll-off
    of parasitic poles at the top of the sweep does not lower the reference.
    The sweep is searched downwards from the frequency of that largest gain,
    so the highest crossing below it is returned, interpolated in dB against
    log frequency.

    A sweep whose gain still rises by more than TOP_RISE_DB over its top
    fifth of a decade stops before the passband and is refused. A
    second-order Butterworth response passes from about seven times its
    cutoff, where its reference reads 0.002 dB low.
    """
    f, h = _frequency(f, h)
    gain = np.abs(h)
    peak = int(np.argmax(gain))
    passband = gain[peak]
    if passband == 0:
        raise ValueError("zero gain over the whole sweep")
    rise = top_rise_db(f, gain)
    if rise > TOP_RISE_DB:
        raise ValueError(f"the gain still rises by {rise:.3g} dB over the top fifth of a decade "
                         f"to {f[-1]:g} Hz, so the passband is not reached")
    relative = db(gain / passband)
    level = db(HALF_POWER)

    below = np.flatnonzero(relative[: peak + 1] < level)
    if below.size == 0:
        raise ValueError("response never falls 3 dB below the passband")
    lower = below[-1]
    upper = lower + 1
    position = (level - relative[lower]) / (relative[upper] - relative[lower])
    log_f = math.log(f[lower]) + position * (math.log(f[upper]) - math.log(f[lower]))
    return math.exp(log_f)


def falling_crossing(f, y, level):
    """First frequency at which the magnitude y falls through level,
    interpolated in log-log."""
    f, y = _scale("frequency", f, np.abs(np.asarray(y)))
    if not level > 0 or np.any(y <= 0):
        raise ValueError("falling_crossing: level and magnitudes must be positive")
    above = y >= level
    for k in range(len(y) - 1):
        if above[k] and not above[k + 1]:
            share = np.log(level / y[k]) / np.log(y[k + 1] / y[k])
            return float(np.exp(np.log(f[k]) + share * np.log(f[k + 1] / f[k])))
    raise ValueError(f"the magnitude does not fall through {level:g} in the sweep")


def upper_edge_hz(f, h):
    """Half-power frequency above the passband of a band-pass response.

    The passband gain is the largest gain of the sweep, and the first
    frequency above it at which the gain falls through its half-power
    level is returned, interpolated in log-log.
    """
    f = np.asarray(f, dtype=float)
    gain = np.abs(np.asarray(h))
    if f.shape != gain.shape or f.ndim != 1 or f.size < 3:
        raise ValueError("upper_edge_hz: frequency and response differ or are too short")
    if not np.all(np.isfinite(gain)):
        raise ValueError("upper_edge_hz: NaN or infinite response")
    peak = int(np.argmax(gain))
    if peak == f.size - 1:
        raise ValueError("upper_edge_hz: the gain still rises at the top of the sweep")
    return falling_crossing(f[peak:], gain[peak:], gain[peak] * HALF_POWER)


def gain_db_at(f, h, f_target):
    """Gain in dB at f_target, interpolated in dB against log frequency."""
    f, h = _frequency(f, h)
    if np.any(np.abs(h) == 0):
        raise ValueError("zero gain in the sweep")
    return _log_interp(f_target, f, db(h))


def phase_margin_deg(f, loop_gain):
    """Phase margin in degrees of a loop gain T.

    T is the return ratio, so that the closed loop is A / (1 + T) and a loop
    with negative feedback has T positive and real at low frequency. The
    phase is unwrapped from the lowest frequency of the sweep, and the margin
    is 180 + angle(T) where |T| crosses 1, interpolated against log
    frequency. If |T| crosses 1 more than once, the smallest margin is
    returned.
    """
    f, loop_gain = _frequency(f, loop_gain)
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise ValueError("zero loop gain in the sweep")
    log_magnitude = np.log(magnitude)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))

    crossings = np.flatnonzero(np.sign(log_magnitude[:-1]) != np.sign(log_magnitude[1:]))
    if crossings.size == 0:
        raise ValueError("|T| never crosses 1 in the sweep")
    margins = []
    for index in crossings:
        position = -log_magnitude[index] / (log_magnitude[index + 1] - log_magnitude[index])
        phase_cross = phase[index] + position * (phase[index + 1] - phase[index])
        margins.append(180.0 + phase_cross)
    return float(min(margins))


# ----------------------------------------------------------------------------
# Noise and time domain
# ----------------------------------------------------------------------------

def integrated_noise(f, density, f_low, f_high):
    """Rms value of an amplitude density (units per root hertz).

    The square of the density is integrated by the trapezoidal rule between
    f_low and f_high, with the end points interpolated linearly in frequency.
    """
    f, density = _scale("frequency", f, density)
    if np.any(density < 0):
        raise ValueError("density: negative amplitude density")
    if not f_low < f_high:
        raise ValueError(f"band {f_low:g} to {f_high:g} Hz is empty")
    if f_low < f[0] or f_high > f[-1]:
        raise ValueError(f"band {f_low:g} to {f_high:g} Hz outside the sweep {f[0]:g} to {f[-1]:g}")

    power = density ** 2
    inside = (f > f_low) & (f < f_high)
    band = np.concatenate(([f_low], f[inside], [f_high]))
    band_power = np.concatenate(
        ([np.interp(f_low, f, power)], power[inside], [np.interp(f_high, f, power)]))
    return float(math.sqrt(np.trapezoid(band_power, band)))


def settle_time(t, y, tolerance, final=None):
    """Last time at which |y - final| exceeds tolerance.

    final defaults to the last sample. The time is interpolated linearly
    between the last sample outside the band and the next one. Returns 0 if
    the waveform never leaves the band.
    """
    t, y = _scale("time", t, y)
    if not tolerance > 0:
        raise ValueError("tolerance must be positive")
    final = y[-1] if final is None else float(final)
    if not math.isfinite(final):
        raise ValueError("final: NaN or infinity")
    error = np.abs(y - final)
    if error[-1] > tolerance:
        raise ValueError(f"still {error[-1]:g} from the final value at the end")

    outside = np.flatnonzero(error > tolerance)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    position = (error[last] - tolerance) / (error[last] - error[last + 1])
    return float(t[last] + position * (t[last + 1] - t[last]))


# ----------------------------------------------------------------------------
# Summaries
# ----------------------------------------------------------------------------

def worst(values, smallest=True):
    """Worst of several figures, the smallest unless smallest is False."""
    values = _finite("values", list(values))
    if values.size == 0:
        raise ValueError("worst: no values")
    return float(values.min() if smallest else values.max())

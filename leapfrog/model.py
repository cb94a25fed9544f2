# ----------------------------------------------------------------------------
# model.py    model parameters fitted from block testbench data
# ----------------------------------------------------------------------------

import math

import numpy as np
from scipy.optimize import brentq

from leapfrog.measure import _finite as measure_finite

HARMONICS = 9
SAMPLES = 512


def _finite(name, values):
    values = measure_finite(name, values)
    if values.size == 0:
        raise ValueError(f"{name}: empty")
    return values


def ratio(numerator, denominator):
    """numerator / denominator, refusing a zero or non-finite denominator."""
    if not math.isfinite(numerator) or not math.isfinite(denominator) or denominator == 0:
        raise ValueError(f"ratio {numerator} / {denominator} is undefined")
    return numerator / denominator


def worst_error_pct(model, reference):
    """Largest |model / reference - 1| in percent over the same keys."""
    if not model or set(model) != set(reference):
        raise ValueError("model and reference figures differ in their keys")
    errors = []
    for key in model:
        if not reference[key] > 0 or not model[key] > 0:
            raise ValueError(f"{key}: figures must be positive")
        errors.append(abs(model[key] / reference[key] - 1.0) * 100.0)
    return max(errors)


def distortion(sweep, current, amplitude):
    """THD of the current that a static transfer gives for a sine of the
    given amplitude about the sweep's zero."""
    sweep = _finite("sweep", sweep)
    current = _finite("current", current)
    if sweep.size != current.size or np.any(np.diff(sweep) <= 0):
        raise ValueError("sweep must rise and match the current")
    if not (sweep[0] <= -amplitude and amplitude <= sweep[-1]):
        raise ValueError(f"amplitude {amplitude:g} outside the sweep")
    phase = 2 * math.pi * np.arange(SAMPLES) / SAMPLES
    wave = np.interp(amplitude * np.sin(phase), sweep, current)
    spectrum = np.abs(np.fft.rfft(wave - wave.mean()))
    if spectrum[1] == 0:
        raise ValueError("no fundamental")
    return float(math.sqrt(np.sum(spectrum[2:HARMONICS + 1] ** 2)) / spectrum[1])


def level_at_distortion(sweep, current, target):
    """Amplitude at which the static transfer reaches the target THD."""
    sweep = _finite("sweep", sweep)
    largest = min(-sweep[0], sweep[-1])
    smallest = largest / 400
    if not largest > 0:
        raise ValueError("sweep does not straddle zero")
    low = distortion(sweep, current, smallest) - target
    high = distortion(sweep, current, largest) - target
    if low >= 0:
        raise ValueError(f"THD above {target:g} at {smallest:g}")
    if high <= 0:
        raise ValueError(f"THD below {target:g} over the whole sweep")
    return float(brentq(lambda a: distortion(sweep, current, a) - target, smallest, largest,
                        xtol=1e-6))


def output_limit(sweep, current, flat=0.05):
    """Smallest output limit of a static transfer, about its value at zero.

    An end of the sweep counts as a limit where its slope has fallen below
    flat times the slope at zero. Returns the smaller limit that flattened,
    and the extremes reached on the positive and negative side.
    """
    sweep = _finite("sweep", sweep)
    current = _finite("current", current)
    if sweep.size != current.size or sweep.size < 5 or np.any(np.diff(sweep) <= 0):
        raise ValueError("sweep must rise and match the current")
    if not sweep[0] < 0 < sweep[-1]:
        raise ValueError("sweep does not straddle zero")
    output = current - np.interp(0.0, sweep, current)
    slope = np.gradient(output, sweep)
    middle = np.interp(0.0, sweep, slope)
    if middle == 0:
        raise ValueError("no gain at zero")
    output = output * np.sign(middle)
    positive, negative = float(output.max()), float(-output.min())
    flattened = [extreme for extreme, end in ((positive, slope[-1]), (negative, slope[0]))
                 if abs(end) <= flat * abs(middle)]
    if not flattened:
        raise ValueError("the sweep reaches no limit at either end")
    return min(flattened), positive, negative


def soft_limit(u, order):
    """u / (1 + |u|^order)^(1/order), unit slope at zero and limit 1."""
    u = np.asarray(u, dtype=float)
    return u / (1.0 + np.abs(u) ** order) ** (1.0 / order)


def limit_order(swing, target=0.01):
    """Order of soft_limit that reaches the target THD at the given swing,
    the swing taken in units of the input at which the line meets the
    limit."""
    if not 0 < swing < 1:
        raise ValueError(f"swing {swing:g} must lie between 0 and 1 of the limit")
    sweep = np.linspace(-1.2, 1.2, 2401)

    def error(order):
        return distortion(sweep, soft_limit(sweep, order), swing) - target

    low, high = 1.05, 40.0
    if error(low) <= 0 or error(high) >= 0:
        raise ValueError(f"no order between {low} and {high} gives {target:g} at {swing:g}")
    return float(brentq(error, low, high, xtol=1e-4))


def diode_bias(shift, rest, up, down):
    """Standing current of a diode whose conductance is proportional to its
    current, from the conductance at rest and with the current moved by
    +shift and -shift, whichever way the shift moves it."""
    for name, value in (("shift", shift), ("rest", rest), ("up", up), ("down", down)):
        if not math.isfinite(value) or not value > 0:
            raise ValueError(f"{name} must be positive, not {value}")
    spread = abs(up - down)
    if spread == 0 or not min(up, down) < rest < max(up, down):
        raise ValueError(f"the conductance does not move through its rest value ({down:g}, {rest:g}, {up:g})")
    return 2 * shift * rest / spread


def pole_share(shift, bias, rest, low):
    """Share of a node's time constant that grows as 1/(bias + y) with the
    current y of its diode, from its pole at rest and with the diode's
    standing current bias lowered by shift; the rest stays constant."""
    for name, value in (("shift", shift), ("bias", bias), ("rest", rest), ("low", low)):
        if not math.isfinite(value) or not value > 0:
            raise ValueError(f"{name} must be positive, not {value}")
    if not shift < bias:
        raise ValueError(f"shift {shift:g} must lie below the standing current {bias:g}")
    share = (rest / low - 1.0) * (bias - shift) / shift
    if not 0 <= share < 1:
        raise ValueError(f"the pole moves from {rest:g} to {low:g}, a share of {share:g} outside 0 to 1")
    return share


def fit_tuning(currents, differences, gains, thermal_voltage):
    """Tuning law from a sweep of the tuning current.

    differences are Va - Vb at each tuning current and gains the integrator
    gains there. ln n = (Va - Vb)/(ns UT) + quad (Va - Vb)^2 is fitted to
    ln(gain) falling by ln n, and Va - Vb = -I Rf. Returns ns, quad, Rf and
    the fitted gain at Va = Vb over the gain at the first point.
    """
    currents = _finite("currents", currents)
    differences = _finite("differences", differences)
    gains = _finite("gains", gains)
    if not currents.size == differences.size == gains.size or currents.size < 4:
        raise ValueError("tuning sweep needs four or more matching points")
    if np.any(gains <= 0):
        raise ValueError("gains must be positive")
    if np.ptp(currents) == 0 or np.ptp(differences) == 0:
        raise ValueError("tuning sweep does not move")
    slope, _ = np.polyfit(currents, differences, 1)
    rf = -slope
    quad, linear, intercept = np.polyfit(differences, np.log(gains), 2)
    if not rf > 0 or not linear < 0:
        raise ValueError(f"tuning runs the wrong way (Rf {rf:g}, slope {linear:g})")
    ns = -1.0 / (linear * thermal_voltage)
    return float(ns), float(-quad), float(rf), float(math.exp(intercept) / gains[0])


def supply_gate(supplies, gains):
    """Supply at which the gain halves, and the width of a logistic gate
    1 / (1 + exp((v_half - v) / knee)) through it and the 90% point.

    supplies fall from the top, where the gain is taken as whole; the
    first crossings below 90% and 50% of it are used, and what lies below
    the 50% crossing is ignored.
    """
    supplies = _finite("supplies", supplies)
    gains = _finite("gains", gains)
    if supplies.size != gains.size or supplies.size < 3:
        raise ValueError("supply sweep needs three or more matching points")
    if np.any(np.diff(supplies) >= 0):
        raise ValueError("supplies must fall from the first point")
    if not gains[0] > 0:
        raise ValueError("no gain at the top of the supply sweep")
    share = gains / gains[0]

    def crossing(level):
        for k in range(1, share.size):
            if share[k] < level:
                position = (share[k - 1] - level) / (share[k - 1] - share[k])
                return supplies[k - 1] + position * (supplies[k] - supplies[k - 1])
        raise ValueError(f"the gain does not fall below {level:g} of its top value")

    v_ninety, v_half = crossing(0.9), crossing(0.5)
    if not v_ninety > v_half:
        raise ValueError("the 90% point does not lie above the half-gain point")
    return float(v_half), float((v_ninety - v_half) / math.log(9.0))


def junction_law(forward, currents):
    """Saturation current and slope of a diode, i = i0 exp(v / slope), from
    two forward voltages and their currents."""
    forward = _finite("forward", forward)
    currents = _finite("currents", currents)
    if forward.size != 2 or currents.size != 2 or forward[0] == forward[1]:
        raise ValueError("junction law needs two distinct forward voltages")
    if np.any(currents <= 0):
        raise ValueError(f"junction currents must be positive, not {currents}")
    slope = (forward[1] - forward[0]) / math.log(currents[1] / currents[0])
    if not slope > 0:
        raise ValueError("junction current does not grow with its forward voltage")
    return float(currents[0] / math.exp(forward[0] / slope)), float(slope)


def complex_at(f, h, f_target):
    """Complex response at f_target, real and imaginary parts interpolated
    against log frequency."""
    f = _finite("frequency", f)
    h = np.asarray(h, dtype=complex)
    if h.shape != f.shape or not np.all(np.isfinite(h)):
        raise ValueError("response must be finite and match the frequencies")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("frequencies must be positive and rise")
    if not f[0] <= f_target <= f[-1]:
        raise ValueError(f"{f_target:g} Hz outside the sweep {f[0]:g} to {f[-1]:g} Hz")
    x = math.log(f_target)
    return complex(np.interp(x, np.log(f), h.real), np.interp(x, np.log(f), h.imag))


def signed_error_pct(model, reference):
    """|model - reference| / |reference| in percent, complex values, so that
    a response of the opposite sign reads 200%."""
    if reference == 0 or not all(math.isfinite(abs(v)) for v in (model, reference)):
        raise ValueError("signed error needs finite values and a non-zero reference")
    return abs(model - reference) / abs(reference) * 100.0


def card_drift_pct(measured, committed):
    """Largest relative difference in percent between two parameter cards,
    and the name where it lies. Both must hold the same names; a committed
    zero must be measured as zero."""
    if not committed or set(measured) != set(committed):
        extra = sorted(set(measured) ^ set(committed))
        raise ValueError("cards differ in their names: " + ", ".join(extra))
    worst, where = 0.0, None
    for name in sorted(committed):
        new, old = measured[name], committed[name]
        if not math.isfinite(new) or not math.isfinite(old):
            raise ValueError(f"{name}: not finite")
        if old == 0:
            drift = 0.0 if new == 0 else math.inf
        else:
            drift = abs(new / old - 1.0) * 100.0
        if where is None or drift > worst:
            worst, where = drift, name
    return worst, where

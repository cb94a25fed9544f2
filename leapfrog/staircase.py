# ----------------------------------------------------------------------------
# staircase.py    full scale and idle output from one tone staircase
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from leapfrog import measure

TONE_HZ = 1000.0
WINDOW_S = 2e-3
FULL_SCALE_THD = 0.01


@dataclass
class Staircase:
    levels: np.ndarray          # input tone amplitude of each step, A peak
    thd: np.ndarray             # output THD of each step, ratio
    output: np.ndarray          # output tone amplitude of each step, A peak
    idle: float                 # mean output over the quiet lead-in, A
    fullscale: float            # input amplitude at 1% THD, A peak
    fullscale_output: float     # output amplitude at that level, A peak


def plateaus(t, envelope):
    """Flat parts of the envelope as (level, start, end), in time order."""
    t = np.asarray(t, dtype=float)
    envelope = np.asarray(envelope, dtype=float)
    if t.size != envelope.size or t.size < 3:
        raise ValueError("time and envelope: equal lengths of three or more needed")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not monotonic")
    span = np.max(np.abs(envelope))
    if not span > 0:
        raise ValueError("envelope: no step above zero")

    flat = []
    start = 0
    for index in range(1, t.size + 1):
        if index == t.size or abs(envelope[index] - envelope[start]) > 1e-6 * span:
            if t[index - 1] - t[start] >= WINDOW_S * 0.999:
                flat.append((float(envelope[start]), float(t[start]), float(t[index - 1])))
            start = index
    return flat


def analyse(t, output, envelope, tone_hz=TONE_HZ, window_s=WINDOW_S):
    """Idle output, THD of every step and the 1% THD full scale.

    The last window_s of the lead-in and of every step is measured, and a
    step's tone is at tone_hz.
    """
    t = np.asarray(t, dtype=float)
    output = np.asarray(output, dtype=float)
    if output.size != t.size:
        raise ValueError("time and output: unequal lengths")
    flat = plateaus(t, envelope)

    # quiet lead-in
    if not flat or flat[0][0] != 0.0:
        raise ValueError("staircase: no quiet lead-in at the start")
    _, start, end = flat[0]
    if end - start < window_s * 0.999:
        raise ValueError(f"staircase: lead-in shorter than the {window_s:g} s window")
    quiet = (t >= end - window_s) & (t <= end)
    idle = float(np.trapezoid(output[quiet], t[quiet]) / (t[quiet][-1] - t[quiet][0]))

    # tone steps
    levels, thd_values, amplitudes = [], [], []
    for level, start, end in flat[1:]:
        if level <= 0:
            raise ValueError(f"staircase: step of level {level:g} after the lead-in")
        if end - start < window_s * 0.999:
            raise ValueError(f"staircase: step of {level:g} shorter than the {window_s:g} s window")
        window = (t >= end - window_s - 1e-9) & (t <= end + 1e-9)
        levels.append(level)
        thd_values.append(measure.thd(t[window], output[window], tone_hz))
        amplitudes.append(measure.tone_amplitude(t[window], output[window], tone_hz))
    if len(levels) < 2:
        raise ValueError("staircase: fewer than two tone steps")

    levels = np.array(levels)
    thd_values = np.array(thd_values)
    amplitudes = np.array(amplitudes)
    fullscale = measure.level_at_thd(levels, thd_values, FULL_SCALE_THD)
    gain = np.interp(np.log(fullscale), np.log(levels), amplitudes / levels)
    return Staircase(levels, thd_values, amplitudes, idle, fullscale, fullscale * gain)


def swing_at(t, signal, envelope, level):
    """Peak deviation of a node from its idle level at one input level.

    The idle level is the mean over the end of the quiet lead-in. The peak
    is taken over the measured window of every tone step and interpolated
    against the logarithm of the step level, as the full-scale gain is.
    """
    t = np.asarray(t, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if signal.size != t.size:
        raise ValueError("time and signal: unequal lengths")
    if not np.all(np.isfinite(signal)):
        raise ValueError("signal: contains NaN or infinity")
    flat = plateaus(t, envelope)

    if not flat or flat[0][0] != 0.0:
        raise ValueError("staircase: no quiet lead-in at the start")
    _, _, end = flat[0]
    quiet = (t >= end - WINDOW_S) & (t <= end)
    idle = float(np.trapezoid(signal[quiet], t[quiet]) / (t[quiet][-1] - t[quiet][0]))

    levels, peaks = [], []
    for step_level, _, end in flat[1:]:
        window = (t >= end - WINDOW_S - 1e-9) & (t <= end + 1e-9)
        levels.append(step_level)
        peaks.append(float(np.max(np.abs(signal[window] - idle))))

    order = np.argsort(levels)
    levels = np.array(levels)[order]
    peaks = np.array(peaks)[order]
    if not levels[0] <= level <= levels[-1]:
        raise ValueError(f"level {level:g} outside the steps, {levels[0]:g} to {levels[-1]:g}")
    return float(np.interp(np.log(level), np.log(levels), peaks))

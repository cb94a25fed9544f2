#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# input_dc.py    largest input DC stripped at the 100 Hz setting
# ----------------------------------------------------------------------------

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from leapfrog.bench import check_operating_point, load, report
from leapfrog.staircase import plateaus

TONES_HZ  = (1e3, 2e3)
TONE_A    = 2e-9
WINDOW_S  = 2e-3
HELD_A    = 1e-9
TONE_DB   = 1.0
SETTLED_A = 0.2e-9

# A tone 40 dB down means that the input mirror has no current left, so a
# held output on that stair says nothing about integrator A.
OFF_DB    = 40.0


@dataclass
class Fit:
    mean: float                 # output at the middle of the window, A
    drift: float                # change of the output over the window, A
    tones: tuple                # amplitude of each tone, A peak


@dataclass
class Stair:
    level: float                # input DC, A
    shift: float                # settled output less the idle output, A
    tones_db: tuple             # gain of each tone against the lead-in's
    drift: float                # output change over the last window, A
    verdict: str                # held, tone lost, A railed, not settled or input off


def window_fit(t, output, start, stop, tones_hz=TONES_HZ):
    """Offset, slope and tones fitted by least squares between start and stop."""
    t = np.asarray(t, dtype=float)
    output = np.asarray(output, dtype=float)
    if t.shape != output.shape or not np.all(np.isfinite(t)) or not np.all(np.isfinite(output)):
        raise ValueError("input_dc: time and output must be finite and of equal lengths")
    inside = (t >= start - 1e-9) & (t <= stop + 1e-9)
    if np.count_nonzero(inside) < 8 * (2 + 2 * len(tones_hz)) or (stop - start) * min(tones_hz) < 1:
        raise ValueError(f"input_dc: too few points or periods between {start:g} and {stop:g} s")
    tw, yw = t[inside], output[inside]
    middle = 0.5 * (start + stop)
    columns = [np.ones_like(tw), tw - middle]
    for frequency in tones_hz:
        phase = 2 * np.pi * frequency * tw
        columns += [np.cos(phase), np.sin(phase)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), yw, rcond=None)
    tones = tuple(float(math.hypot(coefficients[2 + 2 * k], coefficients[3 + 2 * k]))
                  for k in range(len(tones_hz)))
    return Fit(float(coefficients[0]), float(coefficients[1] * (stop - start)), tones)


def judge(level, fit, idle):
    """One stair against the idle output and the lead-in's tones."""
    shift = fit.mean - idle.mean
    tones_db = tuple(20 * math.log10(max(tone, 1e-30) / reference)
                     for tone, reference in zip(fit.tones, idle.tones))
    if min(tones_db) < -OFF_DB:
        verdict = "input off"
    elif abs(fit.drift) > SETTLED_A:
        verdict = "not settled"
    elif abs(shift) > HELD_A:
        verdict = "A railed"
    elif max(abs(gain) for gain in tones_db) > TONE_DB:
        verdict = "tone lost"
    else:
        verdict = "held"
    return Stair(level, shift, tones_db, fit.drift, verdict)


def stairs(t, output, level, tones_hz=TONES_HZ):
    """Idle fit of the lead-in and the judged stairs, in time order."""
    flat = plateaus(t, level)
    if not flat or flat[0][0] != 0.0:
        raise ValueError("input_dc: no quiet lead-in at the start")
    _, _, end = flat[0]
    idle = window_fit(t, output, end - WINDOW_S, end, tones_hz)
    if abs(idle.drift) > SETTLED_A:
        raise ValueError(f"input_dc: lead-in still moves by {idle.drift * 1e9:.3g} nA")
    for tone in idle.tones:
        if abs(20 * math.log10(max(tone, 1e-30) / TONE_A)) > TONE_DB:
            raise ValueError(f"input_dc: lead-in passes a tone at {tone * 1e9:.3g} nA of {TONE_A * 1e9:g}")
    judged = [judge(step, window_fit(t, output, end - WINDOW_S, end, tones_hz), idle)
              for step, _, end in flat[1:]]
    if len(judged) < 2:
        raise ValueError("input_dc: fewer than two stairs")
    if any(stair.level == 0 for stair in judged) or len({stair.level > 0 for stair in judged}) != 1:
        raise ValueError("input_dc: stairs of both signs or at zero")
    magnitudes = [abs(stair.level) for stair in judged]
    if any(b <= a for a, b in zip(magnitudes, magnitudes[1:])):
        raise ValueError("input_dc: stairs do not rise in magnitude")
    return idle, judged


def reach(judged, allowed=("held",)):
    """Largest input DC, as a magnitude, whose stairs up to it all pass.

    A stair that passes has a verdict in allowed. A stair beyond A's reach
    moves the output by the part that A cannot take, one for one, so the
    crossing of HELD_A is placed on that line from the first stair that
    railed A. A lost tone is interpolated linearly in dB between the last
    stair that passed and the first that lost it. Any other failure ends
    the reach at the last stair that passed. Returns the magnitude and how
    it was found.
    """
    passed = 0.0
    previous = None
    for stair in judged:
        if stair.verdict in allowed:
            passed = abs(stair.level)
            previous = stair
            continue
        if stair.verdict == "A railed":
            hinge = abs(stair.level) - (abs(stair.shift) - HELD_A)
            return min(max(hinge, passed), abs(stair.level)), "interpolated, next stair railed A"
        if stair.verdict == "tone lost" and previous is not None:
            before = max(abs(gain) for gain in previous.tones_db)
            after = max(abs(gain) for gain in stair.tones_db)
            share = (TONE_DB - before) / (after - before)
            edge = passed + share * (abs(stair.level) - passed)
            return edge, "interpolated, next stair lost a tone"
        return passed, f"last stair that passed, next {stair.verdict}"
    return passed, "lower bound, every stair passed"


def main():
    check_operating_point()
    for sign in ("pos", "neg"):
        t, output, level = load(f"input_dc_{sign}.txt", "i(vprobe)", "v(level)")
        idle, judged = stairs(t, output, level)
        if sign == "pos":
            report("idle_na", idle.mean * 1e9)
        stripped, how = reach(judged)
        report(f"stripped_{sign}_na", stripped * 1e9)
        print(f"note: stripped_{sign}_na: {how}")
        held, how = reach(judged, ("held", "tone lost"))
        report(f"held_{sign}_na", held * 1e9)
        print(f"note: held_{sign}_na: {how}")


if __name__ == "__main__":
    main()

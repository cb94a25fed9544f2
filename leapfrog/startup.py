# ----------------------------------------------------------------------------
# startup.py    start-up judged by a settled idle output and a passing tone
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from leapfrog.measure import settle_time, tone_phasor


@dataclass
class Start:
    settle_s: float     # last time the idle output was outside its band
    idle: float         # idle output before the tone
    tone_db: float      # tone at the output over the tone at the input
    started: bool
    reason: str


def judge_start(t, output, tone_start, tone_hz, tone_amplitude, settled=1e-9,
                idle_bound=2.4e-9, idle_window=2e-3, tone_settle=1e-3, gain_window_db=1.0):
    """Judge one start from a supply ramp at t = 0.

    The idle output is averaged over idle_window before tone_start, and the
    settling time is the last time before tone_start at which the output lies
    more than settled from that level. The filter counts as started when the
    idle level lies within idle_bound of zero, the output is settled at the
    end of the idle window, and the tone, fitted from tone_start + tone_settle
    to the end, passes within gain_window_db of unity gain.
    """
    t = np.asarray(t, dtype=float)
    output = np.asarray(output, dtype=float)
    if t.shape != output.shape or t.size < 2:
        raise ValueError("time and output differ in length or are empty")
    if not t[0] <= tone_start - idle_window or not tone_start + tone_settle < t[-1]:
        raise ValueError("the record does not hold the idle window and the tone")

    idle_part = t <= tone_start
    window = idle_part & (t >= tone_start - idle_window)
    idle = float(np.trapezoid(output[window], t[window]) / (t[window][-1] - t[window][0]))

    reasons = []
    try:
        settle = settle_time(t[idle_part], output[idle_part], settled, idle)
    except ValueError:
        settle = float(tone_start)
        reasons.append("idle output not settled before the tone")
    if abs(idle) > idle_bound:
        reasons.append(f"idle output {idle * 1e9:.3g} nA beyond {idle_bound * 1e9:.3g} nA")

    phasor = tone_phasor(t, output, tone_hz, tone_start + tone_settle, t[-1])
    tone_db = float(20 * np.log10(max(abs(phasor), 1e-30) / tone_amplitude))
    if abs(tone_db) > gain_window_db:
        reasons.append(f"tone passes at {tone_db:.3g} dB")

    return Start(settle, idle, tone_db, not reasons, "; ".join(reasons) or "started")

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# power_down.py    off current, wake-up and tuning current held off
# ----------------------------------------------------------------------------

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from leapfrog.bench import load, report, run_dir
from leapfrog.operating_point import check_run, outside_rails, read_ascii_raw
from leapfrog.startup import judge_start

SETTINGS      = (100, 320, 1000)
HELD_SETTINGS = (100, 1000)

WAKE_AT_S     = 1e-3
TONE_DELAY_S  = 20e-3
RUN_S         = 25e-3
TONE_HZ       = 4e3
TONE_A        = 10e-9
OFF_WINDOW_S  = 0.5e-3
SETTLED_A     = 1e-9
LARGE_A       = 100e-9
PAD_OHM       = 1e9

# offset row's bound, 4% of the smallest full scale over the corners (73.8 nA at fast)
IDLE_BOUND_A  = 0.04 * 73.8e-9

# A held tuning current may push itune through a clamp junction, but no
# node may go further than one forward junction beyond a rail.
JUNCTION_V    = 0.7


@dataclass
class Wake:
    wake_s: float       # reference's return to a working filter
    settle_s: float     # reference's return to an output within 1 nA of its idle level
    low: float          # most negative output against the idle level, A
    high: float         # most positive output against the idle level, A
    large_s: float      # time the output spends beyond LARGE_A from its idle level
    idle: float         # idle output before the tone, A
    tone_db: float      # tone gain once awake
    working: bool
    reason: str

    @property
    def peak(self):
        return max(-self.low, self.high)


def judge_wake(t, output, wake_at=WAKE_AT_S, tone_delay=TONE_DELAY_S, run_s=RUN_S):
    """Wake-up from the off state, judged as a start from the reference's return.

    The filter works once its idle output lies within IDLE_BOUND_A and the
    tone passes within 1 dB. A filter that never works is given the whole
    record as its wake time, and an output that never settles within 1 nA
    the whole idle part as its settling time.
    """
    t = np.asarray(t, dtype=float)
    output = np.asarray(output, dtype=float)
    if t.shape != output.shape or t.size < 2:
        raise ValueError("power_down: time and output differ in length or are empty")
    if t[0] > wake_at - OFF_WINDOW_S or t[-1] < run_s * (1 - 1e-6):
        raise ValueError(f"power_down: record from {t[0]:g} s to {t[-1]:g} s does not hold "
                         f"the off state and {run_s:g} s")

    awake = t >= wake_at
    since = t[awake] - wake_at
    working = judge_start(since, output[awake], tone_delay, TONE_HZ, TONE_A,
                          settled=IDLE_BOUND_A, idle_bound=IDLE_BOUND_A)
    settled = judge_start(since, output[awake], tone_delay, TONE_HZ, TONE_A,
                          settled=SETTLED_A, idle_bound=IDLE_BOUND_A)

    before_tone = since < tone_delay
    excursion = output[awake][before_tone] - working.idle
    steps = np.diff(since[before_tone])
    large = float(np.sum(steps[np.abs(excursion[:-1]) > LARGE_A]))
    wake = working.settle_s if working.started else run_s - wake_at
    return Wake(wake, settled.settle_s, float(excursion.min()), float(excursion.max()), large,
                working.idle, working.tone_db, working.started, working.reason)


def off_current(t, supply, wake_at=WAKE_AT_S):
    """Mean supply current over the last OFF_WINDOW_S before the reference returns."""
    t = np.asarray(t, dtype=float)
    supply = np.asarray(supply, dtype=float)
    window = (t >= wake_at - OFF_WINDOW_S) & (t < wake_at)
    if np.count_nonzero(window) < 2:
        raise ValueError("power_down: too few points before the reference returns")
    return float(np.trapezoid(supply[window], t[window]) / (t[window][-1] - t[window][0]))


def pin_currents(voltages, currents):
    """Currents that leave the filter at each pin with the reference held off.

    The bench's sources at iref cancel, so only the pads load iref and iin,
    and the tuning source drives itune by the fraction of its enable.
    Returns the current into itune and the currents out of vdd, vss and
    iout, which sum to it.
    """
    try:
        if voltages["v(refon)"] != 0:
            raise ValueError("power_down: reference enabled in an off state")
        into_itune = currents["i(vpm)"] * voltages["v(tuneon)"] - voltages["v(itune)"] / PAD_OHM
        into_vdd = -currents["i(vsup)"]
        out_iout = currents["i(vprobe)"]
        out_pads = (voltages["v(iin)"] + voltages["v(iref)"]) / PAD_OHM
    except KeyError as missing:
        raise ValueError(f"power_down: operating point lacks {missing}") from None
    out_vss = into_itune + into_vdd - out_iout - out_pads
    return {"itune": into_itune, "vdd": -into_vdd, "vss": out_vss, "iout": out_iout}


def held_split(held, off):
    """Where the held tuning current goes: the change of each pin current
    from the off state to the held one, with the current into itune."""
    return {pin: held[pin] - off[pin] for pin in held}


def held_state(folder, setting, vdd):
    """itune voltage and the split of the held tuning current at one setting."""
    states = {}
    for name in (f"held_{setting}.raw", f"op_off_{setting}.raw"):
        voltages = read_ascii_raw(folder / name)
        beyond = outside_rails(voltages, vdd, JUNCTION_V)
        if beyond:
            node, value = beyond[0]
            raise SystemExit(f"false operating point in {name}: {node} at {value:.4g} V")
        states[name] = (voltages, pin_currents(voltages, read_ascii_raw(folder / name, "current")))
    voltages, held = states[f"held_{setting}.raw"]
    _, off = states[f"op_off_{setting}.raw"]
    return voltages["v(itune)"], held_split(held, off)


def main():
    vdd = os.environ.get("SIGNOFF_VDD")
    if not vdd:
        raise SystemExit("SIGNOFF_VDD is not set")
    vdd = float(vdd)
    folder = run_dir()
    check_run(folder, vdd, "op_off_*.raw")

    off_na, wakes = [], []
    for setting in SETTINGS:
        t, output, supply = load(f"power_down_{setting}.txt", "i(vprobe)", "i(vsup)")
        off_na.append(-off_current(t, supply) * 1e9)
        try:
            wake = judge_wake(t, output)
        except ValueError as error:
            raise SystemExit(str(error)) from None
        if not wake.working:
            print(f"setting {setting} Hz not working after the reference returns: {wake.reason}",
                  file=sys.stderr)
        report(f"wake_{setting}_ms", wake.wake_s * 1e3)
        report(f"wake_settle_{setting}_ms", wake.settle_s * 1e3)
        report(f"wake_low_{setting}_na", wake.low * 1e9)
        report(f"wake_high_{setting}_na", wake.high * 1e9)
        report(f"wake_large_{setting}_us", wake.large_s * 1e6)
        report(f"wake_idle_{setting}_na", wake.idle * 1e9)
        report(f"wake_tone_{setting}_db", wake.tone_db)
        report(f"working_{setting}", int(wake.working))
        wakes.append(wake)

    report("idd_off_na", max(off_na))
    report("wake_ms", max(wake.wake_s for wake in wakes) * 1e3)
    report("wake_peak_na", max(wake.peak for wake in wakes) * 1e9)
    report("wake_settle_ms", max(wake.settle_s for wake in wakes) * 1e3)
    report("wake_large_us", max(wake.large_s for wake in wakes) * 1e6)

    for setting in HELD_SETTINGS:
        itune_v, split = held_state(folder, setting, vdd)
        report(f"held_itune_{setting}_v", itune_v)
        for pin in ("itune", "vdd", "vss", "iout"):
            report(f"held_{pin}_{setting}_na", split[pin] * 1e9)


if __name__ == "__main__":
    main()

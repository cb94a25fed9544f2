#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# full_scale.py    input full scale and tuning current at each setting
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from leapfrog.bench import check_operating_point, load, report, run_dir
from leapfrog.operating_point import read_ascii_raw
from leapfrog.staircase import WINDOW_S, analyse

SETTINGS = (100, 320, 1000)


def tone_of(setting):
    """Tone frequency and measured window of one setting, as the deck has them."""
    tone_hz = 3.125 * setting
    return tone_hz, WINDOW_S * max(1.0, 1000.0 / tone_hz)


def tuning_current(path):
    """Current of the matched bench resistor, which the tuning source copies
    into itune, from one operating point."""
    try:
        return read_ascii_raw(path, "current")["i(vpm)"]
    except KeyError:
        raise ValueError(f"{path}: no current of vpm") from None


def main():
    check_operating_point()
    for setting in SETTINGS:
        t, output, envelope = load(f"full_scale_{setting}.txt", "i(vprobe)", "v(env)")
        tone_hz, window_s = tone_of(setting)
        try:
            stairs = analyse(t, output, envelope, tone_hz, window_s)
            itune = tuning_current(run_dir() / f"op_{setting}.raw")
        except ValueError as error:
            raise SystemExit(f"setting {setting} Hz: {error}") from None
        report(f"fullscale_{setting}_na", stairs.fullscale * 1e9)
        report(f"gain_{setting}", stairs.fullscale_output / stairs.fullscale)
        report(f"itune_{setting}_na", itune * 1e9)


if __name__ == "__main__":
    main()

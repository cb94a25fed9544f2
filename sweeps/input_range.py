#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# input_range.py    input DC stripped in both directions at each setting
# ----------------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from leapfrog.bench import check_operating_point, load, report

SETTINGS = (100, 320, 1000)
TONES_HZ = {100: (1000.0, 2000.0), 320: (3200.0, 6400.0), 1000: (5000.0, 10000.0)}
SIGNS    = {"pos": 1, "neg": -1}

_spec = importlib.util.spec_from_file_location("input_dc", ROOT / "sweeps" / "input_dc.py")
input_dc = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(input_dc)


def judged(t, output, level, setting, sign):
    """Stairs of one setting and sign, refused if they run the other way."""
    _, stairs = input_dc.stairs(t, output, level, TONES_HZ[setting])
    if stairs[0].level * SIGNS[sign] < 0:
        raise ValueError(f"input_range: the {sign} run at {setting} Hz holds stairs of the other sign")
    return stairs


def ranges(stairs, sign):
    """Largest DC stripped with the tones intact, and with the output held,
    signed as the stairs."""
    stripped, how = input_dc.reach(stairs)
    held, how_held = input_dc.reach(stairs, ("held", "tone lost"))
    return SIGNS[sign] * stripped, how, SIGNS[sign] * held, how_held


def main():
    check_operating_point()
    for setting in SETTINGS:
        for sign in SIGNS:
            t, output, level = load(f"input_dc_{setting}_{sign}.txt", "i(vprobe)", "v(level)")
            try:
                stairs = judged(t, output, level, setting, sign)
            except ValueError as error:
                raise SystemExit(f"setting {setting} Hz, {sign}: {error}") from None
            stripped, how, held, how_held = ranges(stairs, sign)
            report(f"dc_{setting}_{sign}_na", stripped * 1e9)
            print(f"note: dc_{setting}_{sign}_na: {how}")
            report(f"held_{setting}_{sign}_na", held * 1e9)
            print(f"note: held_{setting}_{sign}_na: {how_held}")


if __name__ == "__main__":
    main()

# ----------------------------------------------------------------------------
# test_noise_twins.py    noise twins match the poly resistors of the cells
# ----------------------------------------------------------------------------

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RESISTOR = re.compile(r"sky130_fd_pr__res_xhigh_po\s+w=([\d.]+)\s+l=([\d.]+)")
TWIN = re.compile(r"rxhp\(([\d.]+),\s*([\d.]+)\)")


def sizes(pattern, paths):
    found = set()
    for path in paths:
        for line in path.read_text().splitlines():
            if line.lstrip().startswith("*"):
                continue
            found.update((float(w), float(l)) for w, l in pattern.findall(line))
    return found


def test_every_resistor_size_has_a_twin():
    cells = sizes(RESISTOR, sorted((ROOT / "cells").glob("*.spice")))
    twins = sizes(TWIN, [ROOT / "benches" / "noise_twins.spice"])
    assert cells, "no poly resistor found in the cells"
    assert cells == twins

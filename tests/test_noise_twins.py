# ----------------------------------------------------------------------------
# test_noise_twins.py    noise twins match the poly resistors of the cells
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import pytest

from leapfrog.netlist import net_names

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


# ----------------------------------------------------------------------------
# Twins on the extracted macro
# ----------------------------------------------------------------------------

EXTRACTED = ROOT / "build" / "extracted" / "highpass.spice"
TWINS = ROOT / "benches" / "noise_twins.spice"
PREFIX = "xdut."
BOLTZMANN = 1.380649e-23


def twin_pairs():
    """Each twin as (name, net a, net b, resistance expression, conductance expression)."""
    resistors, transconductors = {}, {}
    for line in TWINS.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if re.fullmatch(r"rtw\d+", fields[0]):
            resistors[fields[0][3:]] = (fields[1], fields[2], fields[3])
        elif re.fullmatch(r"gtw\d+", fields[0]):
            transconductors[fields[0][3:]] = (fields[1:5], fields[5])
    assert resistors and set(resistors) == set(transconductors)
    pairs = []
    for number, (a, b, resistance) in sorted(resistors.items()):
        nets, conductance = transconductors[number]
        assert nets == [a, b, a, b], f"twin {number} senses other nets than it drives"
        pairs.append((number, a, b, resistance, conductance))
    return pairs


def extracted_nets():
    try:
        return net_names(EXTRACTED)
    except ValueError as error:
        raise AssertionError(str(error)) from None


def test_twins_name_extracted_nets():
    nets = extracted_nets()
    inside = [(number, net) for number, a, b, *_ in twin_pairs() for net in (a, b)
              if net.startswith(PREFIX)]
    assert inside, "no twin inside the filter"
    missing = [(number, net) for number, net in inside if net[len(PREFIX):] not in nets]
    assert not missing, f"twins on nets the extracted macro lacks: {missing}"


def test_each_twin_adds_its_thermal_noise(tmp_path):
    """A twin across a 1 MOhm load adds 4kT/R: the load's noise power grows
    by the ratio of the load to the twin's resistance."""
    load = 1e6
    definitions = [line for line in TWINS.read_text().splitlines()
                   if line.startswith((".func", ".param"))]
    for number, _, _, resistance, conductance in twin_pairs():
        deck = [f"twin {number} across a load",
                ".param sw_sky130_fd_pr__res_xhigh_po_rs=2000 sw_polycd=0",
                *definitions,
                f"rload a 0 {load:g}",
                "iin 0 a dc 0 ac 1",
                ".param rtwin = " + resistance,
                ".control",
                "set num_threads=1",
                "noise v(a) iin lin 1 1k 1k",
                "setplot noise1",
                "print onoise_spectrum",
                ".endc",
                "rtwin a 0 {rtwin}",
                "gtwin a 0 a 0 " + conductance,
                ".end"]
        with_twin = _noise(tmp_path, number, deck)
        without = _noise(tmp_path, number, [line for line in deck if not line.startswith(("rtwin", "gtwin"))])
        twin_ohms = _value(tmp_path, number, definitions, resistance)
        assert with_twin ** 2 / without ** 2 - 1 == pytest.approx(load / twin_ohms, rel=0.01)
        assert without ** 2 == pytest.approx(4 * BOLTZMANN * 300.15 * load, rel=0.01)


def _run(tmp_path, name, lines):
    path = tmp_path / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=60, env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def _noise(tmp_path, number, deck):
    output = _run(tmp_path, f"noise{number}", deck)
    match = re.search(r"onoise_spectrum\s*=\s*(\S+)", output) or re.search(
        r"^\s*0\s+\S+\s+(\S+)\s*$", output, re.M)
    assert match, output
    return float(match.group(1))


def _value(tmp_path, number, definitions, expression):
    output = _run(tmp_path, f"value{number}", [
        f"twin {number} value", ".param sw_sky130_fd_pr__res_xhigh_po_rs=2000 sw_polycd=0",
        *definitions, ".param rtwin = " + expression, "r1 a 0 {rtwin}", "v1 a 0 1",
        ".control", "op", "print 1 / abs(i(v1))", ".endc", ".end"])
    values = re.findall(r"1 / abs\(i\(v1\)\)\s*=\s*(\S+)", output)
    assert values, output
    return float(values[-1])

# ----------------------------------------------------------------------------
# test_model.py    Verilog-A model cutoff against its formula
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "highpass.va"
DECK = ROOT / "model" / "model_tb.sp"

# default parameters of the model
CAPACITANCE = 80e-12
RHALF = 3.95e6
KF = 0.81

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def formula_hz(n):
    return KF / (2 * math.pi * math.sqrt(2) * n * RHALF * CAPACITANCE)


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    openvaf = shutil.which("openvaf")
    ngspice = shutil.which("ngspice")
    assert openvaf, "openvaf not found on PATH"
    assert ngspice, "ngspice not found on PATH"

    # compile into the folder that the deck loads from
    work = tmp_path_factory.mktemp("model")
    target = work / "build" / "model" / "highpass.osdi"
    target.parent.mkdir(parents=True)
    compiled = subprocess.run(
        [openvaf, str(SOURCE), "-o", str(target)],
        cwd=work, capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    assert target.is_file()

    # run the deck on one thread
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run(
        [ngspice, "-b", str(DECK)],
        cwd=work, capture_output=True, text=True, timeout=300, env=environment)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "error" not in run.stdout.lower(), run.stdout

    values = {}
    for line in run.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    for name in ("fc_100_hz", "fc_320_hz", "fc_1000_hz", "ratio"):
        assert name in values, f"{name} missing from the deck output:\n{run.stdout}"
        assert math.isfinite(values[name]) and values[name] > 0, f"{name} = {values[name]}"
    return values


def test_cutoff_at_unit_tuning(figures):
    assert figures["fc_320_hz"] == pytest.approx(formula_hz(1.0), rel=0.02)


def test_tuning_moves_cutoff_by_the_set_ratio(figures):
    assert figures["fc_100_hz"] < figures["fc_320_hz"] < figures["fc_1000_hz"]
    assert figures["fc_320_hz"] / figures["fc_100_hz"] == pytest.approx(3.2, rel=0.02)
    assert figures["fc_1000_hz"] / figures["fc_320_hz"] == pytest.approx(3.125, rel=0.02)
    assert figures["ratio"] == pytest.approx(10.0, rel=0.02)

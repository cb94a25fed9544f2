# ----------------------------------------------------------------------------
# test_operating_point.py    rail check of operating points from ngspice
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from leapfrog.operating_point import check_run, outside_rails, read_ascii_raw

DECK = Path(__file__).resolve().parent / "cases" / "divider_op.sp"


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """The deck's two operating points, written by ngspice into a fresh folder."""
    folder = tmp_path_factory.mktemp("divider")
    shutil.copy(DECK, folder)
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True,
                            text=True, timeout=60, env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.fixture
def divider(written):
    return written / "divider_op.raw"


@pytest.fixture
def pushed(written):
    return written / "pushed_op.raw"


@pytest.fixture
def garbled(written, divider):
    """The divider's file with its last value made non-numeric."""
    lines = divider.read_text().rstrip("\n").split("\n")
    while not lines[-1].strip():
        lines.pop()
    lines[-1] = "\t1.1992e-06x"
    path = written / "divider_op_garbled.raw"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_divider_voltages(divider):
    voltages = read_ascii_raw(divider)
    assert set(voltages) == {"v(vdd)", "v(hot)", "v(mid)", "v(tap)"}
    lower = 2e3 * 1e6 / (2e3 + 1e6)
    assert voltages["v(mid)"] == pytest.approx(1.8 * lower / (1e3 + lower), rel=1e-9)
    assert voltages["v(hot)"] == 0.0


def test_node_above_the_rail_is_found(pushed):
    outside = outside_rails(read_ascii_raw(pushed), vdd=1.8)
    assert outside == [("v(hot)", 5.0)]


def test_node_below_the_rail_is_found():
    voltages = {"v(a)": -0.5, "v(b)": 0.9, "v(c)": -0.05}
    assert outside_rails(voltages, vdd=1.8) == [("v(a)", -0.5)]


def test_worst_first_in_both_orders():
    forward = {"v(a)": 2.5, "v(b)": 9.0, "v(c)": -3.0}
    reverse = dict(reversed(list(forward.items())))
    for voltages in (forward, reverse):
        assert [name for name, _ in outside_rails(voltages, vdd=1.8)] == ["v(b)", "v(c)", "v(a)"]


def test_run_passes_and_fails(tmp_path, divider, pushed):
    shutil.copy(divider, tmp_path / "op_320.raw")
    assert check_run(tmp_path, vdd=1.8) == 1
    shutil.copy(pushed, tmp_path / "op_1000.raw")
    with pytest.raises(SystemExit, match="v\\(hot\\) at 5 V"):
        check_run(tmp_path, vdd=1.8)


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(SystemExit, match="no operating point"):
        check_run(tmp_path, vdd=1.8)


def test_garbled_file_fails(tmp_path, garbled):
    with pytest.raises(ValueError, match="non-numeric"):
        read_ascii_raw(garbled)
    shutil.copy(garbled, tmp_path / "op_320.raw")
    with pytest.raises(SystemExit):
        check_run(tmp_path, vdd=1.8)


def test_truncated_file_fails(tmp_path, divider):
    lines = divider.read_text().splitlines()
    truncated = tmp_path / "op_320.raw"
    truncated.write_text("\n".join(lines[:-2]) + "\n")
    with pytest.raises(ValueError, match="variables against"):
        read_ascii_raw(truncated)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_ascii_raw(tmp_path / "absent.raw")


def test_divider_branch_currents(divider):
    currents = read_ascii_raw(divider, "current")
    assert set(currents) == {"i(vdd)", "i(vm)"}
    voltages = read_ascii_raw(divider)
    assert currents["i(vm)"] == pytest.approx(voltages["v(tap)"] / 1e6, rel=1e-6)
    assert currents["i(vdd)"] == pytest.approx(-(1.8 - voltages["v(mid)"]) / 1e3, rel=1e-6)


def test_unknown_kind_fails(divider):
    with pytest.raises(ValueError, match="voltage or current"):
        read_ascii_raw(divider, "charge")

# ----------------------------------------------------------------------------
# test_operating_point.py    rail check of operating points from ngspice
# ----------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from leapfrog.operating_point import check_run, outside_rails, read_ascii_raw

CASES = Path(__file__).resolve().parent / "cases"
DIVIDER = CASES / "divider_op.raw"
PUSHED = CASES / "pushed_op.raw"


def test_divider_voltages():
    voltages = read_ascii_raw(DIVIDER)
    assert set(voltages) == {"v(vdd)", "v(hot)", "v(mid)", "v(tap)"}
    lower = 2e3 * 1e6 / (2e3 + 1e6)
    assert voltages["v(mid)"] == pytest.approx(1.8 * lower / (1e3 + lower), rel=1e-9)
    assert voltages["v(hot)"] == 0.0


def test_node_above_the_rail_is_found():
    outside = outside_rails(read_ascii_raw(PUSHED), vdd=1.8)
    assert outside == [("v(hot)", 5.0)]


def test_node_below_the_rail_is_found():
    voltages = {"v(a)": -0.5, "v(b)": 0.9, "v(c)": -0.05}
    assert outside_rails(voltages, vdd=1.8) == [("v(a)", -0.5)]


def test_worst_first_in_both_orders():
    forward = {"v(a)": 2.5, "v(b)": 9.0, "v(c)": -3.0}
    reverse = dict(reversed(list(forward.items())))
    for voltages in (forward, reverse):
        assert [name for name, _ in outside_rails(voltages, vdd=1.8)] == ["v(b)", "v(c)", "v(a)"]


def test_run_passes_and_fails(tmp_path):
    shutil.copy(DIVIDER, tmp_path / "op_320.raw")
    assert check_run(tmp_path, vdd=1.8) == 1
    shutil.copy(PUSHED, tmp_path / "op_1000.raw")
    with pytest.raises(SystemExit, match="v\\(hot\\) at 5 V"):
        check_run(tmp_path, vdd=1.8)


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(SystemExit, match="no operating point"):
        check_run(tmp_path, vdd=1.8)


def test_garbled_file_fails(tmp_path):
    with pytest.raises(ValueError, match="non-numeric"):
        read_ascii_raw(CASES / "divider_op_garbled.raw")
    shutil.copy(CASES / "divider_op_garbled.raw", tmp_path / "op_320.raw")
    with pytest.raises(SystemExit):
        check_run(tmp_path, vdd=1.8)


def test_truncated_file_fails(tmp_path):
    lines = DIVIDER.read_text().splitlines()
    truncated = tmp_path / "op_320.raw"
    truncated.write_text("\n".join(lines[:-2]) + "\n")
    with pytest.raises(ValueError, match="variables against"):
        read_ascii_raw(truncated)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_ascii_raw(tmp_path / "absent.raw")

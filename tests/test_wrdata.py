# ----------------------------------------------------------------------------
# test_wrdata.py    reader tests on files written by ngspice
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from leapfrog.wrdata import read_wrdata

CASES = Path(__file__).resolve().parent / "cases"
TRAN = CASES / "rc_tran.txt"
AC = CASES / "rc_ac.txt"

RESISTANCE = 1e3
CAPACITANCE = 100e-9


def test_transient_columns():
    data = read_wrdata(TRAN, names=["v(in)", "v(out)", "i(vin)"])
    assert list(data) == ["time", "v(in)", "v(out)", "i(vin)"]
    assert data["time"][0] == 0.0
    assert np.all(np.diff(data["time"]) > 0)
    assert not np.iscomplexobj(data["v(in)"])
    assert np.allclose(data["v(in)"], np.sin(2 * np.pi * 1e3 * data["time"]), atol=1e-6)

    # source current leaves the positive node
    current = (data["v(in)"] - data["v(out)"]) / RESISTANCE
    assert np.allclose(data["i(vin)"], -current, atol=1e-8)


def test_ac_complex_vectors():
    data = read_wrdata(AC, names=["v(out)"])
    assert list(data) == ["frequency", "v(out)", "v(in)"]
    frequency = data["frequency"]
    assert frequency[0] == pytest.approx(10.0)
    assert np.iscomplexobj(data["v(out)"])
    expected = 1 / (1 + 2j * np.pi * frequency * RESISTANCE * CAPACITANCE)
    assert np.allclose(data["v(out)"], expected, rtol=1e-6, atol=1e-9)
    assert np.allclose(data["v(in)"], 1.0)


def test_garbled_copy_fails():
    with pytest.raises(ValueError, match="columns"):
        read_wrdata(CASES / "rc_ac_garbled.txt")


def test_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError, match="empty"):
        read_wrdata(empty)
    header_only = tmp_path / "header.txt"
    header_only.write_text(TRAN.read_text().splitlines()[0] + "\n")
    with pytest.raises(ValueError):
        read_wrdata(header_only)


def edited(tmp_path, source, change):
    lines = source.read_text().splitlines()
    change(lines)
    path = tmp_path / "edited.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_header_count_mismatch_fails(tmp_path):
    def extra_name(lines):
        lines[0] += "  v(extra)"
    with pytest.raises(ValueError, match="columns"):
        read_wrdata(edited(tmp_path, TRAN, extra_name))


def test_non_numeric_entry_fails(tmp_path):
    def word(lines):
        lines[5] = lines[5].replace("e-0", "x-0", 1)
    with pytest.raises(ValueError, match="non-numeric"):
        read_wrdata(edited(tmp_path, TRAN, word))


def test_nan_entry_fails(tmp_path):
    def nan(lines):
        fields = lines[7].split()
        fields[2] = "nan"
        lines[7] = "  ".join(fields)
    with pytest.raises(ValueError, match="NaN"):
        read_wrdata(edited(tmp_path, AC, nan))


def test_repeated_scale_fails(tmp_path):
    def separate_scales(lines):
        for index, line in enumerate(lines):
            fields = line.split()
            lines[index] = "  ".join(fields[:2] + fields[:1] + fields[2:])
    with pytest.raises(ValueError, match="wr_singlescale"):
        read_wrdata(edited(tmp_path, TRAN, separate_scales))


def test_absent_vector_fails():
    with pytest.raises(ValueError, match="v\\(mid\\)"):
        read_wrdata(TRAN, names=["v(out)", "v(mid)"])

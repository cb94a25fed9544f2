# ----------------------------------------------------------------------------
# test_antenna.py    antenna log reader
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from leapfrog.antenna import main, read_log

CASES = Path(__file__).resolve().parent / "cases"


def test_violation_is_read_with_its_ratio():
    # antenna_violation.log is Magic's log of the core before its tie-down diodes
    results = read_log((CASES / "antenna_violation.log").read_text(), ["core", "integrator"])
    assert results == {"core": ["metal5: 1020.74 > 400"], "integrator": []}


def test_violation_fails():
    assert main(CASES / "antenna_violation.log", ["core"]) == 1


def test_clean_cell_passes():
    assert main(CASES / "antenna_violation.log", ["integrator"]) == 0


def test_unfinished_check_fails():
    # the same log cut off before the core's check printed its last line
    with pytest.raises(ValueError, match="did not"):
        read_log((CASES / "antenna_unfinished.log").read_text(), ["core"])
    assert main(CASES / "antenna_unfinished.log", ["core"]) == 1


def test_cell_never_checked_fails():
    assert main(CASES / "antenna_violation.log", ["highpass"]) == 1


def test_missing_log_fails(tmp_path):
    assert main(tmp_path / "none.log", ["core"]) == 1

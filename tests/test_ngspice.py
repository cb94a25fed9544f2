# ----------------------------------------------------------------------------
# test_ngspice.py    batch runs refused on errors
# ----------------------------------------------------------------------------

import pytest

from leapfrog.ngspice import NgspiceError, run_deck

DIVIDER = """divider
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
op
echo "b = $&v(b)"
.endc
.end
"""


def test_clean_run_returns_its_output(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(DIVIDER)
    text = run_deck(deck, tmp_path, tmp_path / "divider.log", 60)
    assert "b = 0.75" in text
    assert (tmp_path / "divider.log").read_text() == text


def test_error_line_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text(DIVIDER.replace("op\n", "op\nwrdata out.txt v(nonexistent)\n"))
    with pytest.raises(NgspiceError):
        run_deck(deck, tmp_path, tmp_path / "broken.log", 60)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(NgspiceError):
        run_deck(tmp_path / "absent.sp", tmp_path, tmp_path / "absent.log", 60)

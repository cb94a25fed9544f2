# ----------------------------------------------------------------------------
# test_loop_wiring.py    loop bench wiring against the extracted core
# ----------------------------------------------------------------------------

import re
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "core.spice"
LOOP = ROOT / "benches" / "loop.sp"

# loop bench parameter, and the nets of the extracted core it stands for
NETS = {
    "c_ecap": ["xinta_ecap", "xintb_ecap"],
    "c_eref": ["xinta_eref", "xintb_eref"],
    "c_xsig": ["xinta_xsignal_x", "xintb_xsignal_x"],
    "c_xref": ["xinta_xreference_x", "xintb_xreference_x"],
    "c_va":   ["va"],
    "c_xa":   ["xtune_xbuffer_xa"],
}
SUFFIX = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "": 1.0}


def number(text):
    match = re.fullmatch(r"([-+\d.eE]+)([fpa]?)", text.strip().lower())
    assert match, f"unreadable value {text}"
    return float(match.group(1)) * SUFFIX[match.group(2)]


def deck_values():
    values = {}
    for line in LOOP.read_text().splitlines():
        match = re.match(r"\.param\s+(c_\w+)\s*=\s*(\S+)", line)
        if match:
            values[match.group(1)] = number(match.group(2))
    return values


def extracted_totals():
    if not EXTRACTED.is_file():
        raise AssertionError(f"{EXTRACTED} is missing: make extract writes it")
    totals = Counter()
    for line in EXTRACTED.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "Cc":
            value = number(fields[3])
            totals[fields[1]] += value
            totals[fields[2]] += value
    assert totals, "no capacitor in the extracted core"
    return totals


def test_every_net_has_its_value_in_the_deck():
    assert set(deck_values()) == set(NETS)


@pytest.mark.parametrize("parameter", sorted(NETS))
def test_deck_value_matches_extraction(parameter):
    totals = extracted_totals()
    value = deck_values()[parameter]
    for net in NETS[parameter]:
        assert totals[net] > 0, f"{net} has no wiring capacitance in the extraction"
        assert value == pytest.approx(totals[net], rel=0.05), net


def test_number_reader():
    assert number("57.1f") == pytest.approx(57.1e-15)
    assert number("1.5p") == pytest.approx(1.5e-12)
    assert number("6.2e-14") == pytest.approx(6.2e-14)
    with pytest.raises(AssertionError):
        number("57.1 fF")

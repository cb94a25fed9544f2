# ----------------------------------------------------------------------------
# test_model_deck.py    the model as shipped, without the kit
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from leapfrog.cards import read_card

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "highpass.osdi"
SETTINGS = (100, 320, 1000)


def run_model_deck(deck):
    """ngspice's output of a deck run from the project's root, with no kit
    and no sign-off tool in its environment."""
    if not OSDI.is_file():
        pytest.fail(f"{OSDI} is missing; make model builds it")
    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith(("PDK", "SIGNOFF"))}
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-2000:]
    assert not re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE), output[-2000:]
    return output


@pytest.fixture(scope="module")
def typical():
    return read_card(ROOT / "model" / "cards" / "highpass_tt.spice")


@pytest.fixture(scope="module")
def datasheet_cutoffs():
    output = run_model_deck(ROOT / "model" / "highpass_tb.sp")
    cutoffs = {}
    for setting in SETTINGS:
        match = re.search(rf"^fc_{setting}_hz = (\S+)$", output, re.MULTILINE)
        assert match, f"no fc_{setting}_hz in the output:\n{output[-2000:]}"
        cutoffs[setting] = float(match.group(1))
    return cutoffs


def test_datasheet_deck_gives_the_cutoffs_of_the_typical_card(typical, datasheet_cutoffs):
    for setting in SETTINGS:
        assert datasheet_cutoffs[setting] == pytest.approx(typical[f"fc_{setting}"], rel=0.005)


def test_cutoff_follows_the_leapfrog_formula(typical, datasheet_cutoffs):
    # y/x = s^2 / (s^2 + wa mca s + wa wb mcb), wa = kf_a / (n rhalf CA); n is
    # within 0.5% of one at the 320 Hz setting
    wa = typical["kf_a"] / (typical["rhalf"] * typical["cap_a"])
    wb = typical["kf_b"] / (typical["rhalf"] * typical["cap_b"])
    formula = math.sqrt(wa * wb * typical["mirror_cb"]) / (2 * math.pi)
    assert datasheet_cutoffs[320] == pytest.approx(formula, rel=0.02)


def test_tuning_ratio_follows_the_exponential_law(typical, datasheet_cutoffs):
    thermal_voltage = 1.380649e-23 * 300.15 / 1.602176634e-19
    difference = {setting: -vtune / typical["rbench"] * typical["rf"]
                  for setting, vtune in ((100, -0.0469), (1000, 0.0488))}
    log_n = {setting: value / (typical["ns"] * thermal_voltage) + typical["tune_quad"] * value ** 2
             for setting, value in difference.items()}
    expected = math.exp(log_n[100] - log_n[1000])
    assert datasheet_cutoffs[1000] / datasheet_cutoffs[100] == pytest.approx(expected, rel=0.03)


def test_model_follows_its_supply_and_reference(typical):
    card = typical
    output = run_model_deck(ROOT / "tests" / "cases" / "model_pins.sp")
    figures = {}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0] in ("on", "supply_low", "reference_off"):
            figures[fields[0], fields[1]] = [float(value) for value in fields[2:]]
    assert len(figures) == 9, output[-2000:]

    gain = {state: complex(*figures[state, "gain"]) for state in ("on", "supply_low", "reference_off")}
    assert gain["on"].real > 0.95 and abs(gain["on"]) < 1.05
    assert abs(gain["supply_low"]) < 1e-3
    assert abs(gain["reference_off"]) < 1e-3

    assert figures["on", "supply_current"][0] == pytest.approx(card["idd"], rel=0.02)
    assert figures["reference_off", "supply_current"][0] == pytest.approx(card["idd_off"], rel=0.2, abs=1e-12)
    junction = card["i_junction"] * math.expm1(0.9 / card["v_junction"])
    assert -figures["supply_low", "output_current"][0] == pytest.approx(junction, rel=0.05)

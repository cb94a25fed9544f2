# ----------------------------------------------------------------------------
# test_sweeps.py    known-answer tests of the model sweep analysis
# ----------------------------------------------------------------------------

import math
import shutil
import subprocess

import numpy as np
import pytest

from leapfrog.measure import cutoff_hz, upper_edge_hz
from sweeps import analysis, common
from sweeps.table import number, read_table, write_table


def write_parameters(path, skip=(), extra=()):
    lines = ["* parameters of a test corner"]
    lines += [f".param hp_{name} = {k + 1}.5" for k, name in enumerate(analysis.PARAMETER_NAMES)
              if name not in skip]
    path.write_text("\n".join(lines + list(extra)) + "\n")
    return path


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------

def test_parameters_read(tmp_path):
    path = write_parameters(tmp_path / "p.spice")
    values = analysis.read_parameters(path)
    assert set(values) == set(analysis.PARAMETER_NAMES)
    assert values["cap_a"] == 1.5
    assert values["vdd"] == len(analysis.PARAMETER_NAMES) + 0.5


def test_parameters_refused(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        analysis.read_parameters(tmp_path / "absent.spice")
    with pytest.raises(ValueError, match="missing hp_temp"):
        analysis.read_parameters(write_parameters(tmp_path / "a.spice", skip=("temp",)))
    with pytest.raises(ValueError, match="twice"):
        analysis.read_parameters(write_parameters(tmp_path / "b.spice", extra=[".param hp_rf = 1"]))
    with pytest.raises(ValueError, match="not a .param"):
        analysis.read_parameters(write_parameters(tmp_path / "c.spice", extra=["rf 1 2 3"]))
    with pytest.raises(ValueError, match="not a number"):
        analysis.read_parameters(
            write_parameters(tmp_path / "d.spice", skip=("rf",), extra=[".param hp_rf = abc"]))


def test_screened_parameters(tmp_path):
    path = write_parameters(tmp_path / "parameters_tt.spice", skip=("cap_a", "cap_b"),
                            extra=[".param hp_cap_a = 85p", ".param hp_cap_b = 84.96p"])
    values = analysis.read_parameters(path)
    screened, changed = common.screened_parameters(path, values, tmp_path / "screened")
    assert screened.parent == tmp_path / "screened"
    assert analysis.read_parameters(screened) == pytest.approx(changed)
    for name in ("cap_a", "cap_b"):
        assert values[name] - changed[name] == pytest.approx(44 * 79e-15, rel=1e-9)
    assert {name: value for name, value in changed.items() if name not in ("cap_a", "cap_b")} \
        == {name: value for name, value in values.items() if name not in ("cap_a", "cap_b")}


def test_screened_parameters_refused(tmp_path):
    path = write_parameters(tmp_path / "p.spice", skip=("cap_b",), extra=[".param hp_cap_b = 3p"])
    with pytest.raises(common.SweepError, match="hp_cap_b"):
        common.screened_parameters(path, analysis.read_parameters(path), tmp_path / "screened")


def test_cards_by_corner(tmp_path):
    write_parameters(tmp_path / "highpass_slow.spice")
    path, values = common.corner_parameters(tmp_path, "slow")
    assert path == tmp_path / "highpass_slow.spice"
    assert values["cap_a"] == 1.5
    with pytest.raises(common.SweepError, match="no such file"):
        common.corner_parameters(tmp_path, "fast")
    write_parameters(tmp_path / "parameters_tt.spice")
    with pytest.raises(common.SweepError, match="no such file"):
        common.corner_parameters(tmp_path, "tt")


# ----------------------------------------------------------------------------
# Resistor coefficients
# ----------------------------------------------------------------------------

def test_kit_resistance_of_body_and_heads():
    # 0.35 um by 100 um reads 737.4 kohm in the sign-off's models at tt
    assert common.head_ohms() == pytest.approx(111.95, rel=1e-3)
    assert common.body_ohms(100) + 2 * common.head_ohms() == pytest.approx(737.4e3, rel=5e-4)
    assert common.body_ohms(182) == pytest.approx(1.342e6, rel=1e-3)


def test_effective_coefficients_give_the_series_resistance():
    length = 182
    body, heads = common.body_ohms(length), 2 * common.head_ohms()
    tc1, tc2 = common.effective_coefficients(length)
    for dt in (-27.0, 43.0):
        series = (body * (1 + common.BODY_TC1 * dt + common.BODY_TC2 * dt**2)
                  + heads * (1 + common.HEAD_TC1 * dt + common.HEAD_TC2 * dt**2))
        assert (body + heads) * (1 + tc1 * dt + tc2 * dt**2) == pytest.approx(series, rel=1e-12)
    assert common.BODY_TC1 < tc1 < common.HEAD_TC1
    assert common.HEAD_TC2 < tc2 < common.BODY_TC2
    short = common.effective_coefficients(1.0)
    assert short[0] - common.BODY_TC1 > 100 * (tc1 - common.BODY_TC1)


def test_silicon_pair_is_the_degeneration():
    assert (common.TC1_SIMULATED, common.TC2_SIMULATED) == common.effective_coefficients(1062)
    assert common.TC1_SIMULATED == pytest.approx(-1.46997e-3, rel=1e-5)
    assert common.TC2_SIMULATED == pytest.approx(2.69955e-6, rel=1e-5)


# ----------------------------------------------------------------------------
# Responses
# ----------------------------------------------------------------------------

def band(f, f_low, f_high):
    s = 1j * f / f_low
    return s**2 / (s**2 + math.sqrt(2) * s + 1) / (1 + 1j * f / f_high)


def test_upper_edge_of_a_band():
    f = np.logspace(0, 7, 701)
    edge = upper_edge_hz(f, band(f, 10.0, 48e3))
    assert edge == pytest.approx(48e3, rel=2e-3)
    assert upper_edge_hz(f, -3 * band(f, 10.0, 5e3)) == pytest.approx(5e3, rel=2e-3)


def test_upper_edge_refused():
    f = np.logspace(0, 3, 301)
    with pytest.raises(ValueError, match="still rises"):
        upper_edge_hz(f, band(f, 1e4, 1e6))
    with pytest.raises(ValueError):
        upper_edge_hz(f, np.full(f.size, np.nan))
    with pytest.raises(ValueError):
        upper_edge_hz(f[:-1], band(f, 10.0, 100.0))


def test_log_resample_power_law():
    f = np.logspace(1, 5, 41)
    targets = [20.0, 317.0, 1e4, 1e5]
    values = analysis.log_resample(f, 3e-12 / np.sqrt(f), targets)
    assert values == pytest.approx(3e-12 / np.sqrt(targets), rel=1e-9)
    with pytest.raises(ValueError, match="outside"):
        analysis.log_resample(f, 1 / f, [5.0])
    with pytest.raises(ValueError):
        analysis.log_resample(f, -1 / f, [20.0])


# ----------------------------------------------------------------------------
# Stripped input DC
# ----------------------------------------------------------------------------

def clipped(x, limit, idle):
    """Output of an integrator that absorbs the input up to limit."""
    return idle + np.sign(x) * np.maximum(np.abs(x) - limit, 0.0)


def test_strip_limit_both_signs():
    x = np.linspace(0, 1e-6, 20001)
    assert analysis.strip_limit(x, clipped(x, 70e-9, 3e-9), 1e-9) == pytest.approx(71e-9, rel=1e-4)
    assert analysis.strip_limit(-x, clipped(-x, 70e-9, 3e-9), 1e-9) == pytest.approx(-71e-9, rel=1e-4)
    assert analysis.strip_limit(x, -clipped(x, 20e-9, 0.0), 1e-9) == pytest.approx(21e-9, rel=1e-4)


def test_strip_limit_refused():
    x = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError, match="stays within"):
        analysis.strip_limit(x, clipped(x, 2e-6, 0.0), 1e-9)
    with pytest.raises(ValueError, match="not a ramp"):
        analysis.strip_limit(np.sin(10 * x / 1e-6), x, 1e-9)
    with pytest.raises(ValueError):
        analysis.strip_limit(x, np.full(x.size, np.nan), 1e-9)
    with pytest.raises(ValueError):
        analysis.strip_limit(x, x, 0.0)


def test_relative_error_sign():
    assert analysis.relative_error(60.0, 100.0) == pytest.approx(-0.4)
    assert analysis.relative_error(1400.0, 1000.0) == pytest.approx(0.4)
    with pytest.raises(ValueError):
        analysis.relative_error(1.0, 0.0)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def test_table_round_trip(tmp_path):
    path = tmp_path / "t.txt"
    columns = [("corner", "s"), ("setting_hz", "d"), ("fc_hz", ".5g")]
    rows = [["tt", 320, 276.151, ""], ["slow", 100, None, "ngspice exit 1"]]
    write_table(path, "sweeps/x.py (make sweeps)", "model, test of tt", ["a note"], columns, rows)
    assert path.read_text().splitlines()[0] == "# generated by sweeps/x.py (make sweeps)"

    run, names, read = read_table(path)
    assert run == "model, test of tt"
    assert names == ["corner", "setting_hz", "fc_hz", "note"]
    assert number(read[0]["fc_hz"]) == pytest.approx(276.15)
    assert read[0]["note"] == ""
    assert math.isnan(number(read[1]["fc_hz"]))
    assert read[1]["note"] == "ngspice exit 1"


def test_table_refused(tmp_path):
    columns = [("fc_hz", "g")]
    with pytest.raises(ValueError):
        write_table(tmp_path / "a.txt", "g", "r", [], columns, [[math.nan, ""]])
    with pytest.raises(ValueError):
        write_table(tmp_path / "a.txt", "g", "r", [], columns, [["two words", ""]])
    with pytest.raises(ValueError):
        write_table(tmp_path / "a.txt", "g", "r", [], columns, [[1.0]])

    with pytest.raises(ValueError, match="no such table"):
        read_table(tmp_path / "absent.txt")
    garbled = tmp_path / "b.txt"
    garbled.write_text("corner fc_hz note\ntt 1\n")
    with pytest.raises(ValueError, match="generator"):
        read_table(garbled)
    garbled.write_text("# generated by x\n# run: y\ncorner setting fc_hz note\ntt 1\n")
    with pytest.raises(ValueError, match="columns"):
        read_table(garbled)
    with pytest.raises(ValueError):
        number("abc")


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------

DECK = """divider of the run values
.include run.spice
v1 a 0 {hp_vdd}
r1 a b {hp_rf}
r2 b 0 {hp_rbench}
.control
set wr_vecnames
set wr_singlescale
op
let ratio = v(b) / v(a)
wrdata out.dat ratio
%s
.endc
.end
"""


RESISTOR = """resistor of the run coefficients
.include run.spice
v1 a 0 1
r1 a 0 1 tc1={hp_tc1} tc2={hp_tc2}
.control
set wr_vecnames
set wr_singlescale
op
let resistance = -1 / i(v1)
wrdata out.dat resistance
.endc
.end
"""

# res_xhigh_po of 0.35 um by 100 um in sky130.lib.spice at tt (kohm by C)
KIT_RESISTANCE = {-40: 818.93, 0: 768.11, 27: 737.40, 70: 694.47, 125: 650.28}


@pytest.fixture
def tiny(tmp_path, monkeypatch):
    """A sweeps folder holding divider decks, with an empty model card."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice not found on PATH")
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "good.sp").write_text(DECK % "")
    (decks / "broken.sp").write_text(DECK % "wrdata other.dat ratio\nlet x = undefined_vector")
    (decks / "resistor.sp").write_text(RESISTOR)
    (tmp_path / "card.spice").write_text("* empty card\n")
    (tmp_path / "model.osdi").write_text("")
    build = tmp_path / "build"
    monkeypatch.setattr(common, "SWEEPS", decks)
    monkeypatch.setattr(common, "CARD", tmp_path / "card.spice")
    monkeypatch.setattr(common, "OSDI", tmp_path / "model.osdi")
    monkeypatch.setattr(common, "BUILD", build)
    monkeypatch.setattr(common, "ROOT", tmp_path)
    parameters = write_parameters(tmp_path / "parameters.spice")
    return build, parameters


def test_run_point_reads_its_output(tiny):
    build, parameters = tiny
    data = common.run_point("good.sp", build / "one", parameters, -2.5e-3, 27, {"level": 1e-9},
                            "out.dat", ["ratio"])
    values = analysis.read_parameters(parameters)
    expected = values["rbench"] / (values["rf"] + values["rbench"])
    assert data["ratio"][0] == pytest.approx(expected, rel=1e-9)
    run_spice = (build / "one" / "run.spice").read_text()
    assert ".param hp_tc1 = -0.0025" in run_spice
    assert ".param hp_tc2 = 0" in run_spice
    assert ".temp 27" in run_spice


def test_silicon_coefficients_give_the_kit_ratios(tiny):
    build, parameters = tiny
    resistance = {}
    for temperature in KIT_RESISTANCE:
        data = common.run_point("resistor.sp", build / f"r_{temperature}", parameters,
                                common.TC1_SIMULATED, temperature, {}, "out.dat", ["resistance"],
                                common.TC2_SIMULATED)
        resistance[temperature] = data["resistance"][0]
    assert resistance[27] == pytest.approx(1.0, rel=1e-9)
    for temperature, kohm in KIT_RESISTANCE.items():
        assert resistance[temperature] == pytest.approx(kohm / KIT_RESISTANCE[27], rel=1e-3)


def test_card_bound_is_steeper(tiny):
    build, parameters = tiny
    drop = {}
    for name, tc1, tc2 in (("simulated", common.TC1_SIMULATED, common.TC2_SIMULATED),
                           ("card", common.TC1_CARD, 0.0)):
        data = common.run_point("resistor.sp", build / name, parameters, tc1, 70, {},
                                "out.dat", ["resistance"], tc2)
        drop[name] = 1.0 - data["resistance"][0]
    assert drop["card"] == pytest.approx(2.47e-3 * 43, rel=1e-9)
    assert drop["card"] > drop["simulated"] > 0


def test_run_point_fails_loudly(tiny):
    build, parameters = tiny
    with pytest.raises(common.SweepError, match=r"broken\.sp: Error"):
        common.run_point("broken.sp", build / "two", parameters, 0.0, 27, {}, "out.dat", ["ratio"])
    with pytest.raises(common.SweepError, match="absent"):
        common.run_point("good.sp", build / "three", parameters, 0.0, 27, {}, "out.dat", ["other"])
    with pytest.raises(common.SweepError, match="no such file"):
        common.run_point("good.sp", build / "four", parameters, 0.0, 27, {}, "none.dat", ["ratio"])


# ----------------------------------------------------------------------------
# Model through the sweep fixture
# ----------------------------------------------------------------------------

# the model's own defaults, with the bench resistor matched to Rf
DEFAULT_CORNER = {
    "cap_a": 80e-12, "cap_b": 80e-12, "rhalf": 3.95e6, "kf_a": 0.81, "kf_b": 0.81,
    "ns": 1.4, "tune_quad": 0.0, "rf": 1.04e6, "rbench": 1.04e6, "i_sat": 80e-9,
    "clip_order": 3.0, "gain_in": 1.0, "mirror_out": 1.0, "mirror_ca": 1.0, "mirror_cb": 0.5,
    "f_upper": 50e3, "s_bias": 100e-9, "s_share": 0.3,
    "v_in": 0.54, "in_bias": 100e-9, "in_slope": 0.036, "c_in": 1e-12,
    "idd": 0.0, "idd_off": 0.0, "v_half": 1.0, "v_knee": 0.05, "i_junction": 1e-12,
    "v_junction": 0.055, "i_ref": 99.4e-9, "v_ref": 0.58, "ref_slope": 0.05, "temp": 27.0, "vdd": 1.8,
    **{f"noise_{source}_{term}": 1.0 if term == "slope" else 0.0
       for source in ("s", "ca", "cb", "out", "a", "b", "line") for term in ("white", "flicker", "slope")},
    "line_s": -1.0, "line_ca": -1.0, "line_cb": -0.5, "line_out": -1.0,
}


def test_model_applies_tc2(tmp_path, monkeypatch):
    openvaf = shutil.which("openvaf")
    if not openvaf or not shutil.which("ngspice"):
        pytest.fail("openvaf or ngspice not found on PATH")
    osdi = tmp_path / "highpass.osdi"
    compiled = subprocess.run([openvaf, str(common.ROOT / "model" / "highpass.va"), "-o", str(osdi)],
                              capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    monkeypatch.setattr(common, "OSDI", osdi)
    monkeypatch.setattr(common, "BUILD", tmp_path / "build")
    parameters = tmp_path / "parameters.spice"
    parameters.write_text("".join(f".param hp_{name} = {value:g}\n"
                                  for name, value in DEFAULT_CORNER.items()))

    # the 320 Hz setting, where n stays near 1 and only rhalf moves the cutoff
    cutoff = {}
    for tc2 in (0.0, 1e-4):
        for temperature in (27, 70):
            f, h = common.response(tmp_path / "build" / f"tc2_{tc2:g}_{temperature}", parameters,
                                   0.0, temperature, common.SETTINGS[320], tc2)
            cutoff[tc2, temperature] = cutoff_hz(f, h)
    # the benches' probe: a positive input leaves iout positive in the passband
    f, h = common.response(tmp_path / "build" / "sign", parameters, 0.0, 27, common.SETTINGS[320])
    passband = h[np.argmin(np.abs(f - 3e3))]
    assert passband.real == pytest.approx(1.0, abs=0.05)

    # The itune pad takes about 0.5 nA of the tuning current, which is not
    # PTAT and drops across Rf as Rf moves, so it adds 0.2% to 0.3% here.
    assert cutoff[0.0, 70] == pytest.approx(cutoff[0.0, 27], rel=3e-3)
    assert cutoff[1e-4, 27] == pytest.approx(cutoff[0.0, 27], rel=1e-9)
    assert cutoff[1e-4, 70] / cutoff[0.0, 70] == pytest.approx(1 / (1 + 1e-4 * 43**2), rel=4e-3)

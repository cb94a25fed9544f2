# ----------------------------------------------------------------------------
# test_transistor_sweeps.py    known answers of the transistor sweep scripts
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest
from scipy.optimize import brentq

from sweeps import band_edge_transistors as band_edge
from sweeps import compliance, input_dc, ripple_sweep
from sweeps import transistors as collector
from sweeps.table import number, read_table


# ----------------------------------------------------------------------------
# Ripple
# ----------------------------------------------------------------------------

def ripple_record():
    f = np.logspace(1, 7, 31)
    ripple = 8e-12 * (1 + 1j * f / 1e5) * np.exp(-1j * 0.3)
    return f, ripple


def test_rejection_against_full_scale():
    f, ripple = ripple_record()
    rejection = ripple_sweep.rejection_db(f, ripple, 80e-9)
    assert rejection[0] == pytest.approx(80.0, abs=1e-3)
    assert rejection[-1] == pytest.approx(80.0 - 40.0, abs=0.01)
    worst_db, worst_hz = ripple_sweep.lowest(f, rejection)
    assert worst_hz == pytest.approx(1e7)
    assert worst_db == pytest.approx(rejection[-1])


def test_recorded_full_scale_of_each_corner():
    assert ripple_sweep.fullscale("slow") == pytest.approx(80.9e-9)
    with pytest.raises(SystemExit):
        ripple_sweep.fullscale("ss_low_rc")


def test_floor_crossing_interpolated_in_log_frequency():
    f = np.array([1e5, 1e6, 1e7])
    crossings = collector.floor_crossings(f, [60.0, 50.0, 30.0], 40.0)
    assert crossings == [(pytest.approx(10 ** 6.5), -1)]


@pytest.mark.parametrize("garble", ["nan", "zero", "short", "backwards"])
def test_garbled_ripple_sweep_fails(garble):
    f, ripple = ripple_record()
    if garble == "nan":
        ripple[4] = np.nan
    elif garble == "zero":
        ripple[4] = 0
    elif garble == "short":
        ripple = ripple[:-1]
    else:
        f = f[::-1]
    with pytest.raises(ValueError):
        ripple_sweep.rejection_db(f, ripple, 80e-9)


def test_sweep_short_of_10_mhz_fails():
    with pytest.raises(ValueError):
        ripple_sweep.check_span(np.logspace(1, 6, 26))


# ----------------------------------------------------------------------------
# Compliance
# ----------------------------------------------------------------------------

def compliance_record():
    """Idle output off by 1 nA at 0.25 V and 1.5 V, gain off by 0.1 dB at 1.4 V."""
    v = np.round(np.arange(0, 1.8001, 0.05), 6)
    idle = 0.2e-9 + np.where(v < 0.3, (0.3 - v) * 20e-9, 0.0) + np.where(v > 1.4, (v - 1.4) * 10e-9, 0.0)
    gain_db = 0.05 - np.where(v > 1.3, (v - 1.3) * 1.0, 0.0)
    return v, idle, 10 ** (gain_db / 20)


def test_compliance_range_of_each_criterion():
    idle_range, gain_range, both = compliance.compliance(*compliance_record())
    assert idle_range == pytest.approx((0.25, 1.5), abs=1e-9)
    assert gain_range == pytest.approx((0.0, 1.4), abs=1e-9)
    assert both == pytest.approx((0.25, 1.4), abs=1e-9)


def test_compliance_range_needs_the_centre_and_clean_data():
    v, idle, gain = compliance_record()
    with pytest.raises(ValueError):
        compliance.held_range(v[v > 1.0], idle[v > 1.0], 1e-9)
    with pytest.raises(ValueError):
        compliance.compliance(v, idle[1:], gain)
    idle[3] = np.nan
    with pytest.raises(ValueError):
        compliance.compliance(v, idle, gain)


# ----------------------------------------------------------------------------
# Input DC
# ----------------------------------------------------------------------------

LEAD_S = 8e-3
STAIR_S = 16e-3
STEP_A = 8e-9


def staircase(direction=1, reach_a=27e-9, losses_db=None, stairs=8, idle_a=0.3e-9):
    """Output of the staircase with a hinge at reach_a and tone losses per stair."""
    t = np.arange(0.0, LEAD_S + stairs * STAIR_S + 1e-9, 10e-6)
    step = np.clip(np.floor((t - LEAD_S) / STAIR_S) + 1, 0, stairs)
    step[t <= LEAD_S] = 0
    level = direction * STEP_A * step
    gain = np.ones_like(t)
    if losses_db is not None:
        for k, loss in enumerate(losses_db, start=1):
            gain[step == k] = 10 ** (-loss / 20)
    tones = sum(input_dc.TONE_A * np.sin(2 * np.pi * f * t) for f in input_dc.TONES_HZ)
    shift = direction * np.maximum(np.abs(level) - reach_a, 0.0)
    return t, idle_a + shift + gain * tones, level


@pytest.mark.parametrize("direction", [1, -1])
def test_reach_of_a_railed_integrator(direction):
    idle, judged = input_dc.stairs(*staircase(direction))
    assert idle.mean == pytest.approx(0.3e-9, abs=1e-12)
    assert [stair.verdict for stair in judged[:4]] == ["held", "held", "held", "A railed"]
    assert judged[3].shift == pytest.approx(direction * 5e-9, abs=1e-12)
    stripped, how = input_dc.reach(judged)
    assert stripped == pytest.approx(28e-9, abs=1e-12)
    assert "railed" in how


def test_reach_ends_where_a_tone_is_lost():
    losses = [0.0, 0.2, 0.6, 1.4, 3.0, 6.0, 70.0, 80.0]
    _, judged = input_dc.stairs(*staircase(-1, reach_a=1e-6, losses_db=losses))
    assert [stair.verdict for stair in judged[5:]] == ["tone lost", "input off", "input off"]
    assert judged[3].tones_db[0] == pytest.approx(-1.4, abs=1e-3)
    stripped, _ = input_dc.reach(judged)
    assert stripped == pytest.approx(24e-9 + 0.4 / 0.8 * 8e-9, abs=1e-12)
    held, how = input_dc.reach(judged, ("held", "tone lost"))
    assert held == pytest.approx(48e-9)
    assert "input off" in how


def test_every_stair_held_is_a_lower_bound():
    _, judged = input_dc.stairs(*staircase(reach_a=1e-6))
    stripped, how = input_dc.reach(judged)
    assert stripped == pytest.approx(64e-9)
    assert "lower bound" in how


def test_slow_tail_is_not_settled():
    t, output, level = staircase(reach_a=1e-6)
    second = (t > LEAD_S + STAIR_S) & (t <= LEAD_S + 2 * STAIR_S)
    output[second] += 0.5e-9 / 2e-3 * (t[second] - LEAD_S - STAIR_S)
    fit = input_dc.window_fit(t, output, LEAD_S + 2 * STAIR_S - 2e-3, LEAD_S + 2 * STAIR_S - 1e-5)
    assert fit.drift == pytest.approx(0.5e-9 * (2e-3 - 1e-5) / 2e-3, rel=1e-3)
    _, judged = input_dc.stairs(t, output, level)
    assert judged[1].verdict == "not settled"
    assert input_dc.reach(judged) == (pytest.approx(8e-9), "last stair that passed, next not settled")


def test_staircase_without_lead_in_or_signal_fails():
    t, output, level = staircase()
    late = t > 5e-3
    with pytest.raises(ValueError):
        input_dc.stairs(t[late], output[late], level[late] + STEP_A)
    with pytest.raises(ValueError):
        input_dc.stairs(t, output * 0.5, level)
    with pytest.raises(ValueError):
        input_dc.stairs(t, np.where(t > 0.05, np.nan, output), level)


# ----------------------------------------------------------------------------
# Band edge
# ----------------------------------------------------------------------------

def response(f, pole_hz=50e3):
    s = 1j * f / 300.0
    return 1.02 * s ** 2 / (s ** 2 + math.sqrt(2) * s + 1) / (1 + 1j * f / pole_hz) ** 2


def test_band_edge_of_two_poles():
    f = np.logspace(1, 7, 241)
    passband_db, edge_hz = band_edge.band_edge(f, response(f))
    fine = np.logspace(3, 5, 20001)
    peak = np.max(np.abs(response(fine)))
    exact = brentq(lambda x: abs(response(np.array([x]))[0]) - peak / math.sqrt(2), 1e4, 1e6)
    assert passband_db == pytest.approx(20 * math.log10(peak), abs=1e-3)
    assert edge_hz == pytest.approx(exact, rel=0.005)
    assert exact == pytest.approx(50e3 * math.sqrt(math.sqrt(2) - 1), rel=0.02)
    assert band_edge.band_edge(f, -response(f, 20e3))[1] == pytest.approx(
        20e3 * math.sqrt(math.sqrt(2) - 1), rel=0.02)


def test_band_edge_beyond_the_sweep_fails():
    f = np.logspace(1, 4.3, 133)
    with pytest.raises(ValueError):
        band_edge.band_edge(f, response(f))


# ----------------------------------------------------------------------------
# Run records and tables
# ----------------------------------------------------------------------------

def write_band_edge_run(runs, corner, post):
    folder = runs / "band_edge_transistors" / corner
    folder.mkdir(parents=True)
    f = np.logspace(1, 7, 241)
    h = response(f)
    lines = [" frequency       i(vprobe)       i(vprobe)"]
    lines += [f" {x:.8e} {y.real:.8e} {y.imag:.8e}" for x, y in zip(f, h)]
    (folder / "band_edge.txt").write_text("\n".join(lines) + "\n")
    (folder / "post.log").write_text(post)
    (folder / "run.sp").write_text(f"* run at {corner}, 1.8 V, 27 C\n")
    (runs / f"band_edge_transistors-{corner}.log").write_text(f"band_edge {corner}: ok\nexit 0\n")


def test_band_edge_table_records_failures(tmp_path):
    f = np.logspace(1, 7, 241)
    _, edge_hz = band_edge.band_edge(f, response(f))
    write_band_edge_run(tmp_path, "tt", f"passband_db = 0.17\nedge_khz = {edge_hz * 1e-3:.6g}\n")
    write_band_edge_run(tmp_path, "slow", "passband_db = 0.17\n")
    (tmp_path / "band_edge_transistors-fast.log").write_text("band_edge fast: ngspice: Error\nexit 1\n")
    columns = [("corner", "s"), ("passband_db", ".3f"), ("edge_khz", ".4g")]
    run, rows, failed = collector.table("band_edge_transistors", collector.band_edge_rows,
                                        columns, runs=tmp_path)
    assert run.startswith("transistors of the extracted macro, corners tt (tt, 1.8 V, 27 C)")
    assert rows[0][0] == "tt" and rows[0][2] == pytest.approx(edge_hz * 1e-3, rel=1e-6)
    assert [corner for corner, _ in failed] == ["slow", "fast"]
    assert "edge_khz" in rows[1][-1] and rows[2][-1].startswith("failed: exit 1")


def test_tables_in_the_sweeps_format(tmp_path):
    f = np.logspace(1, 7, 241)
    _, edge_hz = band_edge.band_edge(f, response(f))
    for corner in collector.CORNERS:
        write_band_edge_run(tmp_path, corner, f"passband_db = 0.17\nedge_khz = {edge_hz * 1e-3:.6g}\n")
    out = tmp_path / "tables"
    assert collector.tables(runs=tmp_path, out=out) == 1
    run, columns, rows = read_table(out / "band_edge_transistors.txt")
    assert (out / "band_edge_transistors.txt").read_text().startswith(
        "# generated by sweeps/transistors.py (make transistor-sweeps)")
    assert columns == ["corner", "passband_db", "edge_khz", "note"]
    assert [row["corner"] for row in rows] == ["tt", "slow", "fast"]
    assert number(rows[2]["edge_khz"]) == pytest.approx(edge_hz * 1e-3, rel=1e-3)
    _, _, ripple = read_table(out / "ripple_sweep.txt")
    assert all(row["note"].startswith("failed: no log") for row in ripple)
    assert math.isnan(number(ripple[0]["rejection_db"]))


def test_tables_of_named_benches_only(tmp_path):
    for corner in collector.CORNERS:
        write_band_edge_run(tmp_path, corner, "passband_db = 0.17\nedge_khz = 32.2525\n")
    out = tmp_path / "tables"
    assert collector.tables(runs=tmp_path, out=out, benches=["band_edge_transistors"]) == 0
    assert sorted(path.name for path in out.iterdir()) == ["band_edge_transistors.txt"]
    with pytest.raises(SystemExit):
        collector.tables(runs=tmp_path, out=out, benches=["band_edge"])

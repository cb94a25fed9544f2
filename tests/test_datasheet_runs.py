# ----------------------------------------------------------------------------
# test_datasheet_runs.py    known answers of the datasheet's transistor runs
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from leapfrog.staircase import analyse
from sweeps import datasheet, full_scale, input_range, power_down, sequencing


# ----------------------------------------------------------------------------
# Power-down
# ----------------------------------------------------------------------------

TAU = 1e-3


def wake_record(kick=-400e-9, bump=0.0, tone_gain=1.0, idle=0.02e-9, end=power_down.RUN_S,
                step=2e-6):
    """Off until 1 ms, then a decaying kick and an idle level, and the tone 20 ms later."""
    t = np.arange(0.0, end + step / 2, step)
    since = t - power_down.WAKE_AT_S
    awake = since >= 0
    output = np.zeros_like(t)
    output[awake] = idle + kick * np.exp(-since[awake] / TAU) + bump * np.exp(-since[awake] / (4 * TAU))
    tone = since >= power_down.TONE_DELAY_S
    output[tone] += tone_gain * power_down.TONE_A * np.sin(
        2 * np.pi * power_down.TONE_HZ * (since[tone] - power_down.TONE_DELAY_S))
    return t, output


def test_wake_time_and_settling_of_a_known_tail():
    wake = power_down.judge_wake(*wake_record())
    assert wake.working
    assert wake.wake_s == pytest.approx(TAU * math.log(400e-9 / power_down.IDLE_BOUND_A), rel=2e-3)
    assert wake.settle_s == pytest.approx(TAU * math.log(400e-9 / 1e-9), rel=2e-3)
    assert wake.low == pytest.approx(-400e-9, rel=1e-3)
    assert wake.peak == pytest.approx(400e-9, rel=1e-3)
    assert wake.large_s == pytest.approx(TAU * math.log(4), rel=5e-3)
    assert wake.tone_db == pytest.approx(0.0, abs=0.02)


def test_wake_extremes_keep_their_signs():
    wake = power_down.judge_wake(*wake_record(kick=-100e-9, bump=300e-9))
    assert wake.low < 0 < wake.high
    assert wake.peak == pytest.approx(wake.high)
    assert wake.high > 150e-9


def test_dead_filter_reports_the_whole_record():
    for gain in (1e-3, 0.5):
        wake = power_down.judge_wake(*wake_record(tone_gain=gain))
        assert not wake.working
        assert wake.wake_s == pytest.approx(power_down.RUN_S - power_down.WAKE_AT_S)


def test_idle_output_beyond_the_bound_fails_in_both_signs():
    for idle in (4e-9, -4e-9):
        wake = power_down.judge_wake(*wake_record(idle=idle))
        assert not wake.working
        assert "idle output" in wake.reason


def test_short_or_garbled_wake_record_fails():
    t, output = wake_record()
    with pytest.raises(ValueError):
        power_down.judge_wake(t[t < 20e-3], output[t < 20e-3])
    with pytest.raises(ValueError):
        power_down.judge_wake(t[t > 0.9e-3], output[t > 0.9e-3])
    with pytest.raises(ValueError):
        power_down.judge_wake(t, output[:-3])


def test_off_current_is_the_mean_before_the_return():
    t = np.linspace(0, 2e-3, 2001)
    supply = np.where(t < power_down.WAKE_AT_S, 0.13e-9, 1.8e-6)
    assert power_down.off_current(t, supply) == pytest.approx(0.13e-9, rel=1e-6)
    with pytest.raises(ValueError):
        power_down.off_current(t[t > 1e-3], supply[t > 1e-3])


def operating_point(itune_v, source, enabled, supply, iout, iin_v=0.007, iref_v=0.0):
    voltages = {"v(itune)": itune_v, "v(tuneon)": enabled, "v(refon)": 0.0,
                "v(iin)": iin_v, "v(iref)": iref_v}
    currents = {"i(vpm)": source, "i(vsup)": -supply, "i(vprobe)": iout}
    return voltages, currents


def test_held_current_leaves_by_the_pins_that_carry_it():
    off = power_down.pin_currents(*operating_point(0.0128, -35e-9, 0.0, 0.13e-9, 0.0))
    held = power_down.pin_currents(*operating_point(-0.489, -35e-9, 1.0, 0.12e-9, 0.0))
    split = power_down.held_split(held, off)
    assert split["itune"] == pytest.approx(-35e-9 + 0.489e-9 + 0.0128e-9, rel=1e-9)
    assert split["vdd"] == pytest.approx(0.01e-9, rel=1e-6)
    assert split["vss"] == pytest.approx(split["itune"] - split["vdd"] - split["iout"], rel=1e-9)
    assert split["vss"] < -30e-9


def test_pin_currents_refuse_a_missing_current_or_a_live_reference():
    voltages, currents = operating_point(0.1, 30e-9, 1.0, 0.1e-9, 0.0)
    del currents["i(vsup)"]
    with pytest.raises(ValueError, match="lacks"):
        power_down.pin_currents(voltages, currents)
    voltages, currents = operating_point(0.1, 30e-9, 1.0, 0.1e-9, 0.0)
    voltages["v(refon)"] = 1.0
    with pytest.raises(ValueError, match="reference"):
        power_down.pin_currents(voltages, currents)


# ----------------------------------------------------------------------------
# Sequencing
# ----------------------------------------------------------------------------

def supply_sweep(threshold=1.12, width=0.03):
    vdd = np.arange(sequencing.POINTS) * sequencing.STEP_V
    gain = 1 / (1 + np.exp(-(vdd - threshold) / width))
    iout = -136e-6 * np.exp(-vdd / 0.04)
    return sequencing.Sweep(vdd, iout, gain.astype(complex) * np.exp(0.05j))


def test_pass_voltage_of_a_known_rise():
    sweep = supply_sweep()
    exact = 1.12 - 0.03 * math.log(1 / 10 ** (-1 / 20) - 1)
    assert sequencing.passes_from(sweep) == pytest.approx(exact, abs=2e-3)


def test_pass_voltage_ignores_an_early_pass_below_a_later_failure():
    early = supply_sweep()
    early.gain[25] = 1.0
    assert sequencing.passes_from(early) == pytest.approx(sequencing.passes_from(supply_sweep()))


def test_lowest_supply_in_both_orders_of_failures():
    vdd = np.arange(6) * 0.1
    assert sequencing.lowest_from(vdd, [False, True, False, True, True, True]) == pytest.approx(0.3)
    assert sequencing.lowest_from(vdd, [True, False, True, False, True, True]) == pytest.approx(0.4)
    measure = np.array([5.0, 4.0, 3.0, 2.0, 0.5, 0.2])
    assert sequencing.lowest_from(vdd, measure <= 1.0, measure, 1.0) == pytest.approx(0.3 + 0.1 / 1.5)


def test_sweep_that_never_passes_fails():
    with pytest.raises(ValueError, match="still failing"):
        sequencing.passes_from(supply_sweep(threshold=3.0))


def test_quiet_supply_of_the_output_junction():
    sweep = supply_sweep()
    exact = 0.04 * math.log(136)
    assert sequencing.quiet_from(sweep) == pytest.approx(exact, abs=3e-3)


def test_polarity_of_both_signs():
    sweep = supply_sweep()
    assert sequencing.polarity(sweep) == 1
    sweep.gain = -sweep.gain
    assert sequencing.polarity(sweep) == -1
    sweep.gain = sweep.gain * 1e-3
    with pytest.raises(ValueError):
        sequencing.polarity(sweep)


def test_garbled_or_short_sweep_file_fails(tmp_path):
    sweep = supply_sweep()
    lines = ["vdd_v iout_a gain_re gain_im"]
    lines += [f"{v:g} {i:g} {g.real:g} {g.imag:g}" for v, i, g in zip(sweep.vdd, sweep.iout, sweep.gain)]
    good = tmp_path / "good.txt"
    good.write_text("\n".join(lines) + "\n")
    assert sequencing.read_sweep(good).vdd.size == sequencing.POINTS
    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ValueError, match="supply points"):
        sequencing.read_sweep(short)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines[:10] + ["0.18 x 1 0"] + lines[11:]) + "\n")
    with pytest.raises(ValueError):
        sequencing.read_sweep(garbled)
    with pytest.raises(ValueError):
        sequencing.read_sweep(tmp_path / "absent.txt")


# ----------------------------------------------------------------------------
# Full scale and input range
# ----------------------------------------------------------------------------

def stretched_staircase(setting, fullscale=50e-9):
    """Staircase of the deck at one setting, with 1% THD exactly at fullscale."""
    tone_hz, window_s = full_scale.tone_of(setting)
    stretch = window_s / 2e-3
    levels = [15e-9, 30e-9, 50e-9, 75e-9, 100e-9, 120e-9]
    corners_t, corners_v = [0.0, 3e-3 * stretch], [0.0, 0.0]
    for k, level in enumerate(levels):
        start = (3e-3 + 5e-3 * k) * stretch
        corners_t += [start + 1e-3 * stretch, start + 5e-3 * stretch]
        corners_v += [level, level]
    t = np.unique(np.concatenate([np.arange(0, corners_t[-1], 1 / tone_hz / 300), corners_t]))
    envelope = np.interp(t, corners_t, corners_v)
    u = 0.01 / (0.25 - 0.0075)
    tone = envelope * np.sin(2 * np.pi * tone_hz * t)
    return t, tone + u / fullscale ** 2 * tone ** 3, envelope


def test_tone_and_window_of_each_setting():
    assert full_scale.tone_of(100) == (pytest.approx(312.5), pytest.approx(6.4e-3))
    assert full_scale.tone_of(320) == (pytest.approx(1000.0), pytest.approx(2e-3))
    assert full_scale.tone_of(1000) == (pytest.approx(3125.0), pytest.approx(2e-3))


@pytest.mark.parametrize("setting, fullscale", [(100, 50e-9), (1000, 40e-9)])
def test_full_scale_at_the_setting_tone(setting, fullscale):
    stairs = analyse(*stretched_staircase(setting, fullscale), *full_scale.tone_of(setting))
    assert stairs.fullscale == pytest.approx(fullscale, rel=0.02)


def test_full_scale_window_longer_than_the_steps_fails():
    t, output, envelope = stretched_staircase(100)
    with pytest.raises(ValueError, match="shorter than"):
        analyse(t, output, envelope, 312.5, 20e-3)


def test_tuning_current_read_from_an_operating_point(tmp_path):
    text = ["Title: tuning", "Plotname: Operating Point", "No. Variables: 2", "No. Points: 1",
            "Variables:", "\t0\tv(itune)\tvoltage", "\t1\ti(vpm)\tcurrent",
            "Values:", " 0\t0.55", "\t-3.49e-08"]
    path = tmp_path / "op_100.raw"
    path.write_text("\n".join(text) + "\n")
    assert full_scale.tuning_current(path) == pytest.approx(-34.9e-9)
    path.write_text("\n".join(text[:6] + text[7:9]).replace("No. Variables: 2", "No. Variables: 1") + "\n")
    with pytest.raises(ValueError):
        full_scale.tuning_current(path)


def dc_staircase(setting, direction, reach_a, stairs=8, step_a=16e-9):
    lead, hold = 8e-3, 16e-3
    t = np.arange(0.0, lead + stairs * hold + 1e-9, 4e-6)
    step = np.clip(np.floor((t - lead) / hold) + 1, 0, stairs)
    step[t <= lead] = 0
    level = direction * step_a * step
    tones = sum(2e-9 * np.sin(2 * np.pi * f * t) for f in input_range.TONES_HZ[setting])
    shift = direction * np.maximum(np.abs(level) - reach_a, 0.0)
    return t, 0.01e-9 + shift + tones, level


@pytest.mark.parametrize("sign, direction", [("pos", 1), ("neg", -1)])
def test_input_range_signed_at_the_setting_tones(sign, direction):
    stairs = input_range.judged(*dc_staircase(320, direction, 86e-9), 320, sign)
    stripped, _, held, _ = input_range.ranges(stairs, sign)
    assert stripped == pytest.approx(direction * 87e-9, abs=1e-12)
    assert held == pytest.approx(stripped)


def test_input_range_refuses_the_other_sign_or_other_tones():
    record = dc_staircase(320, -1, 86e-9)
    with pytest.raises(ValueError, match="other sign"):
        input_range.judged(*record, 320, "pos")
    with pytest.raises(ValueError):
        input_range.judged(*record, 1000, "neg")


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def test_tables_without_runs_record_every_failure(tmp_path):
    out = tmp_path / "tables"
    assert datasheet.tables(tmp_path / "runs", out) == 1
    for name in ("power_down.txt", "tuning_held.txt", "sequencing.txt", "sequencing_limits.txt",
                 "pin_currents.txt", "input_range.txt", "reference.txt", "reference_moves.txt"):
        text = (out / name).read_text()
        assert text.startswith("# generated by sweeps/datasheet.py")
        if name != "input_range.txt":
            assert "failed: " in text


def test_run_missing_its_folder_fails(tmp_path):
    (tmp_path / "full_scale-tt.log").write_text("full_scale tt: ok\nexit 0\n")
    run = datasheet.Run(tmp_path, "full_scale-tt", "full_scale", "tt")
    assert "no run folder" in run.failure
    with pytest.raises(datasheet.RunFailed):
        run.figures("fullscale_320_na")


def test_sequencing_curves_by_corner_and_garbled_row():
    rows = [{"corner": "tt", "vdd_v": "0.00", "iout_ua": "-136.07", "gain_320_db": "5.96", "note": ""},
            {"corner": "slow", "vdd_v": "0.00", "iout_ua": "-50.26", "gain_320_db": "6.1", "note": ""},
            {"corner": "tt", "vdd_v": "0.02", "iout_ua": "-85.31", "gain_320_db": "4.1", "note": ""},
            {"corner": "fast", "vdd_v": "-", "iout_ua": "-", "gain_320_db": "-", "note": "failed: x"}]
    curves = datasheet.sequencing_curves(rows)
    assert sorted(curves) == ["slow", "tt"]
    assert curves["tt"][1].tolist() == pytest.approx([-136.07, -85.31])
    rows[2]["gain_320_db"] = "-"
    with pytest.raises(SystemExit):
        datasheet.sequencing_curves(rows)

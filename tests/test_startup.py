# ----------------------------------------------------------------------------
# test_startup.py    start-up judged on known waveforms
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from leapfrog.startup import judge_start

TONE_START = 20e-3
TONE_HZ = 4e3
TONE_A = 10e-9
TAU = 1e-3
KICK = 50e-9


def record(idle=0.0, tone_gain=1.0, kick=KICK, tau=TAU, end=24e-3, step=2e-6):
    """A settling tail from the ramp, an idle level and a tone from 20 ms."""
    t = np.arange(0.0, end + step / 2, step)
    output = idle + kick * np.exp(-t / tau)
    tone = t >= TONE_START
    output[tone] += tone_gain * TONE_A * np.sin(2 * np.pi * TONE_HZ * (t[tone] - TONE_START))
    return t, output


def test_settle_time_of_a_known_tail():
    start = judge_start(*record(), TONE_START, TONE_HZ, TONE_A)
    assert start.started
    assert start.settle_s == pytest.approx(TAU * np.log(KICK / 1e-9), rel=1e-3)
    assert start.tone_db == pytest.approx(0.0, abs=0.01)


def test_dead_filter_fails():
    start = judge_start(*record(tone_gain=1e-3), TONE_START, TONE_HZ, TONE_A)
    assert not start.started
    assert "tone" in start.reason


def test_tone_at_half_or_twice_fails():
    for gain in (0.5, 2.0):
        start = judge_start(*record(tone_gain=gain), TONE_START, TONE_HZ, TONE_A)
        assert not start.started
        assert start.tone_db == pytest.approx(20 * np.log10(gain), abs=0.05)


def test_railed_idle_output_fails_in_both_signs():
    for idle in (170e-9, -170e-9):
        start = judge_start(*record(idle=idle), TONE_START, TONE_HZ, TONE_A)
        assert not start.started
        assert "idle output" in start.reason
        assert start.idle == pytest.approx(idle, rel=1e-3)


def test_unsettled_output_fails():
    t, output = record()
    output += 3e-9 / 1e-3 * (t - 19e-3)
    start = judge_start(t, output, TONE_START, TONE_HZ, TONE_A)
    assert not start.started
    assert "not settled" in start.reason


def test_slow_tail_fails_on_its_idle_level():
    start = judge_start(*record(tau=10e-3), TONE_START, TONE_HZ, TONE_A)
    assert not start.started
    assert "idle output" in start.reason


def test_short_or_garbled_record_fails():
    t, output = record(end=20.5e-3)
    with pytest.raises(ValueError):
        judge_start(t, output, TONE_START, TONE_HZ, TONE_A)
    t, output = record()
    with pytest.raises(ValueError):
        judge_start(t, output[:-1], TONE_START, TONE_HZ, TONE_A)
    output[100] = np.nan
    with pytest.raises(ValueError):
        judge_start(t, output, TONE_START, TONE_HZ, TONE_A)

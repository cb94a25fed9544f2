# ----------------------------------------------------------------------------
# test_staircase.py    full scale and idle output from a tone staircase
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from leapfrog.staircase import analyse, plateaus, swing_at

LEVELS = [15e-9, 30e-9, 50e-9, 75e-9, 100e-9, 140e-9]
FULLSCALE = 60e-9
IDLE = -1.3e-9


def staircase(levels=LEVELS, idle=IDLE, gain=0.9):
    """Envelope and a cubic output whose THD is exactly 1% at FULLSCALE."""
    corners_t, corners_v = [0.0, 3e-3], [0.0, 0.0]
    for k, level in enumerate(levels):
        start = 3e-3 + 5e-3 * k
        corners_t += [start + 1e-3, start + 5e-3]
        corners_v += [level, level]
    t = np.unique(np.concatenate([np.arange(0, corners_t[-1], 3.7e-6), corners_t]))
    envelope = np.interp(t, corners_t, corners_v)

    # third harmonic over fundamental is u/4 / (1 + 3u/4) with u = c A^2
    u = 0.01 / (0.25 - 0.0075)
    c = u / FULLSCALE ** 2
    tone = envelope * np.sin(2 * np.pi * 1e3 * t)
    output = idle + gain * (tone + c * tone ** 3)
    return t, output, envelope


def test_fullscale_and_idle():
    stairs = analyse(*staircase())
    assert stairs.fullscale == pytest.approx(FULLSCALE, rel=0.02)
    assert stairs.idle == pytest.approx(IDLE, rel=1e-6)
    # 0.9 gain with the cubic's own fundamental gain of 1 + 3u/4 at full scale
    assert stairs.fullscale_output == pytest.approx(0.9 * FULLSCALE * 1.03093, rel=0.02)
    assert np.all(np.diff(stairs.thd) > 0)


def test_plateaus_in_time_order():
    t, _, envelope = staircase(levels=[40e-9, 20e-9, 80e-9])
    levels = [level for level, _, _ in plateaus(t, envelope)]
    assert levels == pytest.approx([0.0, 40e-9, 20e-9, 80e-9])


def test_sign_of_idle_kept():
    stairs = analyse(*staircase(idle=+2e-9))
    assert stairs.idle == pytest.approx(2e-9, rel=1e-6)


def test_no_lead_in_fails():
    t, output, envelope = staircase()
    quiet = t < 3.5e-3
    with pytest.raises(ValueError):
        analyse(t[~quiet], output[~quiet], envelope[~quiet])


def test_never_distorted_fails():
    t, output, envelope = staircase(levels=[5e-9, 10e-9, 15e-9])
    with pytest.raises(ValueError):
        analyse(t, output, envelope)


def test_garbled_lengths_fail():
    t, output, envelope = staircase()
    with pytest.raises(ValueError):
        analyse(t, output[:-5], envelope)


def test_swing_at_step_and_between():
    t, _, envelope = staircase()
    node = 0.45 + 2e6 * envelope * np.sin(2 * np.pi * 1e3 * t)
    assert swing_at(t, node, envelope, 50e-9) == pytest.approx(0.1, rel=1e-3)
    between = swing_at(t, node, envelope, 60e-9)
    assert 0.1 < between < 0.15


def test_swing_outside_steps_fails():
    t, _, envelope = staircase()
    node = 0.45 + 2e6 * envelope * np.sin(2 * np.pi * 1e3 * t)
    with pytest.raises(ValueError):
        swing_at(t, node, envelope, 200e-9)

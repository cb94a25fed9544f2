# ----------------------------------------------------------------------------
# test_measure.py    known-answer tests of the measurement library
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest
from scipy.optimize import brentq

from leapfrog import measure

F0 = 1e3


def uneven_time(stop, points, seed=7):
    """Strictly increasing time points with steps that vary by ten to one."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.1, 1.0, points)
    return np.concatenate(([0.0], np.cumsum(steps) / np.sum(steps) * stop))


def highpass_first(f, fc):
    s = 1j * f / fc
    return s / (s + 1)


def highpass_butterworth(f, fc):
    s = 1j * f / fc
    return s**2 / (s**2 + math.sqrt(2) * s + 1)


# ----------------------------------------------------------------------------
# db
# ----------------------------------------------------------------------------

def test_db_of_ratios():
    assert measure.db(10.0) == pytest.approx(20.0)
    assert measure.db(-0.1) == pytest.approx(-20.0)
    assert measure.db(1j * 2.0) == pytest.approx(20 * math.log10(2))


# ----------------------------------------------------------------------------
# tone_amplitude and thd
# ----------------------------------------------------------------------------

def test_tone_amplitude_uneven_steps():
    t = uneven_time(10.37e-3, 4000)
    x = 0.05 + 0.3 * np.sin(2 * np.pi * F0 * t + 0.4)
    assert measure.tone_amplitude(t, x, F0) == pytest.approx(0.3, rel=1e-4)


def test_tone_amplitude_uses_last_periods():
    t = uneven_time(10e-3, 4000)
    x = np.where(t < 5e-3, 1.0, 0.2) * np.sin(2 * np.pi * F0 * t)
    assert measure.tone_amplitude(t, x, F0, periods=4) == pytest.approx(0.2, rel=1e-4)


def test_thd_two_harmonics():
    t = uneven_time(8e-3, 4000)
    x = (np.sin(2 * np.pi * F0 * t)
         + 0.003 * np.cos(2 * np.pi * 2 * F0 * t)
         + 0.004 * np.sin(2 * np.pi * 3 * F0 * t))
    assert measure.thd(t, x, F0) == pytest.approx(0.005, rel=1e-3)


def test_thd_counts_orders_up_to_harmonics():
    t = uneven_time(8e-3, 6000)
    x = 2.0 * np.sin(2 * np.pi * F0 * t) + 0.02 * np.sin(2 * np.pi * 6 * F0 * t)
    assert measure.thd(t, x, F0, harmonics=5) < 1e-5
    assert measure.thd(t, x, F0, harmonics=6) == pytest.approx(0.01, rel=1e-3)


def test_thd_pure_tone_with_offset():
    t = uneven_time(5e-3, 3000)
    x = 0.9 + 0.1 * np.sin(2 * np.pi * F0 * t)
    assert measure.thd(t, x, F0) < 1e-5


@pytest.mark.parametrize("function", [measure.tone_amplitude, measure.thd])
def test_tone_rejects_bad_input(function):
    t = np.linspace(0, 5e-3, 500)
    x = np.sin(2 * np.pi * F0 * t)
    with pytest.raises(ValueError):
        function(t[:40], x[:40], F0)
    with pytest.raises(ValueError):
        function(t[::-1], x, F0)
    with pytest.raises(ValueError):
        function(t, np.where(t > 2e-3, np.nan, x), F0)
    with pytest.raises(ValueError):
        function(t, x, F0, periods=6)


# ----------------------------------------------------------------------------
# level_at_thd
# ----------------------------------------------------------------------------

def test_level_at_thd_power_law_both_orders():
    levels = np.array([0.5, 1.0, 2.0, 4.0, 8.0])
    values = 1e-3 * levels**2
    expected = math.sqrt(10.0)
    assert measure.level_at_thd(levels, values) == pytest.approx(expected, rel=1e-9)
    assert measure.level_at_thd(levels[::-1], values[::-1]) == pytest.approx(expected, rel=1e-9)


def test_level_at_thd_first_rise():
    levels = [1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.001, 0.02, 0.005, 0.03, 0.04]
    level = measure.level_at_thd(levels, values)
    assert 1.0 < level < 2.0


def test_level_at_thd_not_bracketed():
    with pytest.raises(ValueError):
        measure.level_at_thd([1, 2, 3], [1e-4, 2e-3, 5e-3])
    with pytest.raises(ValueError):
        measure.level_at_thd([1, 2, 3], [0.02, 0.03, 0.05])
    with pytest.raises(ValueError):
        measure.level_at_thd([1, 2, 3], [1e-3, np.nan, 0.05])


# ----------------------------------------------------------------------------
# cutoff_hz and gain_db_at
# ----------------------------------------------------------------------------

FREQUENCY = np.logspace(1, 6, 101)


@pytest.mark.parametrize("response", [highpass_first, highpass_butterworth])
def test_cutoff_known_highpass(response):
    h = 0.5 * response(FREQUENCY, 1234.0)
    assert measure.cutoff_hz(FREQUENCY, h) == pytest.approx(1234.0, rel=2e-3)
    assert measure.cutoff_hz(FREQUENCY, np.abs(h)) == pytest.approx(1234.0, rel=2e-3)


def test_cutoff_takes_highest_crossing():
    f = np.logspace(0, 5, 201)
    h = highpass_butterworth(f, 2000.0) + (f < 3.0) * 0.9
    assert measure.cutoff_hz(f, h) == pytest.approx(2000.0, rel=2e-3)


def test_cutoff_passband_under_a_parasitic_rolloff():
    # A parasitic pole at 50 times the cutoff lowers the gain at the top of
    # the sweep by more than 3 dB; the passband is the plateau below it.
    f = np.logspace(1, 6, 401)
    h = highpass_butterworth(f, 1000.0) / (1 + 1j * f / 50e3)
    assert measure.cutoff_hz(f, h) == pytest.approx(1000.0, rel=5e-3)


def test_cutoff_rejects_missing_crossing():
    with pytest.raises(ValueError):
        measure.cutoff_hz(FREQUENCY, highpass_butterworth(FREQUENCY, 1.0))
    lowpass = 1 / (1 + 1j * FREQUENCY / 1e3)
    with pytest.raises(ValueError):
        measure.cutoff_hz(FREQUENCY, lowpass)
    with pytest.raises(ValueError):
        measure.cutoff_hz(FREQUENCY[::-1], highpass_first(FREQUENCY, 1e3))


# the slow corner's 320 Hz setting, swept as the tuning bench sweeps it
SLOW_320_HZ = 220.8


def bench_sweep(stop):
    return np.logspace(math.log10(5.0), math.log10(stop), int(round(40 * math.log10(stop / 5.0))) + 1)


@pytest.mark.parametrize("sign", [1, -1])
def test_cutoff_of_the_whole_sweep(sign):
    f = bench_sweep(50e3)
    h = sign * 1.006 * highpass_butterworth(f, SLOW_320_HZ)
    assert measure.cutoff_hz(f, h) == pytest.approx(SLOW_320_HZ, rel=1e-3)


@pytest.mark.parametrize("stop", [300.0, 500.0, 1000.0])
def test_cutoff_refuses_a_sweep_cut_short(stop):
    f = bench_sweep(stop)
    with pytest.raises(ValueError, match="still rises"):
        measure.cutoff_hz(f, highpass_butterworth(f, SLOW_320_HZ))


def test_cutoff_rise_threshold():
    # a ramp of the gain over the top fifth of a decade alone
    f = np.logspace(1, 5, 161)
    flat = highpass_butterworth(f, 100.0)
    ramp = np.clip(5 * np.log10(f / 1e5) + 1, 0, None)
    assert measure.cutoff_hz(f, flat * 10 ** (0.005 * ramp / 20)) == pytest.approx(100.0, rel=1e-3)
    with pytest.raises(ValueError, match="still rises"):
        measure.cutoff_hz(f, flat * 10 ** (0.02 * ramp / 20))
    with pytest.raises(ValueError, match="fifth of a decade"):
        measure.cutoff_hz(f[-5:], flat[-5:])


def test_gain_db_at_known_points():
    h = highpass_first(FREQUENCY, 1e3)
    assert measure.gain_db_at(FREQUENCY, h, 1e3) == pytest.approx(-10 * math.log10(2), abs=0.01)
    assert measure.gain_db_at(FREQUENCY, h, 1e4) == pytest.approx(
        20 * math.log10(10 / math.sqrt(101)), abs=0.005)
    butterworth = highpass_butterworth(FREQUENCY, 1e3)
    assert measure.gain_db_at(FREQUENCY, butterworth, 250.0) == pytest.approx(
        -10 * math.log10(1 + 4.0**4), abs=0.02)
    with pytest.raises(ValueError):
        measure.gain_db_at(FREQUENCY, h, 5.0)


# ----------------------------------------------------------------------------
# integrated_noise
# ----------------------------------------------------------------------------

def test_integrated_white_noise():
    f = np.logspace(0, 6, 61)
    density = np.full_like(f, 2e-9)
    expected = 2e-9 * math.sqrt(10e3 - 20.0)
    assert measure.integrated_noise(f, density, 20.0, 10e3) == pytest.approx(expected, rel=1e-9)


def test_integrated_noise_interpolates_ends():
    f = np.linspace(0, 1000, 11)
    density = np.sqrt(3e-12 * f)
    expected = math.sqrt(3e-12 * (875.0**2 - 125.0**2) / 2)
    assert measure.integrated_noise(f, density, 125.0, 875.0) == pytest.approx(expected, rel=1e-9)


def test_integrated_noise_rejects_band():
    f = np.logspace(1, 4, 31)
    density = np.ones_like(f)
    with pytest.raises(ValueError):
        measure.integrated_noise(f, density, 5.0, 1e3)
    with pytest.raises(ValueError):
        measure.integrated_noise(f, density, 1e3, 100.0)
    with pytest.raises(ValueError):
        measure.integrated_noise(f, np.where(f > 100, np.nan, density), 20.0, 1e3)


# ----------------------------------------------------------------------------
# settle_time
# ----------------------------------------------------------------------------

def test_settle_first_order_rising_and_falling():
    tau = 1e-3
    t = uneven_time(20e-3, 20000)
    expected = tau * math.log(100.0)
    rising = 1.0 - np.exp(-t / tau)
    assert measure.settle_time(t, rising, 0.01, final=1.0) == pytest.approx(expected, rel=1e-4)
    falling = 2.0 + np.exp(-t / tau)
    assert measure.settle_time(t, falling, 0.01, final=2.0) == pytest.approx(expected, rel=1e-4)


def test_settle_final_defaults_to_last_sample():
    t = np.linspace(0, 10, 1001)
    y = np.where(t < 3.0, 5.0, 1.0)
    assert measure.settle_time(t, y, 0.5) == pytest.approx(3.0, abs=0.01)


def test_settle_never_outside_and_still_outside():
    t = np.linspace(0, 1, 101)
    assert measure.settle_time(t, 1.0 + 1e-3 * t, 0.01, final=1.0) == 0.0
    with pytest.raises(ValueError):
        measure.settle_time(t, 1.0 - np.exp(-t), 0.01, final=1.0)


# ----------------------------------------------------------------------------
# phase_margin_deg
# ----------------------------------------------------------------------------

def two_pole_loop(f, gain, pole1, pole2):
    return gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2))


def test_phase_margin_two_pole():
    gain, pole1, pole2 = 100.0, 10.0, 1e3
    crossing = brentq(lambda x: abs(two_pole_loop(x, gain, pole1, pole2)) - 1, pole1, 1e6)
    expected = 180 - math.degrees(math.atan(crossing / pole1) + math.atan(crossing / pole2))
    assert 45 < expected < 60
    f = np.logspace(-1, 6, 351)
    margin = measure.phase_margin_deg(f, two_pole_loop(f, gain, pole1, pole2))
    assert margin == pytest.approx(expected, abs=0.2)


def test_phase_margin_three_pole_unstable():
    f = np.logspace(-1, 6, 701)
    loop = two_pole_loop(f, 1000.0, 10.0, 200.0) / (1 + 1j * f / 300.0)

    def phase_at(x):
        return -math.degrees(math.atan(x / 10) + math.atan(x / 200) + math.atan(x / 300))

    def magnitude(x):
        return abs(two_pole_loop(x, 1000.0, 10.0, 200.0) / (1 + 1j * x / 300.0)) - 1

    expected = 180 + phase_at(brentq(magnitude, 10, 1e5))
    assert expected < 0
    assert measure.phase_margin_deg(f, loop) == pytest.approx(expected, abs=0.3)


def test_phase_margin_rejects_no_crossing():
    f = np.logspace(0, 3, 31)
    with pytest.raises(ValueError):
        measure.phase_margin_deg(f, two_pole_loop(f, 0.5, 10.0, 100.0))


# ----------------------------------------------------------------------------
# worst
# ----------------------------------------------------------------------------

def test_worst_both_orders():
    assert measure.worst([3.0, 1.0, 2.0]) == 1.0
    assert measure.worst([1.0, 3.0, 2.0][::-1]) == 1.0
    assert measure.worst([3.0, 1.0, 2.0], smallest=False) == 3.0
    assert measure.worst([1.0, 2.0, 3.0], smallest=False) == 3.0


def test_worst_rejects_empty_and_nan():
    with pytest.raises(ValueError):
        measure.worst([])
    with pytest.raises(ValueError):
        measure.worst([1.0, float("nan")])


# ----------------------------------------------------------------------------
# tone_phasor
# ----------------------------------------------------------------------------

def test_tone_phasor_known_amplitude_and_phase():
    t = np.linspace(0, 10e-3, 4001)
    x = 3e-9 * np.cos(2 * np.pi * 1e3 * t + 0.4) + 2e-9 + 1e-7 * t
    phasor = measure.tone_phasor(t, x, 1e3, 4e-3, 10e-3)
    assert abs(phasor) == pytest.approx(3e-9, rel=1e-6)
    assert np.angle(phasor) == pytest.approx(0.4, abs=1e-6)
    sine = measure.tone_phasor(t, 5e-9 * np.sin(2 * np.pi * 1e3 * t), 1e3, 0, 10e-3)
    assert sine == pytest.approx(-5e-9j, abs=1e-15)
    assert measure.tone_phasor(t, -x, 1e3, 4e-3, 10e-3) == pytest.approx(-phasor, rel=1e-9)


def test_tone_phasor_refuses_a_short_window():
    t = np.linspace(0, 10e-3, 4001)
    x = np.sin(2 * np.pi * 1e3 * t)
    with pytest.raises(ValueError):
        measure.tone_phasor(t, x, 1e3, 5e-3, 5.5e-3)
    with pytest.raises(ValueError):
        measure.tone_phasor(t, x[:-1], 1e3, 0, 10e-3)
    with pytest.raises(ValueError):
        measure.tone_phasor(t, np.where(t > 5e-3, np.nan, x), 1e3, 0, 10e-3)


# ----------------------------------------------------------------------------
# Falling crossing
# ----------------------------------------------------------------------------

def test_falling_crossing_of_an_integrator():
    f = np.logspace(1, 5, 161)
    unity = 398.0
    assert measure.falling_crossing(f, unity / f, 1.0) == pytest.approx(unity, rel=1e-9)
    assert measure.falling_crossing(f, 2 * unity / f, 1.0) == pytest.approx(2 * unity, rel=1e-9)


def test_falling_crossing_takes_the_first_fall():
    f = np.logspace(1, 4, 61)
    magnitude = np.where(f < 1e3, 100 / f, 10 * (f / 1e3) ** 2 / 10 * 0.5)
    assert measure.falling_crossing(f, magnitude, 1.0) == pytest.approx(100.0, rel=1e-6)


def test_falling_crossing_rejects_bad_input():
    f = np.logspace(1, 3, 21)
    with pytest.raises(ValueError):
        measure.falling_crossing(f, 1e6 / f, 1.0)
    with pytest.raises(ValueError):
        measure.falling_crossing(f, 100 / f[:-1], 1.0)
    with pytest.raises(ValueError):
        measure.falling_crossing(f, np.full(f.size, np.nan), 1.0)

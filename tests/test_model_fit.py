# ----------------------------------------------------------------------------
# test_model_fit.py    model parameter fits on signals with known answers
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from leapfrog.model import (distortion, fit_tuning, level_at_distortion, limit_order,
                            output_limit, diode_bias, pole_share, ratio, soft_limit,
                            worst_error_pct)

THERMAL_VOLTAGE = 0.025852


# ----------------------------------------------------------------------------
# Ratios and the worst error
# ----------------------------------------------------------------------------

def test_ratio():
    assert ratio(6.0, 3.0) == 2.0
    assert ratio(3.0, 6.0) == 0.5
    with pytest.raises(ValueError):
        ratio(1.0, 0.0)
    with pytest.raises(ValueError):
        ratio(float("nan"), 1.0)


def test_worst_error_in_both_orders():
    reference = {100: 100.0, 320: 300.0}
    assert worst_error_pct({100: 105.0, 320: 297.0}, reference) == pytest.approx(5.0)
    assert worst_error_pct({100: 99.0, 320: 315.0}, reference) == pytest.approx(5.0)
    assert worst_error_pct({100: 90.0, 320: 300.0}, reference) == pytest.approx(10.0)


def test_worst_error_refuses_bad_figures():
    with pytest.raises(ValueError):
        worst_error_pct({100: 1.0}, {100: 1.0, 320: 1.0})
    with pytest.raises(ValueError):
        worst_error_pct({100: -1.0}, {100: 1.0})
    with pytest.raises(ValueError):
        worst_error_pct({}, {})


# ----------------------------------------------------------------------------
# Swing at 1% THD
# ----------------------------------------------------------------------------

SWEEP = np.linspace(-0.4, 0.4, 401)


def test_tanh_limiter_reaches_one_percent_at_its_swing():
    # the model's own limiter: 1% THD at an argument of 0.3517
    limit = 0.12 / 0.3517
    current = 2e-7 * limit * np.tanh(SWEEP / limit)
    assert distortion(SWEEP, current, 0.12) == pytest.approx(0.01, rel=0.02)
    assert level_at_distortion(SWEEP, current, 0.01) == pytest.approx(0.12, rel=0.01)


def test_cubic_transfer_swing():
    # y = v - c v^3 gives HD3 of c A^2 / (4 - 3 c A^2)
    c = 2.0
    expected = math.sqrt(4 * 0.01 / (c * (1 + 3 * 0.01)))
    assert level_at_distortion(SWEEP, SWEEP - c * SWEEP ** 3, 0.01) == pytest.approx(expected, rel=0.01)


def test_swing_refuses_bad_transfers():
    with pytest.raises(ValueError):
        level_at_distortion(SWEEP, 3e-7 * SWEEP, 0.01)
    with pytest.raises(ValueError):
        level_at_distortion(SWEEP[::-1], np.tanh(SWEEP), 0.01)
    garbled = np.tanh(SWEEP)
    garbled[10] = np.nan
    with pytest.raises(ValueError):
        level_at_distortion(SWEEP, garbled, 0.01)
    with pytest.raises(ValueError):
        distortion(SWEEP, np.tanh(SWEEP), 0.5)


# ----------------------------------------------------------------------------
# Tuning law
# ----------------------------------------------------------------------------

def tuning_points(rf, ns, gain_unit, offset=0.0, quad=0.0):
    currents = np.array([0.0, -60e-9, -40e-9, -20e-9, 20e-9, 40e-9, 60e-9])
    differences = -currents * rf + offset
    gains = gain_unit * np.exp(-differences / (ns * THERMAL_VOLTAGE) - quad * differences ** 2)
    return currents, differences, gains


def test_tuning_fit_recovers_slope_and_resistor():
    currents, differences, gains = tuning_points(1.34e6, 1.6, 2e-7, offset=0.001)
    ns, quad, rf, scale = fit_tuning(currents, differences, gains, THERMAL_VOLTAGE)
    assert ns == pytest.approx(1.6, rel=1e-6)
    assert quad == pytest.approx(0.0, abs=1e-6)
    assert rf == pytest.approx(1.34e6, rel=1e-6)
    assert scale == pytest.approx(math.exp(0.001 / (1.6 * THERMAL_VOLTAGE)), rel=1e-6)


def test_tuning_fit_recovers_the_square_term_with_its_sign():
    for quad in (11.0, -11.0):
        currents, differences, gains = tuning_points(1.34e6, 1.6, 2e-7, quad=quad)
        ns, fitted, rf, scale = fit_tuning(currents, differences, gains, THERMAL_VOLTAGE)
        assert ns == pytest.approx(1.6, rel=1e-6)
        assert fitted == pytest.approx(quad, rel=1e-4)
        assert scale == pytest.approx(1.0, rel=1e-6)


def test_tuning_fit_refuses_a_reversed_law():
    currents, differences, gains = tuning_points(1.04e6, 1.4, 2e-7)
    with pytest.raises(ValueError):
        fit_tuning(currents, differences, gains[::-1], THERMAL_VOLTAGE)
    with pytest.raises(ValueError):
        fit_tuning(currents, -differences, gains, THERMAL_VOLTAGE)
    with pytest.raises(ValueError):
        fit_tuning(currents[:2], differences[:2], gains[:2], THERMAL_VOLTAGE)


# ----------------------------------------------------------------------------
# Input diode and S node
# ----------------------------------------------------------------------------

def test_diode_bias_either_way():
    # conductance in units proportional to the current, 100 nA moved by 30 nA
    assert diode_bias(30e-9, 47e3, 61.1e3, 32.9e3) == pytest.approx(100e-9, rel=1e-6)
    assert diode_bias(30e-9, 47e3, 32.9e3, 61.1e3) == pytest.approx(100e-9, rel=1e-6)
    assert diode_bias(30e-9, 47e3, 54.05e3, 39.95e3) == pytest.approx(200e-9, rel=1e-6)


def test_diode_bias_refuses_a_diode_that_does_not_move():
    with pytest.raises(ValueError):
        diode_bias(30e-9, 47e3, 47e3, 47e3)
    with pytest.raises(ValueError):
        diode_bias(30e-9, 47e3, 50e3, 52e3)
    with pytest.raises(ValueError):
        diode_bias(0.0, 47e3, 61.1e3, 32.9e3)


def pole_at(current, bias, share, rest=50e3):
    """Pole of a node whose time constant is share * bias / current plus
    the constant rest of it, 1/(2 pi rest) at the standing current."""
    return rest / (share * bias / current + 1.0 - share)


def test_pole_share_known_answers():
    assert pole_share(30e-9, 100e-9, 50e3, pole_at(70e-9, 100e-9, 0.3)) == pytest.approx(0.3)
    assert pole_share(30e-9, 100e-9, 50e3, pole_at(70e-9, 100e-9, 0.6)) == pytest.approx(0.6)
    assert pole_share(60e-9, 200e-9, 50e3, pole_at(140e-9, 200e-9, 0.3)) == pytest.approx(0.3)
    assert pole_share(30e-9, 100e-9, 50e3, 50e3) == 0.0


def test_pole_share_refuses_a_pole_that_rises_or_a_shift_past_the_bias():
    with pytest.raises(ValueError):
        pole_share(30e-9, 100e-9, 50e3, 60e3)
    with pytest.raises(ValueError):
        pole_share(30e-9, 100e-9, 50e3, 10e3)
    with pytest.raises(ValueError):
        pole_share(100e-9, 100e-9, 50e3, 40e3)
    with pytest.raises(ValueError):
        pole_share(30e-9, 100e-9, float("nan"), 40e3)
    with pytest.raises(ValueError):
        pole_share(30e-9, -100e-9, 50e3, 40e3)


# ----------------------------------------------------------------------------
# Output limit
# ----------------------------------------------------------------------------

WIDE = np.linspace(-0.55, 0.55, 551)


def test_limit_of_an_unequal_clip_in_both_signs():
    current = 1e-6 + np.clip(2e-7 * WIDE, -60e-9, 80e-9)
    assert output_limit(WIDE, current) == pytest.approx((60e-9, 80e-9, 60e-9), rel=1e-3)
    current = 1e-6 + np.clip(2e-7 * WIDE, -80e-9, 60e-9)
    assert output_limit(WIDE, current) == pytest.approx((60e-9, 60e-9, 80e-9), rel=1e-3)
    inverted = 1e-6 - np.clip(2e-7 * WIDE, -60e-9, 80e-9)
    assert output_limit(WIDE, inverted) == pytest.approx((60e-9, 80e-9, 60e-9), rel=1e-3)


def test_limit_skips_a_side_that_keeps_rising():
    # rails at +80 nA, still rising at the negative end
    current = np.where(WIDE > 0, np.minimum(2e-7 * WIDE, 80e-9), 2e-7 * WIDE - 1e-6 * WIDE ** 2)
    limit, positive, negative = output_limit(WIDE, current)
    assert limit == pytest.approx(80e-9, rel=1e-3)
    assert negative > 80e-9


def test_limit_refuses_a_sweep_that_stays_linear():
    with pytest.raises(ValueError):
        output_limit(WIDE, 2e-7 * WIDE)
    with pytest.raises(ValueError):
        output_limit(WIDE[::-1], np.tanh(WIDE / 0.1))


def test_limit_order_round_trip():
    for order in (2.0, 3.5, 8.0):
        sweep = np.linspace(-1.2, 1.2, 2401)
        swing = level_at_distortion(sweep, soft_limit(sweep, order), 0.01)
        assert limit_order(swing) == pytest.approx(order, rel=1e-3)
    assert limit_order(0.5) < limit_order(0.8)
    with pytest.raises(ValueError):
        limit_order(1.5)

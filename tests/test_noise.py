# ----------------------------------------------------------------------------
# test_noise.py    block noise fits and separations on known densities
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from leapfrog.noise import added_density, fit_noise

F = np.logspace(1, np.log10(20e3), 34)


def density(white, flicker, slope, f=F):
    return np.sqrt(white ** 2 + flicker ** 2 * f ** -slope)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("slope", [0.84, 1.0, 1.2])
def test_fit_recovers_white_flicker_and_slope(slope):
    white, flicker, fitted_slope = fit_noise(F, density(4.4e-13, 5.5e-12, slope), 10, 20e3)
    assert white == pytest.approx(4.4e-13, rel=1e-3)
    assert flicker == pytest.approx(5.5e-12, rel=1e-3)
    assert fitted_slope == pytest.approx(slope, abs=1e-3)


def test_fit_tells_white_from_flicker_either_way():
    low_corner = fit_noise(F, density(1e-12, 1e-12, 1.0), 10, 20e3)
    high_corner = fit_noise(F, density(1e-13, 1e-11, 1.0), 10, 20e3)
    assert low_corner[0] == pytest.approx(1e-12, rel=1e-3)
    assert high_corner[0] == pytest.approx(1e-13, rel=1e-3)
    assert high_corner[1] == pytest.approx(1e-11, rel=1e-3)


def test_fit_of_a_white_density_has_no_flicker():
    white, flicker, _ = fit_noise(F, np.full(F.size, 2e-13), 10, 20e3)
    assert white == pytest.approx(2e-13, rel=1e-6)
    assert flicker < 1e-3 * white


def test_fit_uses_only_its_band():
    spectrum = density(4e-13, 5e-12, 0.9)
    spectrum[F > 10e3] *= 3.0
    white, flicker, slope = fit_noise(F, spectrum, 10, 9e3)
    assert white == pytest.approx(4e-13, rel=1e-3)
    assert slope == pytest.approx(0.9, abs=1e-3)


def test_fit_refuses_short_or_garbled_input():
    spectrum = density(4e-13, 5e-12, 0.9)
    with pytest.raises(ValueError):
        fit_noise(F, spectrum, 15e3, 20e3)
    with pytest.raises(ValueError):
        fit_noise(F[:-1], spectrum, 10, 20e3)
    garbled = spectrum.copy()
    garbled[5] = np.nan
    with pytest.raises(ValueError):
        fit_noise(F, garbled, 10, 20e3)
    garbled[5] = -1e-12
    with pytest.raises(ValueError):
        fit_noise(F, garbled, 10, 20e3)
    with pytest.raises(ValueError):
        fit_noise(F, np.zeros(F.size), 10, 20e3)


# ----------------------------------------------------------------------------
# Separation
# ----------------------------------------------------------------------------

def test_added_density_is_the_quadrature_difference():
    total = np.array([5.0, 10.0, 2.0])
    part = np.array([3.0, 6.0, 1.0])
    assert added_density(total, part) == pytest.approx([4.0, 8.0, np.sqrt(3.0)])


def test_added_density_refuses_a_part_above_the_total():
    with pytest.raises(ValueError):
        added_density(np.array([3.0, 6.0]), np.array([5.0, 1.0]))
    with pytest.raises(ValueError):
        added_density(np.array([5.0, 1.0]), np.array([3.0, 6.0]))
    with pytest.raises(ValueError):
        added_density(np.array([5.0, 1.0]), np.array([5.0, 0.5]))


def test_added_density_refuses_garbled_input():
    with pytest.raises(ValueError):
        added_density(np.array([5.0, 1.0]), np.array([3.0]))
    with pytest.raises(ValueError):
        added_density(np.array([5.0, np.inf]), np.array([3.0, 0.5]))
    with pytest.raises(ValueError):
        added_density(np.array([]), np.array([]))

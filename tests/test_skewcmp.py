"""Tests of the skew comparator bench's arithmetic (bench/skewcmp.py)."""
import numpy as np
import pytest

import skewcmp


def test_three_sigma_of_a_known_set():
    """Offsets of +-1 mV alternating have a sample sigma of sqrt(n / (n - 1)) mV."""
    values = np.array([1e-3, -1e-3] * 10)
    assert skewcmp.three_sigma(values) == pytest.approx(3e-3 * np.sqrt(20 / 19), rel=1e-9)


def test_three_sigma_ignores_the_mean():
    """A common shift of the set leaves its sigma alone."""
    values = np.array([0.5e-3, 1.5e-3, 2.5e-3, 3.5e-3])
    assert skewcmp.three_sigma(values) == pytest.approx(skewcmp.three_sigma(values - 2e-3))


@pytest.mark.parametrize("values", [[1e-3], [1e-3, float("nan")], [], [[1e-3, 2e-3]]])
def test_three_sigma_refuses_garbled_input(values):
    with pytest.raises(ValueError):
        skewcmp.three_sigma(values)


def comparators(thresholds):
    """sk of comparators that trip at THRESHOLDS: 1 when the trial lies below the trip point
    (B's held difference below A's copy)."""
    thresholds = np.asarray(thresholds, dtype=float)
    return lambda x: (np.asarray(x) < thresholds).astype(float)


def test_bisection_finds_known_thresholds():
    """Unequal thresholds of both signs come back within half a step of the resolution."""
    thresholds = np.array([3.3e-3, -7.1e-3, 0.2e-3, 12.9e-3, -15.2e-3])
    found = skewcmp.bisect(comparators(thresholds), span=0.016, steps=6,
                           count=thresholds.size)
    resolution = 2 * 0.016 / 2 ** 6
    assert np.all(np.abs(found - thresholds) <= resolution / 2 + 1e-12)


def test_bisection_with_more_steps_is_finer():
    thresholds = np.array([1.234e-3, -4.321e-3])
    found = skewcmp.bisect(comparators(thresholds), span=0.016, steps=12, count=2)
    assert np.all(np.abs(found - thresholds) < 1e-5)


def test_bisection_sign_is_not_swapped():
    """A comparator that reads 1 above its trip point (the wrong sign) runs to an end of the
    span, which the bisection refuses."""
    wrong = lambda x: (np.asarray(x) > 2e-3).astype(float)     # noqa: E731
    with pytest.raises(ValueError):
        skewcmp.bisect(wrong, span=0.016, steps=6, count=1)


def test_bisection_refuses_a_trip_outside_the_span():
    with pytest.raises(ValueError):
        skewcmp.bisect(comparators([0.02]), span=0.016, steps=6, count=1)


def test_bisect_step_refuses_a_garbled_decision():
    with pytest.raises(ValueError):
        skewcmp.bisect_step([0.0], [1.0], [0.5])
    with pytest.raises(ValueError):
        skewcmp.bisect_step([0.0, 0.0], [1.0], [1.0])


def test_read_bit_levels():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 0.7, 0.7])
    assert skewcmp.read_bit(t, v, 1.5, 0.7) == 1
    assert skewcmp.read_bit(t, v, 0.1, 0.7) == 0
    with pytest.raises(ValueError):
        skewcmp.read_bit(t, v, 0.5, 0.7)            # mid-level: no logic level
    with pytest.raises(ValueError):
        skewcmp.read_bit(t, v, 3.0, 0.7)            # outside the run


def test_slope_and_zero_of_a_known_line():
    """y = -11 (x - 0.3): slope -11, zero 0.3 (the sampler's sign: B late reads lower)."""
    x = np.array([-2.0, 0.0, 2.0])
    slope, zero = skewcmp.slope_and_zero(x, -11 * (x - 0.3))
    assert slope == pytest.approx(-11)
    assert zero == pytest.approx(0.3)
    with pytest.raises(ValueError):
        skewcmp.slope_and_zero(x, np.array([1.0, np.nan, 2.0]))


def test_held_trip_scales_the_trip_to_held_terms():
    """Held differences of 0.4 x the trial plus 1 mV: a trip at 5 mV of the inputs is 3 mV held."""
    trials = np.array([-8e-3, 4e-3, 6e-3, 5e-3])
    held = 0.4 * trials + 1e-3
    assert skewcmp.held_trip(trials, held, 5e-3) == pytest.approx(3e-3)

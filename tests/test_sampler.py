"""Tests of the sampler bench's fits (bench/sampler.py): the locking zero, Kpd and the phases."""
import numpy as np
import pytest

import sampler

KPD = 0.265                      # V/rad, a known slope
T_RING = 1 / 6e9


def sine_characteristic(zero, amplitude=KPD, n=72, start=0.05):
    """v(phase) = -amplitude sin(phase - zero) on n phases: falling zero at ZERO, slope -amplitude
    there, rising zero at ZERO + pi."""
    phase = sampler._wrap(start + np.arange(n) * 2 * np.pi / n)
    return phase, -amplitude * np.sin(phase - zero)


@pytest.mark.parametrize("zero", [0.4, -2.9, 3.0])
def test_locking_zero_on_sine(zero):
    """The falling zero and its slope come back within 1 mrad and 0.2 %, not the rising zero."""
    z, slope = sampler.locking_zero(*sine_characteristic(zero))
    assert abs(sampler._wrap(z - zero)) < 1e-3
    assert slope == pytest.approx(-KPD, rel=2e-3)


def test_locking_zero_scales_with_amplitude():
    """Twice the amplitude reads twice the slope."""
    _, slope = sampler.locking_zero(*sine_characteristic(0.4, amplitude=2 * KPD))
    assert slope == pytest.approx(-2 * KPD, rel=2e-3)


def two_zero_characteristic(first_slope, second_slope, n=181):
    """A periodic piecewise-linear characteristic with falling zeros at -1.5 and +1.0 rad of the
    given slopes, each straight for 0.6 rad on both sides."""
    a, b = -1.5, 1.0
    knots = [(a - 0.6, first_slope * -0.6), (a + 0.6, first_slope * 0.6),
             (b - 0.6, second_slope * -0.6), (b + 0.6, second_slope * 0.6)]
    kx = np.array([k[0] for k in knots])
    ky = np.array([k[1] for k in knots])
    kx = np.concatenate([kx - 2 * np.pi, kx, kx + 2 * np.pi])
    ky = np.tile(ky, 3)
    phase = sampler._wrap(0.013 + np.arange(n) * 2 * np.pi / n)
    return phase, np.interp(phase, kx, ky)


@pytest.mark.parametrize("slopes, zero", [((-1.0, -3.0), 1.0), ((-3.0, -1.0), -1.5)])
def test_locking_zero_takes_steepest(slopes, zero):
    """Of two falling zeros the steeper is taken, whichever comes first."""
    z, slope = sampler.locking_zero(*two_zero_characteristic(*slopes))
    assert z == pytest.approx(zero, abs=1e-6)
    assert slope == pytest.approx(min(slopes), rel=1e-6)


def test_negative_zeros():
    """A sine has exactly one falling zero, at its known phase."""
    phase, v = sine_characteristic(0.4)
    zeros = sampler.negative_zeros(phase, v)
    assert len(zeros) == 1 and zeros[0] == pytest.approx(0.4, abs=2e-3)


@pytest.mark.parametrize("garble", ["short", "shape", "nan", "flat"])
def test_locking_zero_garbled_fails(garble):
    """Too few samples, mismatched arrays, a NaN or a characteristic with no falling zero raise."""
    phase, v = sine_characteristic(0.4)
    if garble == "short":
        phase, v = phase[:5], v[:5]
    elif garble == "shape":
        v = v[:-1]
    elif garble == "nan":
        v = v.copy()
        v[3] = np.nan
    else:
        v = np.full_like(phase, 0.01)
    with pytest.raises(ValueError):
        sampler.locking_zero(phase, v)


def test_phases_at_edges_sign():
    """A clock edge 20 ps after the ring's crossing reads +2 pi x 20 / 166.7 = 0.754 rad (the
    crossing leads), 20 ps before it -0.754 rad, with the ring period beside it."""
    ring = 0.1e-9 + np.arange(40) * T_RING
    edges = np.array([ring[10] + 20e-12, ring[20] - 20e-12])
    phase, period = sampler.phases_at_edges(edges, ring)
    assert phase == pytest.approx([2 * np.pi * 20e-12 / T_RING, -2 * np.pi * 20e-12 / T_RING],
                                  abs=1e-9)
    assert period == pytest.approx([T_RING, T_RING], rel=1e-9)


@pytest.mark.parametrize("garble", ["before", "after", "order", "few"])
def test_phases_at_edges_garbled_fails(garble):
    """An edge outside the ring's crossings, crossings out of order or too few raise."""
    ring = 0.1e-9 + np.arange(40) * T_RING
    edges = np.array([ring[10] + 20e-12])
    if garble == "before":
        edges = np.array([0.05e-9])
    elif garble == "after":
        edges = np.array([ring[-1] + 1e-12])
    elif garble == "order":
        ring = ring[::-1]
    else:
        ring = ring[:2]
    with pytest.raises(ValueError):
        sampler.phases_at_edges(edges, ring)


def test_held_offsets_over_the_slope():
    """A held offset of +3 mV at Kpd 0.3 V/rad and 6 GHz is 10 mrad, 0.265 ps, from the nominal's."""
    omega = 2 * np.pi * 6e9
    volts, seconds = sampler.held_offsets([0.053, 0.047], 0.050, 0.3, omega)
    assert volts == pytest.approx([0.003, -0.003])
    assert seconds[0] == pytest.approx(0.003 / 0.3 / omega)
    assert seconds[1] == pytest.approx(-seconds[0])


@pytest.mark.parametrize("held, nominal, kpd", [([np.nan], 0.0, 0.3), ([0.0], np.nan, 0.3),
                                                ([0.0], 0.0, 0.0), ([0.0], 0.0, -0.2)])
def test_held_offsets_garbled_fails(held, nominal, kpd):
    """A NaN, or a slope that is not positive, raises."""
    with pytest.raises(ValueError):
        sampler.held_offsets(held, nominal, kpd, 2 * np.pi * 6e9)

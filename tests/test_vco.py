"""Tests of the oscillator bench's figures (bench/vco.py) on tables of frequencies."""
import numpy as np
import pytest

import vco

GHZ = 1e9
MIDS = np.array([6.6, 6.3, 6.0, 5.7, 4.0])      # band 4 does not reach 5 to 7 GHz


def bands(reach_up):
    """Frequencies at pre_lo, mid-range and pre_hi: each band 0.2 GHz below its mid at the
    bottom and REACH_UP above it at the top, so that band k + 1 overlaps band k by
    reach_up[k + 1] - 0.1 GHz against a 0.3 GHz step."""
    up = np.array(reach_up)
    return (MIDS - 0.2) * GHZ, MIDS * GHZ, (MIDS + up) * GHZ


@pytest.mark.parametrize("reach_up", [[0.2, 0.22, 0.25, 0.28, 0.01],
                                      [0.2, 0.28, 0.25, 0.22, 0.01]])
def test_overlap_least(reach_up):
    """Overlaps of 40, 50 and 60 % read 40 %, with the least first or last, and the band that
    misses 5 to 7 GHz does not count."""
    assert vco.overlap_pct(*bands(reach_up)) == pytest.approx(40.0, abs=1e-9)


def test_overlap_band_order_fails():
    """Codes in the wrong order (band k + 1 faster) raise."""
    lo, mid, hi = bands([0.2, 0.22, 0.25, 0.28, 0.01])
    with pytest.raises(ValueError):
        vco.overlap_pct(lo[::-1], mid[::-1], hi[::-1])


@pytest.mark.parametrize("garble", ["nan", "short", "zero"])
def test_overlap_garbled_fails(garble):
    """A NaN, tables of unequal length or a zero frequency raise."""
    lo, mid, hi = bands([0.2, 0.22, 0.25, 0.28, 0.01])
    if garble == "nan":
        mid[2] = np.nan
    elif garble == "short":
        hi = hi[:-1]
    else:
        lo[1] = 0.0
    with pytest.raises(ValueError):
        vco.overlap_pct(lo, mid, hi)


def test_tuning():
    """A band from 5.58 to 6.48 GHz about 6.0 GHz tunes 7 % down and 8 % up."""
    down, up = vco.tuning([5.58 * GHZ], [6.0 * GHZ], [6.48 * GHZ])
    assert down[0] == pytest.approx(7.0) and up[0] == pytest.approx(8.0)


@pytest.mark.parametrize("where", [0, 3])
def test_tuning_least(where):
    """The least tuning over the bands that reach 5 to 7 GHz is the smaller of up and down: a
    band with 6.5 % up reads 6.5 wherever it sits, and a band out of reach is skipped."""
    mid = np.array([6.6, 6.3, 6.0, 5.7, 4.0]) * GHZ
    lo, hi = mid * 0.92, mid * 1.08
    hi[where] = mid[where] * 1.065
    lo[4], hi[4] = mid[4] * 0.999, mid[4] * 1.001
    assert vco.tuning_pct(lo, mid, hi) == pytest.approx(6.5)


def test_band_steps():
    """Mid-range frequencies 7.0, 6.6, 6.2 GHz step 6.06 and 6.45 % (of the slower band)."""
    assert vco.band_steps_pct(np.array([7.0, 6.6, 6.2]) * GHZ) == pytest.approx(
        [100 * (7.0 / 6.6 - 1), 100 * (6.6 / 6.2 - 1)])


def test_holding():
    """The band search holds the band nearest the target."""
    assert vco.holding(MIDS * GHZ, 6.1 * GHZ) == 2
    assert vco.holding(MIDS * GHZ, 6.2 * GHZ) == 1


# Kvco against the chord --------------------------------------------------------------------------

VDD = 0.7
V = np.array([0.21, 0.28, 0.35, 0.42, 0.49])       # 0.30 to 0.70 of vdd


def quadratic(b=2.6e9, c=1e9):
    return 6e9 + b * (V - 0.35) + c * (V - 0.35) ** 2


def test_local_kvco_exact_on_quadratic():
    """The local slope of a quadratic is b + 2 c (v - 0.35) at every point, ends included."""
    assert vco.local_kvco(V, quadratic()) == pytest.approx(2.6e9 + 2e9 * (V - 0.35), rel=1e-9)


def test_chord_error():
    """A quadratic's chord from 0.3 to 0.7 of vdd has slope b, and the local slope departs from
    it by 2 c 0.14 / b = 10.77 % at the ends."""
    assert vco.chord_kvco(V, quadratic(), VDD) == pytest.approx(2.6e9, rel=1e-9)
    assert vco.chord_error_pct(V, quadratic(), VDD) == pytest.approx(100 * 2 * 0.14 / 2.6,
                                                                     rel=1e-6)


@pytest.mark.parametrize("c", [1e9, -1e9])
def test_chord_error_either_curvature(c):
    """Curvature of either sign reads the same error."""
    assert vco.chord_error_pct(V, quadratic(c=c), VDD) == pytest.approx(10.769, abs=1e-3)


def test_chord_falling_fails():
    """A frequency that falls along the chord, or a chord outside the grid, raises."""
    with pytest.raises(ValueError):
        vco.chord_error_pct(V, quadratic(b=-2.6e9, c=0), VDD)
    with pytest.raises(ValueError):
        vco.chord_kvco(V[1:], quadratic()[1:], VDD)


def test_local_kvco_garbled_fails():
    """Control voltages out of order, too few or a NaN raise."""
    with pytest.raises(ValueError):
        vco.local_kvco(V[::-1], quadratic())
    with pytest.raises(ValueError):
        vco.local_kvco(V[:2], quadratic()[:2])
    f = quadratic()
    f[2] = np.nan
    with pytest.raises(ValueError):
        vco.local_kvco(V, f)


def test_slope_at_target():
    """On a line of 2.6 GHz/V through 6 GHz at 0.35 V, 6.13 GHz sits at 0.4 V with 2.6 GHz/V."""
    slope, v = vco.slope_at(V, quadratic(c=0), 6.13e9)
    assert v == pytest.approx(0.40, abs=1e-9) and slope == pytest.approx(2.6e9, rel=1e-9)


def test_slope_at_outside_fails():
    """A target the band does not reach raises."""
    with pytest.raises(ValueError):
        vco.slope_at(V, quadratic(c=0), 7e9)


# drift -------------------------------------------------------------------------------------------

@pytest.mark.parametrize("table, expect", [([6.140, 6.036, 5.778], 100 * (1 - 5.778 / 6.036)),
                                           ([5.9, 6.036, 6.3], 100 * (6.3 / 6.036 - 1))])
def test_drift_largest_either_way(table, expect):
    """The drift is the largest departure from the reference, up or down."""
    assert vco.drift_pct(np.array(table) * GHZ, 6.036 * GHZ) == pytest.approx(expect)


def test_drift_table_of_temperature_and_supply():
    """A 3 x 3 table of temperature and supply counts every entry."""
    table = np.full((3, 3), 6.0e9)
    table[2, 0] = 6.18e9
    assert vco.drift_pct(table, 6.0e9) == pytest.approx(3.0)


@pytest.mark.parametrize("table, reference", [([6e9], 6e9), ([6e9, np.nan], 6e9),
                                              ([6e9, 0.0], 6e9), ([6e9, 6.1e9], 0.0)])
def test_drift_garbled_fails(table, reference):
    """One entry, a NaN, a zero frequency or a zero reference raise."""
    with pytest.raises(ValueError):
        vco.drift_pct(np.array(table), reference)


@pytest.mark.parametrize("f_fast", [5e9, 7.7e9, 12e9])
def test_tmax_for_fifty_steps(f_fast):
    """The largest step gives at least 55 steps a cycle of the fastest ring (50 with 10 % to
    spare), and no more than 3.3 ps."""
    tmax = vco.tmax_for(f_fast)
    assert 1 / (f_fast * tmax) >= 55 - 1e-9
    assert tmax <= 3.3e-12 and tmax > min(3.3e-12, 1 / (55 * f_fast)) - 0.05e-12 - 1e-18

"""Tests of the pump bench's fits (bench/pump.py) on synthetic currents."""
import numpy as np
import pytest

import pump


def test_mean_over_ramp():
    """The mean of i = t / 1 ns over 2 to 6 ns is 4, on uneven time points."""
    t = np.array([0.0, 1e-9, 2.5e-9, 3e-9, 5.5e-9, 7e-9, 8e-9])
    i = t / 1e-9
    assert pump.mean_over(t, i, 2e-9, 6e-9) == pytest.approx(4.0, rel=1e-12)


def test_mean_over_whole_periods():
    """A 6 GHz ripple over whole periods averages out, leaving the -5 nA offset with its sign."""
    t = np.linspace(0, 8e-9, 48001)
    i = -5e-9 + 2e-6 * np.sin(2 * np.pi * 6e9 * t)
    assert pump.mean_over(t, i, 1e-9, 1e-9 + 30 / 6e9) == pytest.approx(-5e-9, abs=1e-11)


@pytest.mark.parametrize("window", [(-1e-9, 2e-9), (2e-9, 9e-9), (3e-9, 3e-9), (4e-9, 3e-9)])
def test_mean_over_window_outside_fails(window):
    """A window outside the data, or empty, raises."""
    t = np.linspace(0, 8e-9, 81)
    with pytest.raises(ValueError):
        pump.mean_over(t, np.ones_like(t), *window)


def test_mean_over_garbled_fails():
    """Time and current of different lengths, time out of order or a NaN raise."""
    t = np.linspace(0, 8e-9, 81)
    with pytest.raises(ValueError):
        pump.mean_over(t, np.ones(80), 1e-9, 2e-9)
    with pytest.raises(ValueError):
        pump.mean_over(t[::-1], np.ones(81), 1e-9, 2e-9)
    bad = np.ones(81)
    bad[40] = np.nan
    with pytest.raises(ValueError):
        pump.mean_over(t, bad, 1e-9, 2e-9)


def test_gm_from_pair():
    """Gm is the current difference over twice the held difference; a common offset cancels:
    +-21 nA about 4.8 nA at +-20 mV is 1.05 uS."""
    gm = pump.gm_from_pair([4.8e-9 + 21e-9], [4.8e-9 - 21e-9], 0.02)
    assert gm[0] == pytest.approx(1.05e-6, rel=1e-12)


def test_gm_from_pair_swapped_sign():
    """Swapped signs give a negative Gm, which step_ratios refuses."""
    gm = pump.gm_from_pair([-21e-9, -30e-9], [21e-9, 30e-9], 0.02)
    assert np.all(gm < 0)
    with pytest.raises(ValueError):
        pump.step_ratios(gm)


@pytest.mark.parametrize("args", [([1e-9], [1e-9, 2e-9], 0.02), ([1e-9], [np.nan], 0.02),
                                  ([], [], 0.02), ([1e-9], [0.0], 0.0), ([1e-9], [0.0], -0.02)])
def test_gm_from_pair_garbled_fails(args):
    """Mismatched, empty or non-finite currents, or a held difference not above zero, raise."""
    with pytest.raises(ValueError):
        pump.gm_from_pair(*args)


def test_step_ratios_and_span():
    """Sixteen codes 1.11 x apart have every step 1.11 and a span of 1.11^15 = 4.78."""
    gm = 0.4e-6 * 1.11 ** np.arange(16)
    assert np.allclose(pump.step_ratios(gm), 1.11, rtol=1e-12)
    assert pump.span(gm) == pytest.approx(1.11 ** 15, rel=1e-12)


def test_step_ratios_uneven():
    """One short step shows as that step's ratio, at its place, either way round."""
    gm = 0.4e-6 * 1.11 ** np.arange(16)
    gm[9:] *= 1.05 / 1.11
    ratios = pump.step_ratios(gm)
    assert ratios[8] == pytest.approx(1.05) and ratios.min() == pytest.approx(1.05)
    assert pump.step_ratios(gm[::-1])[6] == pytest.approx(1 / 1.05)


@pytest.mark.parametrize("gm", [[1e-6], [], [1e-6, 0.0], [1e-6, np.inf], [[1e-6, 2e-6]]])
def test_step_ratios_garbled_fails(gm):
    """Fewer than two codes, a dead code, an infinite Gm or a table of the wrong shape raise."""
    with pytest.raises(ValueError):
        pump.step_ratios(gm)


def test_mismatch_spread():
    """Mean and sample sigma (n - 1) of per-seed offsets: 1, 3 nA give 2 nA and 1.414 nA."""
    mean, sigma = pump.mismatch_spread([1e-9, 3e-9])
    assert mean == pytest.approx(2e-9)
    assert sigma == pytest.approx(np.sqrt(2) * 1e-9)


@pytest.mark.parametrize("values", [[1e-9], [], [1e-9, np.nan]])
def test_mismatch_spread_garbled_fails(values):
    """One seed, none, or a NaN raise."""
    with pytest.raises(ValueError):
        pump.mismatch_spread(values)


def test_gm_r_error_worst_of_both_sides():
    """The largest departure from 8.4e-3 in per cent, whichever side and order it falls on."""
    assert pump.gm_r_error([8.4e-3, 8.82e-3, 8.19e-3]) == pytest.approx(5.0, rel=1e-9)
    assert pump.gm_r_error([7.56e-3, 8.4e-3]) == pytest.approx(10.0, rel=1e-9)
    assert pump.gm_r_error([8.4e-3, 7.56e-3]) == pytest.approx(10.0, rel=1e-9)
    # a Gm x R at half the plan is 50 %, not 100 % or 200 %
    assert pump.gm_r_error([4.2e-3]) == pytest.approx(50.0, rel=1e-9)


@pytest.mark.parametrize("values", [[], [8.4e-3, -8.4e-3], [0.0], [np.nan], [[8.4e-3]]])
def test_gm_r_error_garbled_fails(values):
    """No value, a swapped sign, a dead pump, a NaN or a table in place of a list raise."""
    with pytest.raises(ValueError):
        pump.gm_r_error(values)


class TemperatureContext:
    """What bias_current asks of a bench context; its decks report TEMP_SEEN."""

    def __init__(self, temp, seen):
        self.temp, self.seen, self.extra = temp, seen, []

    def deck(self, title, body, header_extra="", **kw):
        self.extra.append(header_extra)
        return body

    def run(self, name, deck, tstop):
        return {"i(vib_cp)": np.array([1e-5, 1e-5]), "v(tsense)": np.array([self.seen, self.seen])}


def test_bias_current_at_a_temperature():
    """A deck at 125 C carries its own .temp line after the header and reads the bias there."""
    ctx = TemperatureContext(25.0, 125.0)
    assert pump.bias_current(ctx, 125.0) == pytest.approx(1e-5)
    assert ctx.extra == [".temp 125"]


@pytest.mark.parametrize("temp, seen", [(None, 125.0), (-40.0, 25.0), (125.0, -40.0)])
def test_bias_current_at_the_wrong_temperature_fails(temp, seen):
    """A deck that ran at another temperature than asked for fails."""
    with pytest.raises(pump.spicerun.SimFailed):
        pump.bias_current(TemperatureContext(25.0, seen), temp)


def test_step_delay_first_order():
    """A first-order response of 1 ns after a step at 2 ns: mean delay and 63 % time both 1 ns."""
    t = np.linspace(0, 20e-9, 20001)
    i = np.where(t < 2e-9, -5e-9, -5e-9 + 10e-9 * (1 - np.exp(-(t - 2e-9) / 1e-9)))
    mean, t63 = pump.step_delay(t, i, 2e-9)
    assert mean == pytest.approx(1e-9, rel=0.01)
    assert t63 == pytest.approx(1e-9, rel=0.01)


def test_step_delay_pure_delay():
    """A step that arrives 0.5 ns late has a mean delay of 0.5 ns, not 0 or 1 ns."""
    t = np.linspace(0, 10e-9, 10001)
    i = np.where(t < 1.5e-9, 0.0, 3e-9)
    mean, _ = pump.step_delay(t, i, 1e-9)
    assert mean == pytest.approx(0.5e-9, rel=0.01)


@pytest.mark.parametrize("case", ["falling", "outside", "nan", "shape"])
def test_step_delay_garbled_fails(case):
    """A response that falls, a step outside the data, a NaN or unequal arrays raise."""
    t = np.linspace(0, 10e-9, 1001)
    i = np.where(t < 1e-9, 0.0, 1e-9)
    if case == "falling":
        i = -i
    if case == "nan":
        i[500] = np.nan
    step = 12e-9 if case == "outside" else 1e-9
    if case == "shape":
        i = i[:-1]
    with pytest.raises(ValueError):
        pump.step_delay(t, i, step)

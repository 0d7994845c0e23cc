"""Tests of the pump's large-signal curve (bench/pump.py) on synthetic currents."""
import re

import numpy as np
import pytest

import pump
import spicerun
from conftest import load_bench

GRID = pump.curve_grid(0.7)
SATURATION = 0.33e-6          # A, the curve's saturated current
SPAN = 0.05                   # V, held difference where tanh reaches 0.76 of it


def tanh_current(dv, offset=0.0, saturation=SATURATION, span=SPAN):
    return saturation * np.tanh(np.asarray(dv) / span) + offset


def test_curve_grid():
    """21 rising points at 0.7 V, zero among them, out to +-0.35 V, finest about zero."""
    assert GRID.size == 21 and np.all(np.diff(GRID) > 0)
    assert GRID[10] == 0.0 and GRID[-1] == pytest.approx(0.35) and GRID[0] == pytest.approx(-0.35)
    assert np.allclose(GRID, -GRID[::-1])
    steps = np.diff(GRID[10:])
    assert steps[0] == pytest.approx(0.005) and steps[-1] > 10 * steps[0]


def test_slope_at_zero_cancels_the_offset():
    """A linear pump of 1.04 uS with 5 nA of offset has 1.04 uS at zero; twice the current, twice
    the slope; a swapped sign, a negative slope."""
    current = 1.04e-6 * GRID + 5e-9
    assert pump.slope_at_zero(GRID, current) == pytest.approx(1.04e-6, rel=1e-12)
    assert pump.slope_at_zero(GRID, 2 * current) == pytest.approx(2.08e-6, rel=1e-12)
    assert pump.slope_at_zero(GRID, -current) == pytest.approx(-1.04e-6, rel=1e-12)


def test_linear_shape_is_the_held_difference():
    """A linear pump's shape is the held difference itself, its offset 5 nA / 1.04 uS."""
    shape = pump.pump_shape(GRID, 1.04e-6 * GRID + 5e-9)
    assert np.allclose(shape["shape_v"], GRID, rtol=0, atol=1e-12)
    assert shape["gm0_s"] == pytest.approx(1.04e-6, rel=1e-12)
    assert shape["offset_v"] == pytest.approx(5e-9 / 1.04e-6, rel=1e-9)
    assert shape["asymmetry"] < 1e-9


def test_tanh_shape():
    """0.33 uA tanh(dv / 50 mV): the slope at zero within 0.4 % of 6.6 uS (the +-5 mV chord),
    the shape at the ends 50 mV tanh(7) over that, offset taken out."""
    shape = pump.pump_shape(GRID, tanh_current(GRID, offset=-3e-9))
    gm0 = SATURATION / SPAN
    assert shape["gm0_s"] == pytest.approx(gm0, rel=4e-3)
    assert shape["gm0_s"] < gm0
    s = np.array(shape["shape_v"])
    assert s[-1] == pytest.approx(SATURATION * np.tanh(0.35 / SPAN) / shape["gm0_s"], rel=1e-9)
    assert s[0] == pytest.approx(-s[-1], rel=1e-9) and s[10] == 0.0
    assert shape["offset_v"] == pytest.approx(-3e-9 / shape["gm0_s"], rel=1e-9)


def test_asymmetry_reported():
    """A pump 20 % stronger for positive held differences: asymmetry 0.2 / 1.2 of its largest."""
    current = tanh_current(GRID) * np.where(GRID > 0, 1.2, 1.0)
    shape = pump.pump_shape(GRID, current)
    assert shape["asymmetry"] == pytest.approx(0.2 / 1.2, rel=1e-9)
    # The other way round, the same share of its largest
    shape = pump.pump_shape(GRID, tanh_current(GRID) * np.where(GRID < 0, 1.2, 1.0))
    assert shape["asymmetry"] == pytest.approx(0.2 / 1.2, rel=1e-9)


def test_shape_sign_swapped_fails():
    """A pump that drives current out of out for a positive held difference is refused."""
    with pytest.raises(ValueError, match="not positive"):
        pump.pump_shape(GRID, -tanh_current(GRID))


def test_shape_folding_back_fails():
    """A curve that falls 5 % of its largest at the ends is refused; a 1 % fall passes."""
    for share, fails in ((0.05, True), (0.01, False)):
        current = tanh_current(GRID)
        current[-1] = current[-2] * (1 - share)
        current[0] = current[1] * (1 - share)
        if fails:
            with pytest.raises(ValueError, match="falls"):
                pump.pump_shape(GRID, current)
        else:
            pump.pump_shape(GRID, current)


def test_shape_wrong_sign_fails():
    """A positive side that falls below zero by less than the allowed dip, with a positive slope
    at zero, still has the wrong sign, and is refused."""
    current = tanh_current(GRID)
    current[11] = 1e-10
    current[12:] = np.linspace(-1e-10, -0.5e-10, GRID.size - 12)
    with pytest.raises(ValueError, match="wrong sign"):
        pump.pump_shape(GRID, current)


@pytest.mark.parametrize("case", ["nan", "short", "lengths", "falling", "no_zero", "one_sided",
                                  "empty", "table"])
def test_shape_garbled_fails(case):
    """A NaN, too few points, unequal lengths, held differences out of order, no zero, one sign
    only, nothing, or a table raise."""
    dv, current = GRID.copy(), tanh_current(GRID)
    if case == "nan":
        current[3] = np.nan
    elif case == "short":
        dv, current = dv[9:12], current[9:12]
    elif case == "lengths":
        current = current[:-1]
    elif case == "falling":
        dv, current = dv[::-1], current[::-1]
    elif case == "no_zero":
        dv, current = np.delete(dv, 10), np.delete(current, 10)
    elif case == "one_sided":
        dv, current = dv[9:], current[9:]
    elif case == "empty":
        dv, current = [], []
    elif case == "table":
        dv, current = np.vstack((dv, dv)), np.vstack((current, current))
    with pytest.raises(ValueError):
        pump.pump_shape(dv, current)
    with pytest.raises(ValueError):
        pump.slope_at_zero(dv, current)


def figures(dv, shape):
    return dict(pump.curve_figures(dv, shape))


def test_curve_figures_tanh():
    """Shape 50 mV tanh(dv / 50 mV): ratio tanh(1) = 0.762 at 50 mV, tanh(7) / 7 at the end, and
    90 % of the end at 50 mV atanh(0.9 tanh(7)) = 73.6 mV (within the fine grid's error)."""
    dv = np.arange(-350, 351) * 1e-3
    shape = SPAN * np.tanh(dv / SPAN)
    f = figures(dv, shape)
    assert f["ratio_50mv_plus"] == pytest.approx(np.tanh(1.0), rel=1e-9)
    assert f["ratio_50mv_minus"] == pytest.approx(np.tanh(1.0), rel=1e-9)
    assert f["ratio_end_plus"] == pytest.approx(np.tanh(7.0) / 7.0, rel=1e-9)
    assert f["end_plus_mv"] == pytest.approx(350.0) and f["end_minus_mv"] == pytest.approx(350.0)
    expected = SPAN * np.arctanh(0.9 * np.tanh(7.0)) * 1e3
    assert f["saturation_plus_mv"] == pytest.approx(expected, abs=0.05)
    assert f["saturation_minus_mv"] == pytest.approx(expected, abs=0.05)


def test_curve_figures_linear():
    """A linear shape: every ratio one, 90 % of the end at 90 % of the held difference."""
    f = figures(GRID, GRID)
    assert f["ratio_50mv_min"] == pytest.approx(1.0) and f["ratio_end_min"] == pytest.approx(1.0)
    assert f["saturation_max_mv"] == pytest.approx(315.0)


def test_curve_figures_worst_side_either_way():
    """A side that saturates at 20 mV beside one at 100 mV: the worst ratio and the latest
    saturation are each side's own, whichever side it is."""
    dv = np.arange(-350, 351) * 1e-3
    for plus, minus in ((0.02, 0.1), (0.1, 0.02)):
        shape = np.where(dv > 0, plus * np.tanh(dv / plus), minus * np.tanh(dv / minus))
        f = figures(dv, shape)
        soft = max(plus, minus)
        assert f["ratio_50mv_min"] == pytest.approx(min(plus, minus) * np.tanh(
            0.05 / min(plus, minus)) / 0.05, rel=1e-9)
        assert f["saturation_max_mv"] == pytest.approx(
            soft * np.arctanh(0.9 * np.tanh(0.35 / soft)) * 1e3, abs=0.1)
        later = "plus" if plus > minus else "minus"
        assert f["saturation_%s_mv" % later] == pytest.approx(f["saturation_max_mv"])


def test_curve_figures_garbled_fails():
    """A shape of the wrong sign, a curve short of 50 mV, or a NaN raise."""
    with pytest.raises(ValueError):
        pump.curve_figures(GRID, -GRID)
    small = np.linspace(-0.04, 0.04, 9)
    with pytest.raises(ValueError):
        pump.curve_figures(small, small)
    shape = GRID.copy()
    shape[4] = np.nan
    with pytest.raises(ValueError):
        pump.curve_figures(GRID, shape)


# --- the static decks, on a stand-in for the simulator ---------------------------------------

class FakeSimulator:
    """What pump_curve asks of a bench context, with a tanh pump of A's offset +OFFSET and B's
    -OFFSET read from each deck's own sources; decks of more than FAIL_ABOVE pumps find no
    operating point."""

    def __init__(self, vdd=0.7, offset=4e-9, fail_above=None, sign=1.0):
        self.vdd, self.corner, self.temp, self.netlist = vdd, "tt", 25.0, "cells.spice"
        self.offset, self.fail_above, self.sign = offset, fail_above, sign
        self.decks = []

    def deck(self, title, body, saves=(), name="run", analysis=None, **kw):
        return body

    def run(self, name, deck, tstop):
        if name == "mismatch_bias":
            return {"i(vib_cp)": np.array([2e-6, 2e-6]), "v(tsense)": np.array([25.0, 25.0])}
        sources = dict(re.findall(r"^V([pn]\d+) \S+ 0 (\S+)$", deck, re.M))
        pumps = re.findall(r"^Xcp(\d+) p\d+ n\d+ p\d+ n\d+ (\w+) (\w+) ", deck, re.M)
        self.decks.append((name, len(pumps)))
        if self.fail_above and len(pumps) > self.fail_above:
            raise spicerun.SimFailed("%s: no operating point" % name)
        out = {"v(tsense)": np.array([self.temp, self.temp])}
        for k, ck, ckb in pumps:
            held = float(sources["p" + k]) - float(sources["n" + k])
            pair_offset = self.offset if (ck, ckb) == ("hi", "lo") else -self.offset
            current = self.sign * tanh_current(held) + pair_offset
            out["i(vo%s)" % k] = np.array([0.0, current])
            out["i(vdp%s)" % k] = np.array([0.0, -1e-6])
        return out


def test_pump_curve_on_a_known_pump():
    """Both pairs at every held difference, A's and B's offsets averaged out, the grid's ends at
    +-vdd/2, ten pumps a deck, and the slope at zero of the +-5 mV chord."""
    ctx = FakeSimulator()
    dv, current, gm0 = pump.pump_curve(ctx)
    assert np.allclose(dv, GRID)
    assert np.allclose(current, tanh_current(GRID), rtol=0, atol=1e-15)
    assert gm0 == pytest.approx(SATURATION * np.tanh(0.1) / 0.005, rel=1e-9)
    assert [n for _, n in ctx.decks] == [10, 10, 10, 10, 2]


def test_pump_curve_splits_a_failed_deck():
    """A deck that finds no operating point runs again in halves, with the same currents."""
    ctx = FakeSimulator(fail_above=5)
    dv, current, gm0 = pump.pump_curve(ctx)
    assert np.allclose(current, tanh_current(GRID), rtol=0, atol=1e-15)
    assert max(n for name, n in ctx.decks if name.endswith(("a", "b"))) <= 5


def test_pump_curve_single_pump_failure_raises():
    """A single pump without an operating point fails the curve."""
    with pytest.raises(spicerun.SimFailed):
        pump.pump_curve(FakeSimulator(fail_above=0.5))


def test_static_pump_holds_its_own_difference():
    """A static instance holds p above n by its own held difference (n above p for a negative
    one), puts pair A on with ck high and pair B on with ck low, and takes the code's pins."""
    text = pump._static_pump(3, "cp", 8, 0.35, 0, 2e-6, 0.35, 0.1)
    assert "Vp3 p3 0 0.4\n" in text and "Vn3 n3 0 0.3\n" in text
    words = text.splitlines()[-1].split()
    assert words[1:5] == ["p3", "n3", "p3", "n3"] and words[5:11] == ["hi", "lo", "lo", "lo", "lo", "hi"]
    assert words[-1] == "cp"
    text = pump._static_pump(3, "cp_s2", 8, 0.35, 1, 2e-6, 0.35, -0.1)
    assert "Vp3 p3 0 0.3\n" in text and "Vn3 n3 0 0.4\n" in text
    assert text.splitlines()[-1].split()[5:7] == ["lo", "hi"]
    assert text.splitlines()[-1].split()[-1] == "cp_s2"


# --- the model bench's use of it ------------------------------------------------------------------

def test_model_bench_curve_and_figures(capsys):
    """The model bench keeps the normalised shape and prints its figures as name = number."""
    bench = load_bench("model")
    curve = bench.measure_pump_curve(FakeSimulator())
    assert curve["code"] == 8 and curve["vout_v"] == pytest.approx(0.35)
    assert np.allclose(np.array(curve["shape_v"]) * curve["gm0_s"], tanh_current(GRID),
                       rtol=0, atol=1e-15)
    bench.print_pump_curve(curve, [curve["gm0_s"] / 2] * 16)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                 if " = " in line and not line.startswith("progress"))
    assert float(lines["pump_curve_gm0_over_gm"]) == pytest.approx(2.0)
    assert float(lines["pump_curve_ratio_50mv_min"]) == pytest.approx(
        np.tanh(1.0) / (np.tanh(0.1) / 0.1), rel=1e-3)
    assert "pump_curve_saturation_max_mv" in lines


def test_model_bench_refuses_a_swapped_pump():
    """A pump of the wrong sign fails the model bench's measurement."""
    bench = load_bench("model")
    with pytest.raises(spicerun.SimFailed, match="not usable"):
        bench.measure_pump_curve(FakeSimulator(sign=-1.0))

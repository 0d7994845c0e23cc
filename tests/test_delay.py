"""Tests of the delay bench's arithmetic (bench/delay.py)."""
import pytest

import delay
from spicerun import SimFailed

PS = 1e-12


def stages(tap=10, div2=30, divn=40, skew=5, replica=60):
    return {"tap": tap * PS, "div2": div2 * PS, "divn": divn * PS, "clk_minus_ck": skew * PS,
            "replica": replica * PS}


# offset delta ---------------------------------------------------------------------------------

def test_delta_sums_the_stages():
    """10 + 30 + 40 - 5 - 60 = 15 ps, well inside half a ring period at N = 20 and 28."""
    assert delay.offset_delta(stages(), 20) == pytest.approx(15 * PS)
    assert delay.offset_delta(stages(), 28) == pytest.approx(15 * PS)


def test_delta_negative():
    """A replica slower than the divider gives fb early: 10 + 30 + 40 - 5 - 90 = -15 ps."""
    assert delay.offset_delta(stages(replica=90), 20) == pytest.approx(-15 * PS)


def test_delta_wraps_by_ring_period():
    """180 ps at N = 28 (period 142.857 ps) is 37.14 ps: fb follows the next ring edge."""
    d = delay.offset_delta(stages(tap=115, replica=0, skew=5), 28)
    assert d == pytest.approx((180 - 1e12 / 7e9) * PS)
    # at N = 20 (200 ps) the same 180 ps wraps to -20 ps
    assert delay.offset_delta(stages(tap=115, replica=0, skew=5), 20) == pytest.approx(-20 * PS)


@pytest.mark.parametrize("key", delay.STAGES)
def test_delta_missing_stage_fails(key):
    """Every stage must be measured."""
    s = stages()
    del s[key]
    with pytest.raises(SimFailed):
        delay.offset_delta(s, 20)


def test_delta_not_a_number_fails():
    s = stages()
    s["divn"] = float("nan")
    with pytest.raises(SimFailed):
        delay.offset_delta(s, 28)


# margins --------------------------------------------------------------------------------------

def test_margins_worst_delta_either_order():
    """The worst |delta| is taken whichever N holds it, and whatever its sign."""
    for deltas in ({20: 4 * PS, 28: -12 * PS}, {20: -12 * PS, 28: 4 * PS}):
        worst, dz, w = delay.margins(deltas, 35 * PS, 45 * PS)
        assert worst == pytest.approx(12 * PS)
        assert dz == pytest.approx(23 * PS)
        assert w == pytest.approx(33 * PS)


def test_margins_can_be_negative():
    worst, dz, w = delay.margins({20: 40 * PS, 28: 1 * PS}, 35 * PS, 45 * PS)
    assert dz == pytest.approx(-5 * PS)
    assert w == pytest.approx(5 * PS)


@pytest.mark.parametrize("deltas, dz, w", [
    ({}, 35 * PS, 45 * PS),
    ({20: None, 28: 1 * PS}, 35 * PS, 45 * PS),
    ({20: 1 * PS, 28: 1 * PS}, None, 45 * PS),
    ({20: 1 * PS, 28: 1 * PS}, 35 * PS, float("nan")),
])
def test_margins_missing_fails(deltas, dz, w):
    with pytest.raises(SimFailed):
        delay.margins(deltas, dz, w)


# dead-zone and window edges -------------------------------------------------------------------

def test_charge_edge_interpolates_either_order():
    """0.02 fC at 30 ps and 0.10 fC at 40 ps reach 0.06 fC at 35 ps, on either side and in any
    order of the points."""
    offsets = [10, 20, 30, 40, 50]
    charges = [0, 0, 0.02e-15, 0.10e-15, 0.5e-15]
    assert delay.charge_edge([o * PS for o in offsets], charges, 0.06e-15) == pytest.approx(35 * PS)
    rev = [-o * PS for o in reversed(offsets)]
    neg = [-c for c in reversed(charges)]
    assert delay.charge_edge(rev, neg, 0.06e-15) == pytest.approx(35 * PS)


def test_charge_edge_none_when_not_reached_or_at_start():
    assert delay.charge_edge([10 * PS, 20 * PS], [0, 0.01e-15], 0.06e-15) is None
    assert delay.charge_edge([10 * PS, 20 * PS], [0.1e-15, 0.2e-15], 0.06e-15) is None


def test_window_edge_midpoint_either_order():
    """lk reads 1 up to 44 ps and 0 from 45 ps: the edge is 44.5 ps."""
    offsets = [40, 41, 42, 43, 44, 45, 46]
    flags = [1, 1, 1, 1, 1, 0, 0]
    assert delay.window_edge([o * PS for o in offsets], flags) == pytest.approx(44.5 * PS)
    assert delay.window_edge([-o * PS for o in reversed(offsets)],
                             list(reversed(flags))) == pytest.approx(44.5 * PS)


def test_window_edge_none_when_never_in_or_never_out():
    assert delay.window_edge([40 * PS, 50 * PS], [0, 0]) is None
    assert delay.window_edge([40 * PS, 50 * PS], [1, 1]) is None


def test_wrap_half_open():
    assert delay.wrap(100 * PS, 200 * PS) == pytest.approx(-100 * PS)
    assert delay.wrap(-100 * PS, 200 * PS) == pytest.approx(-100 * PS)
    assert delay.wrap(99 * PS, 200 * PS) == pytest.approx(99 * PS)

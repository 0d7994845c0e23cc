"""Tests of the stepped model's pump curve (design review R35)."""
import copy
import json
import os

import numpy as np
import pytest

import pump
from model import stepped, trim

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
DV = [-0.3, -0.05, 0.0, 0.05, 0.3]


def blocks(corner="tt"):
    return trim.load_blocks(os.path.join(CASES, "blocks-%s.json" % corner))


def with_curve(b, dv, shape):
    b = copy.deepcopy(b)
    b["pump_curve"] = {"dv_v": list(map(float, dv)), "shape_v": list(map(float, shape)),
                       "code": 8}
    return b


def tanh_curve(b, span):
    """Blocks with the shape span tanh(dv / span) on a 1 mV grid out to +-0.35 V."""
    dv = np.arange(-350, 351) * 1e-3
    return with_curve(b, dv, span * np.tanh(dv / span))


def test_shape_interpolates_and_holds_the_ends():
    """Linear between the points, the end values beyond them."""
    shape = stepped.PumpShape(with_curve(blocks(), DV, [-0.1, -0.05, 0.0, 0.05, 0.1]))
    assert shape(0.025) == pytest.approx(0.025)
    assert shape(0.175) == pytest.approx(0.075)
    assert shape(-0.175) == pytest.approx(-0.075)
    assert shape(1.0) == 0.1 and shape(-1.0) == -0.1 and shape(0.0) == 0.0


def test_missing_curve_fails_unless_linear_asked_for():
    """Blocks without a pump curve fail loudly; linear_pump runs the linear pump on purpose."""
    b = {k: v for k, v in blocks().items() if k != "pump_curve"}
    for call in (stepped.check_blocks, stepped.Analog, stepped.cold_start):
        with pytest.raises(ValueError, match="pump_curve"):
            call(b)
    shape = stepped.Analog(stepped.linear_pump(b)).shape
    assert shape(0.123) == 0.123 and shape(-2.0) == -2.0
    assert "pump_curve" not in b


@pytest.mark.parametrize("case", ["amperes", "swapped", "double", "lengths", "nan", "falling",
                                  "one_sided", "not_a_table"])
def test_garbled_curve_fails(case):
    """A curve in A rather than normalised, of the wrong sign, twice too steep, of unequal
    lengths, with a NaN, out of order, of one sign, or not a table is refused."""
    dv, s = list(DV), list(DV)
    curve = None
    if case == "amperes":
        s = [1.04e-6 * x for x in DV]
    elif case == "swapped":
        s = [-x for x in DV]
    elif case == "double":
        s = [2 * x for x in DV]
    elif case == "lengths":
        s = s[:-1]
    elif case == "nan":
        s[1] = float("nan")
    elif case == "falling":
        dv, s = dv[::-1], s[::-1]
    elif case == "one_sided":
        dv, s = [0.0, 0.05, 0.3], [0.0, 0.05, 0.3]
    elif case == "not_a_table":
        curve = "linear"
    b = copy.deepcopy(blocks())
    b["pump_curve"] = curve or {"dv_v": dv, "shape_v": s}
    with pytest.raises(ValueError, match="pump_curve"):
        stepped.Analog(b)


def test_committed_blocks_carry_a_measured_curve():
    """Each committed blocks file holds its corner's curve from the pump bench's static decks,
    normalised, rising, with the positive sign."""
    for corner in ("tt", "ss", "ff"):
        curve = json.load(open(os.path.join(CASES, "blocks-%s.json" % corner)))["pump_curve"]
        assert curve["generated_by"].startswith("bench/pump.py pump_curve at %s" % corner)
        assert curve["code"] == 8 and not curve.get("linear")
        shape = stepped.PumpShape({"pump_curve": curve})
        assert shape(0.005) == pytest.approx(0.005, rel=0.01)
        assert np.all(np.diff(curve["shape_v"]) > 0) and shape(0.1) > 0 > shape(-0.1)


def one_interval(b, offset_ps, ben=0):
    """One clk interval of a loop locked at N = 24 with the ring OFFSET_PS ahead: (the charge
    into the filter, the held difference of A). The helper is off and vctl is far from the rails,
    so the charge is the pump's and the leak's alone."""
    a = stepped.Analog(b, seed=3)
    n = 24
    band = b["lock"][n]["band"]
    v = a.ring.lock_voltage(band, n * trim.F_CLOCK)
    a.vctl = a.vc1 = v
    a.ring_on = a.dividing = True
    a.n = a.ratio = n
    a.theta = 1000.0 + (a.characteristics[n].zero_ps + offset_ps) * 1e-12 * n * trim.F_CLOCK
    a.divider = stepped.Divider(0, 0, 999)
    a.anchor = (1000, 0, n)
    out = {"state": 8, "b": band, "g": 8, "d": 128, "ben": ben, "r": n // 2 - 10, "pre_lo": 0,
           "pre_mid": 0, "pre_hi": 0, "pfd_en": 0, "pd_vco": 0, "pd_sspd": 0, "pd_cp": 0,
           "div_rst": 0, "lock": 1, "rdata": 0}
    held = a.characteristics[n].held(a.theta)
    before = a.c1 * a.vc1 + a.c2 * a.vctl
    a.interval(1, out)
    return a.c1 * a.vc1 + a.c2 * a.vctl - before, held, a


@pytest.mark.parametrize("offset_ps", [12.0, -12.0])
def test_tanh_curve_gives_its_saturated_charge(offset_ps):
    """With B off, the charge of one interval is Gm s(held_A) T / 2 plus the leak's: a tanh of
    20 mV gives 20 mV tanh(held / 20 mV) in place of the held difference, of its sign."""
    base = blocks()
    span = 0.02
    charge, held, a = one_interval(tanh_curve(base, span), offset_ps)
    leak = a.leak * stepped.T_REF
    gm = base["gm_s"][8]
    # A ring ahead holds a negative difference, which pulls it back
    assert abs(held) > 0.05 and np.sign(held) == -np.sign(offset_ps)
    expected = gm * span * np.tanh(held / span) * stepped.T_REF / 2
    assert charge - leak == pytest.approx(expected, rel=1e-3)
    # The linear pump carries held / s(held), about 3 to 4 times that charge
    linear, _, _ = one_interval(stepped.linear_pump(base), offset_ps)
    assert linear - leak == pytest.approx(gm * held * stepped.T_REF / 2, rel=1e-3)
    assert (linear - leak) / (charge - leak) == pytest.approx(held / (span * np.tanh(held / span)),
                                                              rel=1e-3)


def test_tanh_curve_applies_to_pair_b():
    """With B on, B's share saturates too: with a 20 mV tanh it is less than half the linear
    pump's, and of the held difference's sign."""
    base = blocks()
    span = 0.02
    curved, held, _ = one_interval(tanh_curve(base, span), 12.0, ben=1)
    curved_a, _, _ = one_interval(tanh_curve(base, span), 12.0, ben=0)
    linear, _, _ = one_interval(stepped.linear_pump(base), 12.0, ben=1)
    linear_a, _, _ = one_interval(stepped.linear_pump(base), 12.0, ben=0)
    # B's share alone, saturated, against the linear one
    b_curved, b_linear = curved - curved_a, linear - linear_a
    assert held < 0 and b_curved < 0 and b_linear < 2 * b_curved


def test_linear_curve_reproduces_the_linear_model():
    """A measured curve that is a straight line gives today's model: the same cold start, edge for
    edge, and the same control voltage to 1e-12 V."""
    base = blocks()
    dv = pump.curve_grid(base["vdd"])
    straight = with_curve(base, dv, dv)
    a_run, a_cycles = stepped.cold(straight, 24)
    b_run, b_cycles = stepped.cold(stepped.linear_pump(base), 24)
    assert a_cycles == b_cycles and a_run.lines == b_run.lines
    assert a_run.analog.vctl == pytest.approx(b_run.analog.vctl, abs=1e-12)


def test_saturated_pump_relocks_more_slowly():
    """A pump saturated at 10 mV pulls in more slowly after a wake than the linear one."""
    base = blocks("ss")
    times = {}
    for name, b in (("linear", stepped.linear_pump(base)), ("tanh", tanh_curve(base, 0.01))):
        t, worst = stepped.relock(b, ratios=(28,))
        times[name] = worst
    assert times["linear"] is not None
    assert times["tanh"] is None or times["tanh"] > times["linear"]


def test_small_signal_gm_is_kept():
    """The committed curve's slope at zero is one, so each code's Gm stays the loop's."""
    for corner in ("tt", "ss", "ff"):
        shape = stepped.PumpShape(blocks(corner))
        assert (shape(1e-3) - shape(-1e-3)) / 2e-3 == pytest.approx(1.0, abs=1e-3)

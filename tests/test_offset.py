"""Tests of the offset bench's figure and netlist code (bench/offset.py)."""
import re

import numpy as np
import pytest

import offset
from spicerun import SimFailed


# zero-current phase ------------------------------------------------------------------------------

def test_zero_phase_interpolates():
    """-2 nA at -5 ps and +6 nA at +5 ps cross zero at -2.5 ps, in either order of the phases."""
    assert offset.zero_phase([-5e-12, 5e-12], [-2e-9, 6e-9]) == pytest.approx(-2.5e-12)
    assert offset.zero_phase([5e-12, -5e-12], [6e-9, -2e-9]) == pytest.approx(-2.5e-12)


def test_zero_phase_columns():
    """Each seed's column gets its own zero, with its own sign."""
    currents = np.array([[-2e-9, -6e-9], [6e-9, 2e-9]])
    assert offset.zero_phase([-5e-12, 5e-12], currents) == pytest.approx([-2.5e-12, 2.5e-12])


def test_zero_phase_third_phase():
    """With a third phase the rising sign change is found between the right pair."""
    z = offset.zero_phase([-5e-12, 5e-12, 15e-12], [-8e-9, -3e-9, 7e-9])
    assert z == pytest.approx(5e-12 + 3 / 10 * 10e-12)


@pytest.mark.parametrize("phases, currents", [
    ([-5e-12, 5e-12], [6e-9, -2e-9]),              # falling: not a lock point
    ([-5e-12, 5e-12], [1e-9, 2e-9]),               # no sign change
    ([-5e-12], [1e-9]),                            # one phase
    ([-5e-12, -5e-12], [-1e-9, 1e-9]),             # phases not distinct
    ([-5e-12, 5e-12], [np.nan, 1e-9]),             # not a number
    ([-5e-12, 5e-12, 15e-12], [-1e-9, 1e-9]),      # mismatched
])
def test_zero_phase_garbled_fails(phases, currents):
    """A falling current, no sign change, one phase, repeated phases, a NaN or mismatched arrays
    raise."""
    with pytest.raises(ValueError):
        offset.zero_phase(phases, currents)


# spread and worst --------------------------------------------------------------------------------

def test_spread_known():
    """Errors 1, 2, 3, 4, 5 ps have mean 3 ps, sigma 1.581 ps (n - 1) and |mean| + 3 sigma
    7.743 ps."""
    mean, sigma, figure = offset.spread(np.array([1, 2, 3, 4, 5]) * 1e-12)
    assert mean == pytest.approx(3e-12)
    assert sigma == pytest.approx(np.sqrt(2.5) * 1e-12)
    assert figure == pytest.approx((3 + 3 * np.sqrt(2.5)) * 1e-12)


def test_spread_negative_mean():
    """A negative mean counts by its magnitude."""
    _, _, figure = offset.spread(-np.array([1, 2, 3, 4, 5]) * 1e-12)
    assert figure == pytest.approx((3 + 3 * np.sqrt(2.5)) * 1e-12)


@pytest.mark.parametrize("errors", [[1e-12], [], [1e-12, np.nan], [[1e-12, 2e-12]]])
def test_spread_garbled_fails(errors):
    """One seed, none, a NaN or a table raise."""
    with pytest.raises(ValueError):
        offset.spread(errors)


@pytest.mark.parametrize("figures, key", [({"n20_low": 2.1, "n28_mid": 3.4}, "n28_mid"),
                                          ({"n20_low": 3.4, "n28_mid": 2.1}, "n20_low")])
def test_worst_either_order(figures, key):
    """The larger figure is the worst, whichever case comes first."""
    assert offset.worst(figures) == (key, figures[key])


def test_worst_garbled_fails():
    """No cases, or a case whose figure is not a number, raise."""
    with pytest.raises(ValueError):
        offset.worst({})
    with pytest.raises(ValueError):
        offset.worst({"a": 1.0, "b": float("nan")})


# averages and the ring source --------------------------------------------------------------------

def test_window_mean():
    """A 500 MHz ripple over whole periods on -4 nA averages to -4 nA, on uneven points."""
    t = np.sort(np.concatenate([np.linspace(0, 10e-9, 4001), [3.3e-9, 7.1e-9]]))
    y = -4e-9 + 1e-6 * np.sin(2 * np.pi * 500e6 * t)
    assert offset.window_mean(t, y, 2e-9, 6e-9) == pytest.approx(-4e-9, abs=2e-12)


def test_window_mean_garbled_fails():
    """A window outside the data, an empty window or a NaN raise."""
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        offset.window_mean(t, np.ones(101), 8e-9, 12e-9)
    with pytest.raises(ValueError):
        offset.window_mean(t, np.ones(101), 5e-9, 5e-9)
    y = np.ones(101)
    y[50] = np.nan
    with pytest.raises(ValueError):
        offset.window_mean(t, y, 2e-9, 6e-9)


def test_fourier_coefficients():
    """One period of 0.35 + 0.3 cos(w t) - 0.1 sin(3 w t) gives a0 = 0.35, a1 = 0.3, b3 = -0.1
    and nothing else."""
    period = 1 / 6e9
    t = np.linspace(0, period, 2001)
    w = 2 * np.pi / period
    a, b = offset.fourier(t, 0.35 + 0.3 * np.cos(w * t) - 0.1 * np.sin(3 * w * t), period, 5)
    assert a == pytest.approx([0.35, 0.3, 0, 0, 0, 0], abs=1e-5)
    assert b[1:] == pytest.approx([0, 0, -0.1, 0, 0], abs=1e-5)


# netlist and mismatch ----------------------------------------------------------------------------

NETLIST = """* cells
.subckt inv a y vdd vss
Nmp y a vdd vdd pmos_rvt l=20n nfin=2 $ pull-up
Nmn y a vss vss nmos_rvt
+ l=20n nfin=1
Cw y vss {cw}
.ends inv
.subckt buf a y vdd vss w=1
X1 a m vdd vss inv
X2 m y vdd vss inv
.ends buf
"""


def test_subcircuits():
    """Continuations are joined, comments dropped, ports and parameters kept apart."""
    cells = offset.subcircuits(NETLIST)
    assert sorted(cells) == ["buf", "inv"]
    ports, params, body = cells["buf"]
    assert ports == ["a", "y", "vdd", "vss"] and params == "w=1"
    assert cells["inv"][2][1] == "Nmn y a vss vss nmos_rvt l=20n nfin=1"


def test_varied_each_instance_its_own_draw():
    """Each device gets one delvtrand, and each instance of a child its own copy and draw."""
    text, count = offset.varied(offset.subcircuits(NETLIST), seed=3, blocks=("buf",), vary=("buf",))
    assert count == 4
    values = [float(v) for v in re.findall(r"delvtrand=(\S+)", text)]
    assert len(values) == 4 and len(set(values)) == 4
    assert ".subckt buf_s3 " in text


def test_varied_sigma_scales_with_fins():
    """Over 4000 four-fin devices the draws have sigma 15 mV / sqrt(4) = 7.5 mV within 5 %."""
    body = "\n".join("Nm%d d g s b nmos_rvt l=20n nfin=4" % k for k in range(4000))
    cells = offset.subcircuits(".subckt big d g s b\n%s\n.ends big\n" % body)
    text, _ = offset.varied(cells, seed=11, blocks=("big",), vary=("big",))
    values = np.array([float(v) for v in re.findall(r"delvtrand=(\S+)", text)])
    assert np.std(values) == pytest.approx(7.5e-3, rel=0.05)
    assert abs(np.mean(values)) < 0.5e-3


def test_varied_is_seeded():
    """The same seed gives the same netlist, another seed another."""
    cells = offset.subcircuits(NETLIST)
    a = offset.varied(cells, seed=5, blocks=("buf",), vary=("buf",))[0]
    assert a == offset.varied(cells, seed=5, blocks=("buf",), vary=("buf",))[0]
    b = offset.varied(cells, seed=6, blocks=("buf",), vary=("buf",))[0]
    assert a.replace("_s5", "") != b.replace("_s6", "")


def test_varied_draws_independent_of_vary():
    """A block left out of VARY carries no delvtrand, and the other block's draws stay as they
    were with both varied."""
    cells = offset.subcircuits(NETLIST + ".subckt one d g s b\nNm1 d g s b nmos_rvt l=20n nfin=2\n"
                               ".ends one\n")
    both, count_both = offset.varied(cells, seed=4, blocks=("buf", "one"), vary=("buf", "one"))
    some, count_some = offset.varied(cells, seed=4, blocks=("buf", "one"), vary=("one",))
    assert (count_both, count_some) == (5, 1)
    assert "delvtrand" not in some.split(".subckt one_s4")[0]
    one = re.findall(r"delvtrand=(\S+)", both.split(".subckt one_s4")[1])
    assert re.findall(r"delvtrand=(\S+)", some.split(".subckt one_s4")[1]) == one


def test_varied_garbled_fails():
    """A missing block, a device without a model or without nfin raise SimFailed."""
    with pytest.raises(SimFailed):
        offset.varied(offset.subcircuits(NETLIST), seed=1, blocks=("none",), vary=("none",))
    for device in ("Nm1 d g s b l=20n nfin=2", "Nm1 d g s b nmos_rvt l=20n"):
        cells = offset.subcircuits(".subckt bad d g s b\n%s\n.ends bad\n" % device)
        with pytest.raises(SimFailed):
            offset.varied(cells, seed=1, blocks=("bad",), vary=("bad",))

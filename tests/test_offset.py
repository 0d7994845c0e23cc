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


# search: next phases, the phase limit and far zeros ---------------------------------------------

SLOPE = 6e-9 / 1e-12        # 6 nA a ps
LIMIT = 90e-12


def test_next_phases_bracketed_is_done():
    """Every case with a rising sign change needs no further phase."""
    currents = np.array([[-3e-9, -1e-9, -2e-9], [3e-9, 5e-9, 4e-9]])
    assert offset.next_phases([0, 1e-12], currents, SLOPE, LIMIT) == []


def test_next_phases_predicts_and_overshoots():
    """-12 nA at 0 ps with 6 nA/ps predicts a zero at +2 ps: the next phase is 1.3 x 2 + 1 ps."""
    out = offset.next_phases([0.0], np.array([[-12e-9]]), SLOPE, LIMIT)
    assert out == pytest.approx([3.6e-12])
    out = offset.next_phases([0.0], np.array([[12e-9]]), SLOPE, LIMIT)
    assert out == pytest.approx([-3.6e-12])


def test_next_phases_widens_by_the_span():
    """A flat current far from the zero predicts little, so from the third phase the span tried
    sets the step: from 0, 4 and 10 ps (span 10 ps) the next phase is 20 ps, not
    10 + 1.3 x 0.5 + 1 ps; from two phases it is the prediction."""
    out = offset.next_phases([0.0, 4e-12, 10e-12], np.array([[-4e-9], [-3.5e-9], [-3e-9]]),
                             SLOPE, LIMIT)
    assert out == pytest.approx([20e-12])
    out = offset.next_phases([0.0, 10e-12], np.array([[-4e-9], [-3e-9]]), SLOPE, LIMIT)
    assert out == pytest.approx([10e-12 + 0.65e-12 + 1e-12])


def test_next_phases_both_sides():
    """One case open below and another open above give one phase on each side."""
    currents = np.array([[6e-9, -6e-9], [12e-9, -3e-9]])
    out = offset.next_phases([0.0, 6e-12], currents, SLOPE, LIMIT)
    assert out == pytest.approx([-1.3e-12 - 1e-12, 6e-12 + 0.65e-12 + 1e-12])


def test_next_phases_stops_at_the_limit():
    """A far zero is sought up to the limit and no further."""
    out = offset.next_phases([0.0, 30e-12, 60e-12], np.array([[-9e-9], [-7e-9], [-6e-9]]),
                             SLOPE, LIMIT)
    assert out == pytest.approx([LIMIT])


def test_next_phases_reaches_the_limit_in_passes():
    """A current that never crosses zero reaches the limit within the bench's passes, and the
    pass after that raises Unbracketed."""
    phases, currents = [0.0], [[-1e-9]]
    for _ in range(offset.PASSES):
        try:
            new = offset.next_phases(phases, np.array(currents), SLOPE, LIMIT)
        except offset.Unbracketed:
            break
        assert len(new) == 1
        phases.append(new[0])
        currents.append([-1e-9])
    else:
        pytest.fail("the search did not give up within PASSES")
    assert max(phases) == pytest.approx(LIMIT)


def test_next_phases_unbracketed_fails():
    """An open side whose outermost phase sits at the limit raises, below and above."""
    with pytest.raises(offset.Unbracketed):
        offset.next_phases([0.0, LIMIT], np.array([[-9e-9], [-1e-9]]), SLOPE, LIMIT)
    with pytest.raises(offset.Unbracketed):
        offset.next_phases([-LIMIT, 0.0], np.array([[1e-9], [9e-9]]), SLOPE, LIMIT)


def test_next_phases_measured_short_of_the_limit_fails():
    """An instance placed at the limit measures a phase a little short of it (its own ck
    offset): that still ends the search, and the message gives the current nearest zero."""
    with pytest.raises(offset.Unbracketed, match=r"-1\.0 nA at 30\.0 ps"):
        offset.next_phases([0.0, 30e-12, LIMIT - 0.2e-12],
                           np.array([[-90e-9], [-1e-9], [-40e-9]]), SLOPE, LIMIT)


@pytest.mark.parametrize("phases, currents, slope, limit", [
    ([0.0], [[np.nan]], SLOPE, LIMIT),                 # not a number
    ([0.0], [[1e-9]], -SLOPE, LIMIT),                  # falling slope
    ([0.0], [[1e-9]], SLOPE, 0.0),                     # no limit
    ([0.0, 1e-12], [[1e-9]], SLOPE, LIMIT),            # mismatched
])
def test_next_phases_garbled_fails(phases, currents, slope, limit):
    """A NaN, a falling slope, no limit or mismatched arrays raise."""
    with pytest.raises(ValueError):
        offset.next_phases(phases, np.array(currents), slope, limit)


def test_phase_limit_and_quarter():
    """At N = 20 the ring period is 200 ps: the search limit is 90 ps, the quarter 50 ps."""
    assert offset.phase_limit(20) == pytest.approx(90e-12)
    assert offset.quarter_period(20) == pytest.approx(50e-12)
    assert offset.phase_limit(28) == pytest.approx(0.45 / 7e9)


def test_far_zeros_counts_both_signs():
    """Zeros of -60, 10 and 51 ps against a quarter of 50 ps: two lie past it."""
    assert offset.far_zeros([-60.0, 10.0, 51.0], 50.0) == 2
    assert offset.far_zeros([[1.0, 2.0], [3.0, -4.0]], 50.0) == 0


def test_far_zeros_garbled_fails():
    """A NaN zero or no quarter period raise."""
    with pytest.raises(ValueError):
        offset.far_zeros([np.nan], 50.0)
    with pytest.raises(ValueError):
        offset.far_zeros([1.0], 0.0)


def test_far_zero_counts_in_the_figure():
    """A seed whose zero lies past a quarter period enters the figure as it is: the figure grows
    past the quarter period and is never skipped."""
    errors = np.array([1, -2, 0.5, 60]) * 1e-12
    _, _, figure = offset.spread(errors)
    assert figure > 50e-12


def test_seeded_cell_is_the_bench_block():
    """A block's seeded copy holds that block alone, with the draws the bench gives it."""
    text = "".join(".subckt %s d g s b\nNm1 d g s b nmos_rvt l=20n nfin=%d\n.ends %s\n"
                   % (name, k + 1, name) for k, name in enumerate(offset.BLOCKS))
    cells = offset.subcircuits(text)
    cell = offset.seeded_cell(cells, 3, "cp")
    whole, _ = offset.varied(cells, 3, vary=("cp",))
    assert cell.count(".subckt") == 1 and cell.startswith(".subckt cp_s3 ")
    assert cell.strip() in whole
    assert "delvtrand=" in cell
    assert cell != offset.seeded_cell(cells, 4, "cp")

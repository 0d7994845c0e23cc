"""Tests of the offset bench's figure and search code (bench/offset.py)."""
import numpy as np
import pytest

import benchlib
import offset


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
    a, b = benchlib.fourier(t, 0.35 + 0.3 * np.cos(w * t) - 0.1 * np.sin(3 * w * t), period, 5)
    assert a == pytest.approx([0.35, 0.3, 0, 0, 0, 0], abs=1e-5)
    assert b[1:] == pytest.approx([0, 0, -0.1, 0, 0], abs=1e-5)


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


def test_gain_known():
    """+-20 mV on A gives +-10 nA and on B +-12 nA: Gm is (20 + 24) nA / 80 mV = 550 nS, and a
    pair read the other way round lowers it."""
    assert offset.gain([10e-9, -10e-9, 12e-9, -12e-9], 0.02) == pytest.approx(550e-9)
    assert offset.gain([10e-9, -10e-9, -12e-9, 12e-9], 0.02) == pytest.approx(-50e-9)


@pytest.mark.parametrize("currents, vd", [([1e-9, 2e-9, 3e-9], 0.02), ([1e-9, np.nan, 0, 0], 0.02),
                                          ([1e-9, 0, 0, 0], 0.0)])
def test_gain_garbled_fails(currents, vd):
    """Three currents, a NaN or no held difference raise."""
    with pytest.raises(ValueError):
        offset.gain(currents, vd)


# search from the nominal's shape -----------------------------------------------------------------

PS = 1e-12
NA = 1e-9


def tanh_shape(points=41):
    """A bent shape like the nominal's: 100 nA tanh((phase - 1 ps) / 15 ps), -40 to 40 ps."""
    p = np.linspace(-40, 40, points) * PS
    return offset.shape_fit(p, 100 * NA * np.tanh((p - 1 * PS) / (15 * PS)))


def tanh_zero(scale, shift):
    """Phase where scale x the tanh shape + shift crosses zero."""
    return (1 + 15 * np.arctanh(-shift / scale / (100 * NA))) * PS


def test_shape_fit_cuts_to_the_rising_run():
    """Points past the curve's top are left out; the rising run that holds the zero stays."""
    p = np.array([-20, -10, 0, 10, 20, 30]) * PS
    i = np.array([-60, -30, 5, 30, 40, 35]) * NA
    phases, currents = offset.shape_fit(p[::-1], i[::-1])
    assert phases == pytest.approx(p[:5])
    assert currents == pytest.approx(i[:5])


@pytest.mark.parametrize("phases, currents", [
    ([0, 1 * PS], [-1 * NA, 1 * NA]),                          # two points
    ([0, 1 * PS, 2 * PS], [1 * NA, -1 * NA, -2 * NA]),         # falling
    ([0, 1 * PS, 1 * PS], [-1 * NA, 1 * NA, 2 * NA]),          # repeated phase
    ([0, 1 * PS, 2 * PS], [-1 * NA, np.nan, 2 * NA]),          # not a number
])
def test_shape_fit_garbled_fails(phases, currents):
    """Fewer than three rising points, a repeated phase or a NaN raise."""
    with pytest.raises(ValueError):
        offset.shape_fit(phases, currents)


def test_shape_phase_inverts_the_shape():
    """On a line of 6 nA/ps through 1 ps, 0 nA sits at 1 ps and -30 nA at -4 ps."""
    p = np.array([-20, -5, 0, 10, 20]) * PS
    shape = offset.shape_fit(p, 6 * NA / PS * (p - 1 * PS))
    assert offset.shape_phase(shape, 0.0) == pytest.approx(1 * PS, abs=1e-3 * PS)
    assert offset.shape_phase(shape, -30 * NA) == pytest.approx(-4 * PS, abs=1e-3 * PS)
    with pytest.raises(offset.OffShape):
        offset.shape_phase(shape, 200 * NA)


def test_shape_zeros_one_point_shifts():
    """A seed 40 nA above the shape has its zero early, where the shape reads -40 nA; 40 nA
    below, late. One point anywhere on the curve gives it."""
    shape = tanh_shape()
    for shift in (40 * NA, -40 * NA):
        for at in (-12 * PS, 3 * PS, 20 * PS):
            current = offset.shape_at(shape, at) + shift
            z = offset.shape_zeros(shape, [at], np.array([[current]]))
            assert z[0] == pytest.approx(tanh_zero(1, shift), abs=0.02 * PS)
    assert tanh_zero(1, 40 * NA) < 0 < tanh_zero(1, -40 * NA)


def test_shape_zeros_two_points_scale():
    """A seed 1.3 x the shape plus 25 nA, measured at -10 and 0 ps, has its zero where
    1.3 x the shape reads -25 nA; a second case 12 nA higher, earlier."""
    shape = tanh_shape()
    p = np.array([-10, 0]) * PS
    base = 1.3 * offset.shape_at(shape, p) + 25 * NA
    i = np.stack([base, base + 12 * NA], axis=1)
    z = offset.shape_zeros(shape, p, i)
    assert z[0] == pytest.approx(tanh_zero(1.3, 25 * NA), abs=0.02 * PS)
    assert z[1] == pytest.approx(tanh_zero(1.3, 37 * NA), abs=0.02 * PS)
    assert z[1] < z[0]


def test_shape_zeros_points_in_either_order():
    """The two points give the same zero in either order."""
    shape = tanh_shape()
    p = np.array([-10, 4]) * PS
    i = (0.8 * offset.shape_at(shape, p) - 20 * NA)[:, None]
    assert offset.shape_zeros(shape, p, i) == pytest.approx(offset.shape_zeros(shape, p[::-1],
                                                                               i[::-1]))


def test_shape_zeros_off_the_shape_fails():
    """A seed whose offset the shape cannot cancel, or whose two points fall, raises OffShape."""
    shape = tanh_shape()
    with pytest.raises(offset.OffShape):
        offset.shape_zeros(shape, [0.0], np.array([[-150 * NA]]))
    with pytest.raises(offset.OffShape):
        offset.shape_zeros(shape, [-5 * PS, 5 * PS], np.array([[10 * NA], [-10 * NA]]))
    with pytest.raises(ValueError):
        offset.shape_zeros(shape, [0.0, 1 * PS], np.array([[np.nan], [1 * NA]]))


def test_shape_step_done_and_next():
    """From one point, a zero 0.5 ps away is taken and one 6 ps away asks for a phase there;
    from two points the wider distance of two or more applies."""
    shape = tanh_shape()
    near, limit = (2 * PS, 8 * PS), 90 * PS
    zero = tanh_zero(1, 30 * NA)
    at = zero + 0.5 * PS
    zeros, nxt = offset.shape_step(shape, [at], np.array([[offset.shape_at(shape, at) + 30 * NA]]),
                                   near, limit)
    assert nxt is None and zeros[0] == pytest.approx(zero, abs=0.02 * PS)
    at = zero + 6 * PS
    zeros, nxt = offset.shape_step(shape, [at], np.array([[offset.shape_at(shape, at) + 30 * NA]]),
                                   near, limit)
    assert nxt == pytest.approx(zero, abs=0.02 * PS)
    p = np.array([zero + 6 * PS, zero + 9 * PS])
    i = (offset.shape_at(shape, p) + 30 * NA)[:, None]
    zeros, nxt = offset.shape_step(shape, p, i, near, limit)
    assert nxt is None and zeros[0] == pytest.approx(zero, abs=0.02 * PS)


def test_shape_step_one_point_takes_the_scale():
    """A seed at 0.7 x the shape less 20 nA, measured once 3 ps from its zero, has its zero
    from the scale it is given, and a scale of 1 misses it."""
    shape = tanh_shape()
    zero = tanh_zero(0.7, -20 * NA)
    at = zero + 3 * PS
    i = np.array([[0.7 * offset.shape_at(shape, at) - 20 * NA]])
    zeros, _ = offset.shape_step(shape, [at], i, (4 * PS, 8 * PS), 90 * PS, scale=0.7)
    assert zeros[0] == pytest.approx(zero, abs=0.02 * PS)
    zeros, _ = offset.shape_step(shape, [at], i, (4 * PS, 8 * PS), 90 * PS)
    assert abs(zeros[0] - zero) > 0.5 * PS
    with pytest.raises(ValueError):
        offset.shape_zeros(shape, [at], i, scale=0.0)


def test_shape_step_past_the_limit_fails():
    """An estimate past the search limit raises OffShape, so the widening search takes over."""
    shape = tanh_shape()
    with pytest.raises(offset.OffShape):
        offset.shape_step(shape, [0.0], np.array([[offset.shape_at(shape, 0.0) - 90 * NA]]),
                          (1 * PS, 2 * PS), 20 * PS)


# loads on the nets between blocks ----------------------------------------------------------------

def test_instance_lines_carry_the_wire_and_logic_loads():
    """Every net between blocks of an instance carries {cw} once, and clk the logic's pins."""
    cells = {"bias": (["pd", "ib_sspd", "ib_cp", "ib_pfd", "ib_vco", "vdd", "vss"], "", []),
             "refbuf": (["refin", "ck", "ckb", "clk", "pd", "vdd", "vss"], "", []),
             "sspd": (["vin", "ck", "ckb", "ib", "vap", "van", "vbp", "vbn", "pd", "vdd", "vss"],
                      "", []),
             "cp": (["vap", "van", "vbp", "vbn", "ck", "ckb", "ib", "out", "pd", "vdd", "vss"],
                    "", [])}
    lines = "\n".join(offset.instance_lines(cells, "_s3", "s3", 8, "0")).splitlines()
    loads = [x.split() for x in lines if x.startswith("Cw_")]
    assert sorted(w[1] for w in loads) == sorted(n + "_s3" for n in offset.WIRED)
    assert all(w[2:] == ["0", "{cw}"] for w in loads)
    clk = [x.split() for x in lines if x.startswith("Clogic_")]
    pins = "%.4ff" % (benchlib.logic_pins()["clk"] * 1e15)
    assert clk == [["Clogic_clk_s3", "clk_s3", "0", pins]]
    assert 70 < benchlib.logic_pins()["clk"] * 1e15 < 90


def test_largest_step_is_a_twentieth_of_the_ring():
    """10 ps at N = 20 (200 ps ring period), 7 ps at N = 28 (142.9 ps, rounded down)."""
    assert offset.largest_step(20) == pytest.approx(10e-12)
    assert offset.largest_step(28) == pytest.approx(7e-12)
    assert offset.largest_step(28) < offset.largest_step(24) < offset.largest_step(20)

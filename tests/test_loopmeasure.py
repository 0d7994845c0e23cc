"""Tests of the loop bench's measurements (bench/loopmeasure.py) on synthetic edges and waves."""
import numpy as np
import pytest

import loopmeasure as lm
from spicerun import SimFailed
from synth import clock_points, pm_edges, sample

VDD = 0.7
TREF = 4e-9
N = 24
FOUT = N / TREF
T_RING = 1 / FOUT
EDGE = 20e-12


def ring(f, t_stop, t0=0.1e-9):
    rises = np.arange(t0, t_stop - 1 / f, 1 / f)
    grid = np.arange(0, t_stop, 1e-12)
    return grid, sample(grid, clock_points(rises, rises + 0.5 / f, EDGE, VDD))


# edges and frequency -----------------------------------------------------------------------------

def test_rising_edges():
    """Rising crossings of a clock come back at its edge times, falling ones do not."""
    t, v = ring(6e9, 3e-9)
    e = lm.rising_edges(t, v, VDD / 2, "p0")
    assert np.max(abs(e - (0.1e-9 + np.arange(len(e)) / 6e9))) < 1e-15


@pytest.mark.parametrize("garble", ["few", "shape", "nan", "order"])
def test_rising_edges_garbled_fails(garble):
    """Too few edges, mismatched arrays, a NaN or time running backwards raise SimFailed."""
    t, v = ring(6e9, 3e-9)
    if garble == "few":
        t, v = t[:200], v[:200]
    elif garble == "shape":
        v = v[:-1]
    elif garble == "nan":
        v = v.copy()
        v[500] = np.nan
    else:
        t = t.copy()
        t[100], t[101] = t[101], t[100]
    with pytest.raises(SimFailed):
        lm.rising_edges(t, v, VDD / 2, "p0", least=5)


@pytest.mark.parametrize("f", [5.0e9, 6.0e9, 7.1e9])
def test_ring_frequency(f):
    """The frequency from rising edges in the window is the ring's own, within 10 ppm."""
    t, v = ring(f, 6e-9)
    assert lm.ring_frequency(t, v, VDD / 2, (1.5e-9, 5.5e-9)) == pytest.approx(f, rel=1e-5)


def test_ring_frequency_window_only():
    """Edges outside the window do not count: a ring that halves its frequency after the window
    reads the frequency inside it."""
    t, v = ring(6e9, 6e-9)
    late = t > 5.6e-9
    v[late] = VDD / 2 + 0.3 * np.sin(2 * np.pi * 3e9 * t[late])
    assert lm.ring_frequency(t, v, VDD / 2, (1.5e-9, 5.5e-9)) == pytest.approx(6e9, rel=1e-5)


def test_ring_frequency_no_oscillation_fails():
    """A ring that does not oscillate raises SimFailed."""
    t = np.linspace(0, 6e-9, 6001)
    with pytest.raises(SimFailed):
        lm.ring_frequency(t, np.full_like(t, VDD / 2 - 0.01), VDD / 2, (1.5e-9, 5.5e-9))


def test_slope_at_crossings():
    """A triangle rising at 0.7 V in 20 ps crosses with 35 V/ns, not the falling slope."""
    t = np.arange(0, 2e-9, 1e-12)
    rises = 0.1e-9 + np.arange(10) * 0.15e-9
    v = sample(t, clock_points(rises, rises + 0.05e-9, 20e-12, VDD))
    assert lm.slope_at_crossings(t, v, VDD / 2) == pytest.approx(VDD / 20e-12, rel=1e-9)


def test_phase_edges_known_ring():
    """A ring 300 ppm fast whose wave crosses at phase 0.25 has its edges where 6.0018 GHz t - 0.25
    is whole, on a coarse 7 ps grid, to within a femtosecond."""
    f, fast = 6e9, 6e9 * 1.0003
    t = np.arange(0, 3e-9, 7e-12)
    psi = (fast - f) * t
    e = lm.phase_edges(t, psi, f, 0.25, "ring")
    expect = (np.arange(18) + 0.25) / fast
    assert len(e) == 18
    assert np.max(abs(e - expect)) < 1e-15


def test_phase_edges_follow_psi_sign():
    """A phase lead of 0.01 cycle (psi up) brings every edge 1.67 ps earlier."""
    t = np.arange(0, 2e-9, 5e-12)
    base = lm.phase_edges(t, np.zeros_like(t), 6e9, 0.0, "ring")
    early = lm.phase_edges(t, np.full_like(t, 0.01), 6e9, 0.0, "ring")
    assert lm.phase_to_clock(early, base) == pytest.approx(np.full(len(base), -0.01 / 6e9),
                                                           abs=1e-17)


@pytest.mark.parametrize("garble", ["backwards", "jump", "few", "nan"])
def test_phase_edges_garbled_fails(garble):
    """A phase that runs backwards or jumps a whole cycle between samples, too few edges, or a
    NaN raise SimFailed."""
    t = np.arange(0, 2e-9, 5e-12)
    psi = np.zeros_like(t)
    if garble == "backwards":
        psi[200:] -= 0.2 * 6e9 * (t[200:] - t[199]) * 6
    elif garble == "jump":
        psi[150:] += 1.5
    elif garble == "few":
        t, psi = t[:40], psi[:40]
    else:
        psi[10] = np.nan
    with pytest.raises(SimFailed):
        lm.phase_edges(t, psi, 6e9, 0.0, "ring", least=3)


# phase against the clock and cycles a period -----------------------------------------------------

def test_phase_to_clock_sign_and_nearest():
    """Each clock edge takes its nearest ring edge: a ring 3 ps early reads -3 ps, 5 ps late
    +5 ps, however near the next ring edge lies."""
    ringe = 0.2e-9 + np.arange(200) * T_RING
    clock = np.array([ringe[30] + 3e-12, ringe[60] - 5e-12, ringe[90] + 0.49 * T_RING])
    e = lm.phase_to_clock(ringe, clock)
    assert e == pytest.approx([-3e-12, 5e-12, -0.49 * T_RING], abs=1e-18)


def test_cycles_per_period():
    """N ring edges in each period, whether the ring edge sits just before or just after the
    clock edge."""
    for lead in (+1e-12, -1e-12):
        ringe = 0.2e-9 + np.arange(24 * 12) * T_RING
        clock = ringe[::24][1:11] + lead
        assert np.all(lm.cycles_per_period(ringe, clock, FOUT) == N)


@pytest.mark.parametrize("change, expect", [("drop", N - 1), ("extra", N + 1)])
def test_cycles_per_period_slip(change, expect):
    """A missing ring edge reads N - 1 in its period, an extra one N + 1, the others N."""
    ringe = 0.2e-9 + np.arange(24 * 12) * T_RING
    clock = ringe[::24][1:11] + 1e-12
    if change == "drop":
        ringe = np.delete(ringe, 24 * 5 + 7)
    else:
        ringe = np.sort(np.append(ringe, ringe[24 * 5 + 7] + 0.5 * T_RING))
    c = lm.cycles_per_period(ringe, clock, FOUT)
    assert c[4] == expect
    assert np.all(np.delete(c, 4) == N)


# settling ----------------------------------------------------------------------------------------

def test_settling_locked():
    """A flat phase with N cycles in every period is settled, its phase read with its sign."""
    s = lm.settling(np.full(32, -3e-12), np.full(32, N), N)
    assert s["settled"] and s["phase"] == pytest.approx(-3e-12)
    assert s["drift"] == pytest.approx(0.0, abs=1e-18) and s["spread"] == 0.0


@pytest.mark.parametrize("walk", [+2e-12, -2e-12])
def test_settling_drift(walk):
    """A phase walking 2 ps over 32 periods, either way, drifts 24/31 of it (the last 8 periods'
    mean against the first 8's) and is not settled."""
    s = lm.settling(np.linspace(0, walk, 32), np.full(32, N), N)
    assert s["drift"] == pytest.approx(2e-12 * 24 / 31, rel=1e-9)
    assert not s["settled"]


@pytest.mark.parametrize("first", [+1.6e-12, -1.6e-12])
def test_settling_spread(first):
    """Phases of +-1.6 ps alternating spread 3.2 ps and are not settled, whichever comes first."""
    e = first * (-1.0) ** np.arange(32)
    s = lm.settling(e, np.full(32, N), N)
    assert s["spread"] == pytest.approx(3.2e-12) and not s["settled"]
    assert s["drift"] < 1e-15


@pytest.mark.parametrize("bad", [N - 1, N + 1])
def test_settling_wrong_count(bad):
    """One period with N - 1 or N + 1 ring cycles is not settled, and the extreme is reported."""
    cycles = np.full(32, N)
    cycles[20] = bad
    s = lm.settling(np.zeros(32), cycles, N)
    assert not s["settled"]
    assert (s["cycles_min"], s["cycles_max"]) == (min(bad, N), max(bad, N))


def test_settling_garbled_fails():
    """Fewer than 16 phases, no periods or a NaN raise SimFailed."""
    with pytest.raises(SimFailed):
        lm.settling(np.zeros(10), np.full(10, N), N)
    with pytest.raises(SimFailed):
        lm.settling(np.zeros(32), np.array([]), N)
    e = np.zeros(32)
    e[3] = np.nan
    with pytest.raises(SimFailed):
        lm.settling(e, np.full(32, N), N)


# spurs -------------------------------------------------------------------------------------------

def spur_db(beta):
    return 20 * np.log10(beta / 2)


def test_pm_spurs_known_sidebands():
    """beta cos(2 pi fm t) of phase gives sidebands of 20 log10(beta/2) dBc, each at its own
    offset: 0.02 rad at 250 MHz is -40.0 dBc, 0.005 rad at 500 MHz is -52.0 dBc."""
    edges = pm_edges(FOUT, 768, [0.02, 0.005], [250e6, 500e6], t0=0.37e-9)
    (s250, s500), f = lm.pm_spurs(edges, [250e6, 500e6])
    assert s250 == pytest.approx(spur_db(0.02), abs=0.2)
    assert s500 == pytest.approx(spur_db(0.005), abs=0.2)
    assert f == pytest.approx(FOUT, rel=1e-6)


def test_pm_spurs_order_follows_offsets():
    """With the larger tone at 500 MHz the two figures swap places."""
    edges = pm_edges(FOUT, 768, [0.005, 0.02], [250e6, 500e6], t0=0.37e-9)
    (s250, s500), _ = lm.pm_spurs(edges, [250e6, 500e6])
    assert s250 == pytest.approx(spur_db(0.005), abs=0.2)
    assert s500 == pytest.approx(spur_db(0.02), abs=0.2)


def test_pm_spurs_clean_clock():
    """An unmodulated clock shows no spur above -200 dBc."""
    edges = 0.37e-9 + np.arange(768) / FOUT
    (s250, s500), _ = lm.pm_spurs(edges, [250e6, 500e6])
    assert s250 < -200 and s500 < -200


def test_pm_spurs_ten_periods():
    """Ten reference periods, as the transistor cycles give, still read a -35 dBc tone within
    0.3 dB."""
    beta = 2 * 10 ** (-35 / 20)
    edges = pm_edges(FOUT, 240, [beta], [250e6], t0=0.37e-9)
    (s250, s500), _ = lm.pm_spurs(edges, [250e6, 500e6])
    assert s250 == pytest.approx(-35.0, abs=0.3)
    assert s500 < -60


def test_pm_spurs_too_few_edges_fails():
    """A window shorter than one period of the lowest offset cannot measure it and fails."""
    edges = pm_edges(FOUT, 12, [0.05], [250e6], t0=0.37e-9)
    with pytest.raises(SimFailed):
        lm.pm_spurs(edges, [250e6, 500e6])


@pytest.mark.parametrize("edges, fm", [(np.array([]), [250e6]),
                                       (0.37e-9 + np.arange(768) / FOUT, []),
                                       ((0.37e-9 + np.arange(768) / FOUT)[::-1], [250e6])])
def test_pm_spurs_garbled_fails(edges, fm):
    """No edges, no offset or edges out of order raise SimFailed."""
    with pytest.raises(SimFailed):
        lm.pm_spurs(edges, fm)


# step response and the model comparison ----------------------------------------------------------

@pytest.mark.parametrize("tau", [20e-9, 40e-9])
def test_step_figures_first_order(tau):
    """A first-order response peaks at 100 % and enters +-10 % at tau ln 10, within one sample
    spacing of 0.1 ns."""
    times = np.arange(0, 400e-9, 0.1e-9)
    peak, settle = lm.step_figures(times, 1 - np.exp(-times / tau))
    assert peak == pytest.approx(1.0, abs=1e-4)
    assert tau * np.log(10) - 0.1e-9 < settle <= tau * np.log(10)


def test_step_figures_overshoot():
    """A response that overshoots to 130 % and rings down reports 1.3 and the last time outside
    +-10 %."""
    times = np.arange(0, 400e-9, 0.1e-9)
    late = times - 50e-9
    response = 1 + 0.3 * np.exp(-late / 40e-9) * np.cos(2 * np.pi * late / 200e-9)
    response[times < 50e-9] = times[times < 50e-9] / 50e-9 * 1.3
    peak, settle = lm.step_figures(times, response)
    assert peak == pytest.approx(1.3, abs=1e-6)
    outside = np.nonzero(abs(response - 1) > 0.1)[0]
    assert settle == times[outside[-1]]


def test_step_figures_garbled_fails():
    """No samples, mismatched arrays or a NaN raise SimFailed."""
    with pytest.raises(SimFailed):
        lm.step_figures(np.array([]), np.array([]))
    with pytest.raises(SimFailed):
        lm.step_figures(np.arange(5.0), np.ones(4))
    with pytest.raises(SimFailed):
        lm.step_figures(np.arange(3.0), np.array([0.5, np.nan, 1.0]))


def test_grid_offsets():
    """Ring edges 2 ps late of an ideal 6 GHz grid read +2 ps each, whatever their index."""
    ringe = 1e-9 + np.arange(300) / FOUT + 2e-12
    assert lm.grid_offsets(ringe, 1e-9, FOUT) == pytest.approx(np.full(300, 2e-12), abs=1e-18)


def test_period_means():
    """Each period's mean is the mean of the samples that start in it."""
    t = np.arange(0, 12e-9, 0.5e-9)
    x = np.floor(t / TREF) * 10 + 1
    means = lm.period_means(t, x, np.array([0.0, 4e-9, 8e-9, 12e-9]))
    assert means == pytest.approx([1.0, 11.0, 21.0])


def test_period_means_empty_period_fails():
    """A period with no sample raises SimFailed."""
    t = np.array([0.5e-9, 1e-9, 9e-9])
    with pytest.raises(SimFailed):
        lm.period_means(t, np.ones(3), np.array([0.0, 4e-9, 8e-9, 12e-9]))


@pytest.mark.parametrize("sign", [+1, -1])
def test_model_error_pct(sign):
    """Run and model equal except 5 % of the step in one period read 5 %, either sign, and
    reference-rate ripple on the run averages out."""
    t = np.arange(0, 40e-9, 0.01e-9)
    starts = np.arange(0, 40e-9 + 1e-15, TREF)
    model = 1 - np.exp(-t / 10e-9)
    run = model + 0.02 * np.sin(2 * np.pi * t / TREF) + 0.02 * np.sin(4 * np.pi * t / TREF)
    run[(t >= 12e-9) & (t < 16e-9)] += sign * 0.05
    assert lm.model_error_pct(t, run, model, starts) == pytest.approx(5.0, abs=0.01)


def test_model_error_pct_garbled_fails():
    """Responses of different lengths, or a NaN, raise SimFailed."""
    t = np.arange(0, 40e-9, 0.01e-9)
    starts = np.arange(0, 40e-9 + 1e-15, TREF)
    with pytest.raises(SimFailed):
        lm.model_error_pct(t, np.ones(len(t)), np.ones(len(t) - 1), starts)
    bad = np.ones(len(t))
    bad[7] = np.nan
    with pytest.raises(SimFailed):
        lm.model_error_pct(t, bad, np.ones(len(t)), starts)


# correction sign ---------------------------------------------------------------------------------

@pytest.mark.parametrize("offset, current, right", [(-3e-12, -2e-9, True), (3e-12, 2e-9, True),
                                                    (-3e-12, 2e-9, False), (3e-12, -2e-9, False),
                                                    (3e-12, 0.0, False), (0.0, 2e-9, False)])
def test_correction_right(offset, current, right):
    """A ring early must pull vctl down and a ring late push it up; the wrong sign or no
    correction at all is not right."""
    assert lm.correction_right(offset, current) is right


def test_correction_right_garbled_fails():
    """A NaN offset or current raises SimFailed."""
    with pytest.raises(SimFailed):
        lm.correction_right(np.nan, 1e-9)
    with pytest.raises(SimFailed):
        lm.correction_right(1e-12, np.nan)


# averages, delays, the waveform fit --------------------------------------------------------------

def test_mean_over():
    """The mean of i = -2 mA + ramp over a window is the ramp's centre value, sign kept, within
    a time step at the window's ends."""
    t = np.linspace(0, 10e-9, 1001)
    i = -2e-3 + 1e-3 * t / 10e-9
    assert lm.mean_over(t, i, 2e-9, 6e-9) == pytest.approx(-2e-3 + 0.4e-3, abs=1e-6)


def test_mean_over_empty_window_fails():
    """A window holding fewer than two samples raises SimFailed."""
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(SimFailed):
        lm.mean_over(t, np.ones(11), 2.1e-9, 2.9e-9)


def test_delay_after():
    """Edges 30 ps after each trigger read 30 ps, folded into the period."""
    triggers = 1e-9 + np.arange(10) * TREF
    assert lm.delay_after(triggers[:-1] + 30e-12, triggers, TREF) == pytest.approx(30e-12)
    assert lm.delay_after(triggers[1:] - 30e-12, triggers, TREF) == pytest.approx(TREF - 30e-12)


def test_delay_after_edge_before_triggers_fails():
    """An edge before every trigger raises SimFailed."""
    with pytest.raises(SimFailed):
        lm.delay_after(np.array([0.5e-9]), 1e-9 + np.arange(3) * TREF, TREF)


def test_wrap():
    """Values fold into [-period/2, period/2), keeping their sign inside it."""
    assert lm.wrap([0.3, -0.3, 0.6, 2.5, -0.5], 1.0) == pytest.approx([0.3, -0.3, -0.4, -0.5, -0.5])


def test_fourier_fit_and_crossing():
    """A ring wave 0.35 + 0.3 sin(2 pi (phase - 0.1)) fitted from its edges crosses mid-level
    rising at phase 0.1 with a slope of 0.6 pi V a cycle, and its fit error is nil."""
    ringe = 0.2e-9 + np.arange(40) * T_RING
    t = np.linspace(0.2e-9, ringe[-1], 20000)
    phase = (t - 0.2e-9) / T_RING
    v = 0.35 + 0.3 * np.sin(2 * np.pi * (phase - 0.1))
    c0, a, b, rms = lm.fourier_fit(t, v, ringe, 3)
    assert c0 == pytest.approx(0.35, abs=1e-9) and rms < 1e-9
    p, slope = lm.fourier_crossing(c0, a, b, 0.35)
    assert p == pytest.approx(0.1, abs=1e-4)
    assert slope == pytest.approx(0.6 * np.pi, rel=1e-3)
    assert lm.fourier_value(c0, a, b, np.array([0.35]))[0] == pytest.approx(0.65, abs=1e-6)


def test_fourier_crossing_none_fails():
    """A wave that never reaches the level raises SimFailed."""
    with pytest.raises(SimFailed):
        lm.fourier_crossing(0.1, np.array([0.05]), np.array([0.0]), 0.35)

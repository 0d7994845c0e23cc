"""Tests of the model bench's own measurements (bench/model.py): filter, band search and lock
point."""
import numpy as np
import pytest

from conftest import load_bench
from spicerun import SimFailed

bench = load_bench("model")


def test_filter_design_of_the_block():
    """The loop filter's own design values are read from its .subckt line."""
    assert bench.filter_design() == pytest.approx({"rf": 8e3, "c1": 10e-12, "c2": 0.5e-12})


def test_filter_design_garbled_fails(tmp_path):
    """A filter file without the subcircuit, or without c2, raises SimFailed."""
    path = tmp_path / "lf.sp"
    path.write_text("* Loop filter\n.subckt other out\n.ends other\n")
    with pytest.raises(SimFailed):
        bench.filter_design(str(path))
    path.write_text("* Loop filter\n.subckt lf out vdd vss rf=8k c1=10p\n.ends lf\n")
    with pytest.raises(SimFailed):
        bench.filter_design(str(path))


def test_band_count():
    """At 6 GHz a 64-cycle window at /20 holds 76.8 fb periods: 76 counts at phase 0, 77 from
    phase 0.2 on."""
    assert bench.band_count(6e9, 0.0) == 76
    assert bench.band_count(6e9, 0.25) == 77


BANDS = 7.4e9 * 0.95 ** np.arange(16)       # band 15 the slowest


@pytest.mark.parametrize("n, band", [(24, 4), (28, 1)])
def test_band_search(n, band):
    """The band whose count is nearest 64 N / 20 is found at every seed: band 4 (6.03 GHz) for
    N = 24, band 1 (7.03 GHz) for N = 28."""
    for seed in range(20):
        assert bench.band_search(lambda b: BANDS[b], n, seed) == band


def test_lock_point():
    """On a line f = 5 GHz + 3 GHz/V vctl, 6.2 GHz is at 0.4 V, in either order of the points."""
    v = np.array([0.2, 0.35, 0.5])
    f = 5e9 + 3e9 * v
    assert bench.lock_point(v, f, 6.2e9) == pytest.approx(0.4, abs=1e-9)
    assert bench.lock_point(v[::-1], f[::-1], 6.2e9) == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("freq, target", [([5.6e9, 5.5e9, 6.5e9], 6.2e9),
                                          ([5.6e9, 6.0e9, 6.5e9], 6.8e9),
                                          ([5.6e9, np.nan, 6.5e9], 6.2e9)])
def test_lock_point_garbled_fails(freq, target):
    """A band that does not rise with vctl, a target outside it, or a NaN raise."""
    with pytest.raises((SimFailed, ValueError)):
        bench.lock_point([0.2, 0.35, 0.5], freq, target)


def admittance(f, r, c1, c2):
    w = 2 * np.pi * np.asarray(f)
    return 1j * w * c2 + 1j * w * c1 / (1 + 1j * w * r * c1)


FILTER_F = np.logspace(5, 9, 41)


@pytest.mark.parametrize("r, c1, c2", [(8e3, 10e-12, 0.5e-12), (16e3, 10e-12, 0.5e-12),
                                       (8e3, 10e-12, 10e-12), (6.4e3, 8e-12, 0.4e-12)])
def test_filter_fit_recovers_the_values(r, c1, c2):
    """R, C1 and C2 come back from their own admittance to 1e-4, so a resistor of twice its value
    or C2 drawn as C1 reads as such."""
    values, misfit = bench.filter_fit(FILTER_F, admittance(FILTER_F, r, c1, c2))
    assert values["r_ohm"] == pytest.approx(r, rel=1e-4)
    assert values["c1_f"] == pytest.approx(c1, rel=1e-4)
    assert values["c2_f"] == pytest.approx(c2, rel=1e-4)
    assert misfit < 1e-6


def test_filter_fit_does_not_swap_c1_and_c2():
    """C1 is the capacitor in series with R: a filter of 0.5 pF in series and 10 pF across is not
    read as the design."""
    values, _ = bench.filter_fit(FILTER_F, admittance(FILTER_F, 8e3, 0.5e-12, 10e-12))
    assert values["c1_f"] == pytest.approx(0.5e-12, rel=1e-3)
    assert values["c2_f"] == pytest.approx(10e-12, rel=1e-3)


def test_filter_fit_misfit_of_another_network():
    """A plain capacitor with a parallel resistor is no series RC: the fit fails or reports a large
    misfit."""
    w = 2 * np.pi * FILTER_F
    y = 1 / 8e3 + 1j * w * 10e-12
    try:
        _, misfit = bench.filter_fit(FILTER_F, y)
    except ValueError:
        return
    assert misfit > bench.FILTER_FIT_LIMIT


@pytest.mark.parametrize("case", ["nan", "short", "negative", "falling"])
def test_filter_fit_garbled_fails(case):
    """A NaN, too few points, a negative conductance or frequencies out of order raise."""
    f = FILTER_F.copy()
    y = admittance(f, 8e3, 10e-12, 0.5e-12)
    if case == "nan":
        y[5] = np.nan
    elif case == "short":
        f, y = f[:4], y[:4]
    elif case == "negative":
        y = -y
    else:
        f = f[::-1]
    with pytest.raises(ValueError):
        bench.filter_fit(f, y)


def detector_rows(offsets, zone=(30e-12, 25e-12), current=(62e-6, 60e-6), window=(45e-12, 40e-12)):
    """Rows of (offset, charge, lk) of a pfd whose helper charges CURRENT past ZONE, DN side
    first, and a lock detector that reads 1 within WINDOW."""
    rows = []
    for o in offsets:
        k = 0 if o < 0 else 1
        charge = np.sign(o) * current[k] * max(abs(o) - zone[k] + 1e-12, 0.0)
        rows.append((o, charge, abs(o) <= window[k]))
    return rows


def test_detector_figures():
    """Current from the two outermost offsets, dead zone at 1 ps of it, window between points."""
    steps = np.arange(1, 100) * 2e-12
    offsets = list(-steps[::-1]) + list(steps) + [-300e-12, 300e-12]
    figures = bench.detector_figures(detector_rows(offsets))
    early, late = figures["early"], figures["late"]
    assert early["helper_a"] == pytest.approx(62e-6) and late["helper_a"] == pytest.approx(60e-6)
    assert early["dead_zone_s"] == pytest.approx(30e-12, abs=1e-14)
    assert late["dead_zone_s"] == pytest.approx(25e-12, abs=1e-14)
    assert early["window_s"] == pytest.approx(45e-12, abs=2e-12)
    assert late["window_s"] == pytest.approx(40e-12, abs=2e-12)


def test_detector_figures_need_both_sides():
    """Too few offsets on a side, or a charge that does not grow, raises SimFailed."""
    with pytest.raises(SimFailed):
        bench.detector_figures(detector_rows([-50e-12, 10e-12, 50e-12, 300e-12]))
    rows = detector_rows([-300e-12, -150e-12, -20e-12, 20e-12, 150e-12, 300e-12])
    rows[-1] = (300e-12, 0.0, False)
    with pytest.raises(SimFailed):
        bench.detector_figures(rows)


def test_fb_source_starts_high():
    """fb's source is high at time zero and rises at each given time."""
    text = bench.fb_source([1e-9, 5e-9], 0.7)
    values = [float(x) for x in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert levels[0] == 0.7 and times == sorted(times)
    assert np.interp(1e-9 + bench.FB_EDGE, times, levels) == 0.7
    assert np.interp(1e-9 - bench.FB_EDGE, times, levels) == 0.0


# the pump's lag ----------------------------------------------------------------------------------

class Corner:
    vdd = 0.7

    def __init__(self, folder):
        self.dir = str(folder)


def test_measure_pump_lag(monkeypatch, tmp_path):
    """The lag is the step response's mean delay at code 8, beside its 63 % time, on the bias
    current it is handed."""
    import pump
    seen = {}

    def step_response(ctx, code=pump.NOMINAL_CODE, vout=None, ib=None):
        seen["call"] = (ctx.dir, code, vout, ib)
        return 0.227e-9, 0.231e-9
    monkeypatch.setattr(pump, "step_response", step_response)
    ctx = Corner(tmp_path)
    assert bench.measure_pump_lag(ctx, 1e-5) == (0.227e-9, 0.231e-9)
    assert seen == {"call": (str(tmp_path), 8, None, 1e-5)}


def test_measure_pump_large_signal_reads_the_bias_once(monkeypatch, tmp_path):
    """The curve and the lag take one reading of the bias current between them."""
    import pump
    reads, handed = [], []
    monkeypatch.setattr(pump, "bias_current", lambda ctx, temp=None: reads.append(1) or 2e-6)
    monkeypatch.setattr(bench, "measure_pump_curve", lambda ctx, ib=None: handed.append(ib) or "c")
    monkeypatch.setattr(bench, "measure_pump_lag", lambda ctx, ib=None: handed.append(ib) or (1, 2))
    assert bench.measure_pump_large_signal(Corner(tmp_path)) == ("c", (1, 2))
    assert reads == [1] and handed == [2e-6, 2e-6]


@pytest.mark.parametrize("answer", [(-0.05e-9, 0.2e-9), (float("nan"), 0.2e-9),
                                    (0.2e-9, float("inf")), "refused"])
def test_measure_pump_lag_garbled_fails(monkeypatch, tmp_path, answer):
    """A negative or non-finite delay, or a response that step_delay refuses, fails the bench
    rather than hand the model no lag."""
    import pump

    def step_response(ctx, code=pump.NOMINAL_CODE, vout=None, ib=None):
        if answer == "refused":
            return pump.step_delay([0.0, 1e-9, 2e-9], [1.0, 1.0, 0.5], 0.5e-9)
        return answer
    monkeypatch.setattr(pump, "step_response", step_response)
    with pytest.raises(SimFailed):
        bench.measure_pump_lag(Corner(tmp_path))

"""Tests of the model at one corner (model/corner.py): the worst over the ratios."""
import numpy as np
import pytest

from model import corner, trim
from test_model_trim import characteristic


def blocks(slow_ratio):
    """Blocks at N = 20 and 28 with Kpd proportional to 1/N and sixteen codes 1.11 x apart. The
    ring at SLOW_RATIO tunes a third as steeply, so that the trim runs out of codes there and its
    loop is the narrower."""
    lock = {}
    for n in (20, 28):
        df = 0.4e9 / (3 if n == slow_ratio else 1)
        f = n * 250e6
        lock[n] = {"f_low_hz": f - df / 2, "f_high_hz": f + df / 2, "kvco_hz_per_v": df / 0.28}
    return {"sampler": {20: characteristic(0.36, 20), 28: characteristic(0.36 * 20 / 28, 28)},
            "gm_s": list(0.5e-6 * 1.11 ** np.arange(16)),
            "filter": {"r_ohm": 8e3, "c1_f": 10e-12, "c2_f": 0.5e-12},
            "filter_design": {"rf": 8e3, "c1": 10e-12, "c2": 0.5e-12},
            "lock": lock, "temp": 25.0, "pump_lag_s": 0.2e-9}


def table_for(b, nominal):
    return trim.build_table({n: trim.gain_per_count(b, n) for n in b["lock"]}, nominal)


@pytest.mark.parametrize("slow_ratio", [20, 28])
def test_report_takes_the_worst_ratio(slow_ratio):
    """The corner's bw_min_mhz and pm_min_deg are those of the worst ratio, whether it comes
    first or last, and bw_max_mhz that of the other."""
    b = blocks(slow_ratio)
    _, _, nominal = corner.nominal_gain(b)
    lines = {name: value for name, value, _ in corner.report(b, table_for(b, nominal))}
    other = 48 - slow_ratio
    assert lines["bw_min_n%d_mhz" % slow_ratio] < lines["bw_min_n%d_mhz" % other]
    assert lines["bw_min_mhz"] == lines["bw_min_n%d_mhz" % slow_ratio]
    assert lines["bw_max_mhz"] == max(lines["bw_max_n20_mhz"], lines["bw_max_n28_mhz"])
    assert lines["pm_min_deg"] == min(lines["pm_min_n20_deg"], lines["pm_min_n28_deg"])
    assert lines["code_n%d" % slow_ratio] == 15


def test_nominal_gain_takes_the_corner_lag():
    """The window is that of every corner's R and C with this corner's pump lag: 2 ns narrows it
    from the one without lag."""
    b = blocks(20)
    plain = corner.nominal_gain(dict(b, pump_lag_s=0.0))
    lagged = corner.nominal_gain(dict(b, pump_lag_s=2e-9))
    expect = trim.gain_window(8e3, 10e-12, 0.5e-12, 4e-9,
                              [(r, c, 2e-9) for r, c in corner.corner_scales()])
    assert lagged == pytest.approx(expect, rel=1e-12)
    assert lagged[1] / lagged[0] < plain[1] / plain[0] - 0.2


def test_report_with_lag_loses_margin():
    """The report's loops carry the blocks' pump lag: 2 ns takes phase margin away at every N."""
    b = blocks(20)
    _, _, nominal = corner.nominal_gain(b)
    table = table_for(b, nominal)
    plain = {k: v for k, v, _ in corner.report(dict(b, pump_lag_s=0.0), table)}
    lagged = {k: v for k, v, _ in corner.report(dict(b, pump_lag_s=2e-9), table)}
    for n in (20, 28):
        assert lagged["code_n%d" % n] == plain["code_n%d" % n]
        assert lagged["pm_min_n%d_deg" % n] < plain["pm_min_n%d_deg" % n] - 2


@pytest.mark.parametrize("lag", ["missing", -1e-9, float("nan")])
def test_report_without_pump_lag_fails(lag):
    """Blocks without the pump's lag, or with a garbled one, stop the report."""
    b = blocks(20)
    if lag == "missing":
        del b["pump_lag_s"]
    else:
        b["pump_lag_s"] = lag
    with pytest.raises(ValueError, match="pump_lag_s"):
        corner.report(b, None)

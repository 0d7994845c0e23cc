"""Tests of the gain trim replay (model/trim.py): counts, the table and its edges."""
import os

import numpy as np
import pytest

from model import loop, trim

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
COMMITTED = trim.TABLE


def case(name):
    return os.path.join(CASES, name)


# counts ------------------------------------------------------------------------------------------

def test_counts_quantise_each_window():
    """At 6 GHz a 256-cycle window at /20 holds 307.2 fb periods: 307 counts a window at phase 0,
    308 once the window's start phase passes 0.8."""
    assert trim.counts(6e9, [0.0, 0.0]) == 614
    assert trim.counts(6e9, [0.85, 0.0]) == 615
    assert trim.counts(6e9, [0.0, 0.85]) == 615
    assert trim.counts(6e9, [0.85, 0.85]) == 616
    assert trim.counts(6e9, [0.75, 0.75]) == 614


def test_ideal_difference():
    """1 GHz between the presets gives 1e9 x 2 x 256 x 4 ns / 20 = 102.4 counts."""
    assert trim.ideal_difference(5.5e9, 6.5e9) == pytest.approx(102.4, rel=1e-12)
    assert trim.ideal_difference(6.5e9, 5.5e9) == pytest.approx(-102.4, rel=1e-12)


@pytest.mark.parametrize("phases", [[0.0], [0.0, 0.0, 0.0], [0.0, 1.0], [-0.1, 0.0],
                                    [np.nan, 0.0]])
def test_counts_bad_phases_fail(phases):
    """Phases of the wrong number or outside [0, 1) raise."""
    with pytest.raises(ValueError):
        trim.counts(6e9, phases)


@pytest.mark.parametrize("frequency", [0.0, -6e9, np.nan, np.inf])
def test_counts_bad_frequency_fails(frequency):
    """A ring frequency that is not a positive number raises."""
    with pytest.raises(ValueError):
        trim.counts(frequency, [0.0, 0.0])


def test_replay_quantisation():
    """Over 400 seeds the replayed difference stays within 4 counts of the ideal 102.4 and is
    right on average, and the code is the table's for that difference."""
    table = trim.read_table(case("trim_table_small.csv"))
    errors = []
    for seed in range(400):
        difference, code = trim.replay(24, 5.5e9, 6.5e9, seed, table)
        errors.append(difference - 102.4)
        assert code == trim.code_for(24, difference, table)
    errors = np.array(errors)
    assert np.max(abs(errors)) < 4
    assert abs(errors.mean()) < 0.2


def test_replay_is_seeded():
    """The same seed gives the same difference."""
    table = trim.read_table(case("trim_table_small.csv"))
    assert trim.replay(24, 5.5e9, 6.5e9, 7, table) == trim.replay(24, 5.5e9, 6.5e9, 7, table)


# the table ---------------------------------------------------------------------------------------

@pytest.mark.parametrize("difference, code", [(0, 15), (99, 15), (100, 8), (499, 8), (500, 0),
                                              (2047, 0)])
def test_code_for_at_row_edges(difference, code):
    """Each row's first and last difference give that row's code."""
    table = trim.read_table(case("trim_table_small.csv"))
    assert trim.code_for(24, difference, table) == code


@pytest.mark.parametrize("n, difference", [(24, -1), (24, 2048), (24, 99.5), (24, True),
                                           (25, 100), (24.5, 100), (28, 100)])
def test_code_for_outside_the_table_fails(n, difference):
    """A difference outside 0 .. 2047 or not whole, or an N the table lacks, raises."""
    table = trim.read_table(case("trim_table_small.csv"))
    with pytest.raises(ValueError):
        trim.code_for(n, difference, table)


@pytest.mark.parametrize("name", ["trim_table_gap.csv", "trim_table_garbled.csv",
                                  "trim_table_no_comment.csv", "trim_table_short.csv",
                                  "no_such_table.csv"])
def test_read_table_bad_file_fails(name):
    """A table with a gap, a garbled code, no first comment line, a short range, or no file at
    all raises."""
    with pytest.raises(ValueError):
        trim.read_table(case(name))


def test_table_round_trip(tmp_path):
    """A table written and read back is the same table."""
    table = trim.read_table(case("trim_table_small.csv"))
    path = tmp_path / "table.csv"
    trim.write_table(table, str(path), "written by the tests")
    assert trim.read_table(str(path)) == table


def geometric(step=1.11):
    return {24: step ** np.arange(16)}


def test_build_table_known_codes():
    """With rho_g = 1.11^g and a nominal of 1.11^8 x 100, difference 100 takes code 8, difference
    50 (a ring half as steep) the top code 15, 200 code 1, and a very large one code 0."""
    nominal = 1.11 ** 8 * 100
    table = trim.build_table(geometric(), nominal)
    assert trim.code_for(24, 100, table) == 8
    assert trim.code_for(24, 50, table) == 15
    assert trim.code_for(24, 200, table) == 1
    assert trim.code_for(24, 2047, table) == 0
    assert trim.code_for(24, 0, table) == 15


def test_build_table_codes_fall_with_difference():
    """A larger count difference (steeper ring) never takes a larger code."""
    table = trim.build_table(geometric(), 1.11 ** 8 * 100)
    codes = [trim.code_for(24, d, table) for d in range(1, 2048)]
    assert np.all(np.diff(codes) <= 0)


@pytest.mark.parametrize("rho", [np.ones(15), -np.ones(16), np.full(16, np.nan)])
def test_build_table_bad_gains_fail(rho):
    """Gains of the wrong count, negative or not finite raise."""
    with pytest.raises(ValueError):
        trim.build_table({24: rho}, 100.0)


# the window the table aims at --------------------------------------------------------------------

@pytest.mark.parametrize("c2, lags", [(0.5e-12, (0.0, 0.0, 0.0)),
                                      (0.5e-12, (0.18e-9, 0.23e-9, 0.31e-9)),
                                      (0.1e-12, (3.2e-9, 3.7e-9, 3.9e-9))])
def test_gain_window_edges(c2, lags):
    """At each edge of the gain window one limit is just met at one corner's R, C and pump lag:
    the bandwidth at 7 or 14 MHz or the phase margin at 50 degrees. The nominal is their
    geometric centre, and meets the window at every corner."""
    r, c1 = 8e3, 10e-12
    scales = [(0.8, 0.8, lags[0]), (1.0, 1.0, lags[1]), (1.2, 1.2, lags[2])]
    low, high, centre = trim.gain_window(r, c1, c2, 4e-9, scales)
    assert centre == pytest.approx(np.sqrt(low * high))

    def figures(gain):
        out = []
        for rs, cs, lag in scales:
            p = loop.Loop(kpd=1.0, gm=gain / (r * rs), r=r * rs, c1=c1 * cs, c2=c2 * cs, kvco=1.0,
                          t_ref=4e-9, tau_cp=lag)
            out.append((loop.bandwidth(p), loop.phase_margin(p)))
        return np.array(out)
    at_low, at_high, at_centre = figures(low), figures(high), figures(centre)
    assert (at_low[:, 0].min() == pytest.approx(7e6, rel=1e-6)
            or at_low[:, 1].min() == pytest.approx(50, abs=1e-4))
    assert (at_high[:, 0].max() == pytest.approx(14e6, rel=1e-6)
            or at_high[:, 1].min() == pytest.approx(50, abs=1e-4))
    assert np.all((at_centre[:, 0] > 7e6) & (at_centre[:, 0] < 14e6) & (at_centre[:, 1] >= 50))


def test_gain_window_without_lag_unchanged():
    """With no pump lag the window of the design filter over the three corners is the one the
    committed table's first line gives: 2.9921e7 to 5.7254e7 /s, nominal 4.1389e7 /s."""
    corners = [(0.8, 0.8, 0.0), (1.0, 1.0, 0.0), (1.2, 1.2, 0.0)]
    low, high, centre = trim.gain_window(8e3, 10e-12, 0.5e-12, 4e-9, corners)
    assert (low, high, centre) == pytest.approx((2.9921e7, 5.7254e7, 4.1389e7), rel=2e-5)


def test_gain_window_narrows_with_lag():
    """With the design filter over the three corners a pump lag of 2 ns narrows the window from
    a ratio of 1.91 to 1.58 (phase margin lost at the top, peaking at the bottom), and one of
    3.2 ns closes it; with C2 at 0.1 pF a lag of 3.7 ns leaves a ratio of 1.70."""
    def window(c2, lag):
        return trim.gain_window(8e3, 10e-12, c2, 4e-9, [(s, s, lag) for s in (0.8, 1.0, 1.2)])
    plain, lagged = window(0.5e-12, 0.0), window(0.5e-12, 2e-9)
    assert plain[1] / plain[0] == pytest.approx(1.914, abs=0.005)
    assert lagged[1] / lagged[0] == pytest.approx(1.582, abs=0.005)
    assert lagged[1] < plain[1] and lagged[0] > plain[0]
    with pytest.raises(ValueError, match="no loop gain"):
        window(0.5e-12, 3.2e-9)
    small = window(0.1e-12, 3.7e-9)
    assert small[1] / small[0] == pytest.approx(1.699, abs=0.005)


@pytest.mark.parametrize("corners", [[(1.0, 1.0)], [(1.0, 1.0, -1e-9)],
                                     [(1.0, 1.0, float("nan"))], [], None])
def test_gain_window_garbled_corners_fail(corners):
    """A corner without its lag, with a negative or NaN lag, or no corners at all raise."""
    with pytest.raises(ValueError):
        trim.gain_window(8e3, 10e-12, 0.5e-12, 4e-9, corners)


def test_gain_window_impossible_fails():
    """A filter with which no gain meets the window raises: with C2 five times C1 the zero and
    the pole lie too close for 50 degrees."""
    with pytest.raises(ValueError):
        trim.gain_window(8e3, 0.1e-12, 0.5e-12, 4e-9, [(1.0, 1.0, 0.0)])


# the blocks as the model bench measured them -----------------------------------------------------

def characteristic(kpd, n, bend=0.0, kpd_b=None, samples=72):
    """A sampled characteristic falling through zero at phase 0 with slope -KPD: v = -kpd sin x
    - BEND x^2, so that its slope is kpd cos x + 2 bend x. B's Kpd beside it when given."""
    x = -np.pi + 2 * np.pi * (np.arange(samples) + 0.5) / samples
    entry = {"phase_rad": list(x), "vdiff_v": list(-kpd * np.sin(x) - bend * x ** 2),
             "zero_ps": 0.0, "kpd_v_per_rad": kpd}
    if kpd_b is not None:
        entry["kpd_b_v_per_rad"] = kpd_b
    return entry


def blocks(kpd_24=0.3):
    """Blocks of one corner: Kpd proportional to 1/N, sixteen codes 1.11 x apart, the design
    filter, and the band at N = 24 tuning 5.8 to 6.2 GHz over the presets with 2.6 GHz/V at
    lock."""
    return {"sampler": {20: characteristic(kpd_24 * 24 / 20, 20),
                        28: characteristic(kpd_24 * 24 / 28, 28)},
            "gm_s": list(0.5e-6 * 1.11 ** np.arange(16)),
            "filter": {"r_ohm": 8e3, "c1_f": 10e-12, "c2_f": 0.5e-12},
            "lock": {24: {"f_low_hz": 5.8e9, "f_high_hz": 6.2e9, "kvco_hz_per_v": 2.6e9}},
            "pump_lag_s": 0.2e-9}


def test_loop_at_takes_the_pump_lag():
    """The loop at a code carries the blocks' pump lag."""
    assert trim.loop_at(blocks(), 24, 8).tau_cp == 0.2e-9


@pytest.mark.parametrize("lag", ["missing", -0.1e-9, float("nan"), None, "0.2e-9", True])
def test_loop_at_garbled_lag_fails(lag):
    """Blocks without the pump lag, or with one that is negative, not a number or not finite,
    raise rather than take no lag."""
    b = blocks()
    if lag == "missing":
        del b["pump_lag_s"]
    else:
        b["pump_lag_s"] = lag
    with pytest.raises(ValueError, match="pump_lag_s"):
        trim.loop_at(b, 24, 8)


def test_kpd_at_follows_one_over_n():
    """Kpd measured at N = 20 and 28 as 1/N reads 0.3 V/rad at N = 24 exactly."""
    assert trim.kpd_at(blocks()["sampler"], 24) == pytest.approx(0.3, rel=1e-12)


OFFSET = 10e-12


@pytest.mark.parametrize("bend", [0.02, -0.02])
def test_slope_spread_either_side(bend):
    """10 ps off the zero at N = 24 (0.377 rad) the slope of 0.3 sin x, bent by 0.02 x^2, is
    0.3 cos 0.377 -+ 0.04 x 0.377: the least is on the bent side, whichever that is, and the
    greatest the slope at the zero or beyond it."""
    x = 2 * np.pi * 6e9 * OFFSET
    low, high = trim.slope_spread(characteristic(0.3, 24, bend), 24, OFFSET)
    assert low == pytest.approx(0.3 * np.cos(x) - 0.04 * x, rel=3e-3)
    assert high == pytest.approx(max(0.3, 0.3 * np.cos(x) + 0.04 * x), rel=3e-3)


@pytest.mark.parametrize("kpd_b, high", [(0.33, 0.33), (0.2, 0.3)])
def test_slope_spread_takes_b(kpd_b, high):
    """B's Kpd counts when it lies outside A's: 0.33 V/rad raises the top end, 0.2 the bottom."""
    low, top = trim.slope_spread(characteristic(0.3, 24, kpd_b=kpd_b), 24, OFFSET)
    assert top == pytest.approx(high, rel=1e-3)
    assert low == pytest.approx(min(kpd_b, 0.3 * np.cos(2 * np.pi * 6e9 * OFFSET)), rel=3e-3)


def test_slope_spread_garbled_fails():
    """Too few samples, a NaN or a characteristic that rises through its zero raise."""
    entry = characteristic(0.3, 24)
    short = dict(entry, phase_rad=entry["phase_rad"][:5], vdiff_v=entry["vdiff_v"][:5])
    nan = dict(entry, vdiff_v=[np.nan] + entry["vdiff_v"][1:])
    rising = dict(entry, vdiff_v=[-v for v in entry["vdiff_v"]])
    for bad in (short, nan, rising):
        with pytest.raises(ValueError):
            trim.slope_spread(bad, 24, OFFSET)


def test_kpd_ends():
    """The ends at N = 24 are Kpd there times the spread factors of N = 20 and 28, interpolated:
    cos of 10 ps at 5 and at 7 GHz, averaged, below, and 1 above."""
    low, high = trim.kpd_ends(blocks()["sampler"], 24, OFFSET)
    factor = np.mean([np.cos(2 * np.pi * f * OFFSET) for f in (5e9, 7e9)])
    assert low == pytest.approx(0.3 * factor, rel=3e-3)
    assert high == pytest.approx(0.3, rel=1e-6)


def test_gain_per_count():
    """Each code's Kpd Gm R Kvco (Kvco in rad/s) over the 40.96 counts of 0.4 GHz."""
    b = blocks()
    gain = 0.3 * np.array(b["gm_s"]) * 8e3 * 2 * np.pi * 2.6e9
    expect = gain / trim.ideal_difference(5.8e9, 6.2e9)
    assert trim.gain_per_count(b, 24) == pytest.approx(expect, rel=1e-12)


def test_gain_per_count_dead_band_fails():
    """A band that does not tune between the presets raises."""
    b = blocks()
    b["lock"][24]["f_high_hz"] = b["lock"][24]["f_low_hz"]
    with pytest.raises(ValueError):
        trim.gain_per_count(b, 24)


def test_trim_replay_lands_on_nominal():
    """With a table built for these blocks and a nominal 1.5 x the gain at code 8, the 40.96
    counts of this band take code 8 + ln 1.5 / ln 1.11 = 11.9, so 12, and a band twice as steep
    (82 counts) code 5. Every seeded replay sets the gain to the nominal times the ideal over the
    counted difference within half a code step."""
    b = blocks()
    nominal = 1.5 * trim.loop_at(b, 24, 8).gain
    table = trim.build_table({24: trim.gain_per_count(b, 24)}, nominal)
    assert trim.code_for(24, 41, table) == 12
    assert trim.code_for(24, 82, table) == 5
    ideal = trim.ideal_difference(5.8e9, 6.2e9)
    for seed in range(40):
        difference, code = trim.replay(24, 5.8e9, 6.2e9, seed, table)
        product = trim.loop_at(b, 24, code).gain / nominal
        assert abs(np.log(product * difference / ideal)) <= np.log(1.11) / 2 + 1e-9


def write_blocks(path, b):
    import json
    data = dict(b)
    for key in ("sampler", "lock"):
        if key in b:
            data[key] = {str(k): v for k, v in b[key].items()}
    path.write_text(json.dumps(data))


def test_load_blocks_round_trip(tmp_path):
    """A blocks file comes back with integer ratios as keys."""
    write_blocks(tmp_path / "blocks.json", blocks())
    b = trim.load_blocks(str(tmp_path))
    assert sorted(b["sampler"]) == [20, 28] and list(b["lock"]) == [24]


@pytest.mark.parametrize("garble", ["no file", "no lock", "fifteen codes", "not json"])
def test_load_blocks_garbled_fails(tmp_path, garble):
    """No file, a missing part, fifteen Gm values or text that is not JSON raise."""
    b = blocks()
    path = tmp_path / "blocks.json"
    if garble == "no lock":
        del b["lock"]
    elif garble == "fifteen codes":
        b["gm_s"] = b["gm_s"][:15]
    if garble == "not json":
        path.write_text("gm_s = 1\n")
    elif garble != "no file":
        write_blocks(path, b)
    with pytest.raises(ValueError):
        trim.load_blocks(str(path))


def test_committed_table():
    """The committed trim table reads cleanly, holds every ratio 20 to 28, and its code never
    rises with the count difference (a steeper ring takes less Gm)."""
    table = trim.read_table()
    assert sorted(table) == [20, 22, 24, 26, 28]
    for n, rows in table.items():
        codes = [trim.code_for(n, d, table) for d in range(0, trim.DIFFERENCE_LIMIT + 1)]
        assert np.all(np.diff(codes) <= 0), n
        assert codes[0] == 15 and codes[-1] == 0


# the table's generator ---------------------------------------------------------------------------

def generate(monkeypatch, tmp_path, paths):
    """model/make_trim_table.py on PATHS, writing into tmp_path; returns the table's text."""
    import importlib.util
    path = os.path.join(os.path.dirname(COMMITTED), "make_trim_table.py")
    spec = importlib.util.spec_from_file_location("make_trim_table", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    out = tmp_path / "trim_table.csv"
    monkeypatch.setattr(trim, "TABLE", str(out))
    module.main([str(p) for p in paths])
    return out.read_text()


def case_blocks(tmp_path, lags=None, drop=False):
    """The committed blocks of tt, ss and ff, copied with the pump lag set to LAGS {corner: s}
    (as measured unless given) or dropped."""
    import json
    paths = []
    for corner in ("tt", "ss", "ff"):
        with open(case("blocks-%s.json" % corner)) as f:
            b = json.load(f)
        if drop:
            del b["pump_lag_s"]
        elif lags is not None:
            b["pump_lag_s"] = lags[corner]
        path = tmp_path / ("blocks-%s.json" % corner)
        path.write_text(json.dumps(b))
        paths.append(path)
    return paths


def test_table_is_the_committed_one(monkeypatch, tmp_path):
    """The table generated from the committed blocks with their measured pump lags is the
    committed table, byte for byte."""
    text = generate(monkeypatch, tmp_path, case_blocks(tmp_path))
    with open(COMMITTED) as f:
        assert text == f.read()


def test_table_takes_each_corner_lag(monkeypatch, tmp_path, capsys):
    """The generator takes each corner's own lag: 2 ns at ss alone moves the window to the one
    of gain_window with that lag at ss's R and C."""
    lags = dict(tt=0.0, ss=2e-9, ff=0.0)
    text = generate(monkeypatch, tmp_path, case_blocks(tmp_path, lags))
    assert "0.000 ns at tt, 2.000 ns at ss, 0.000 ns at ff" in capsys.readouterr().out
    low, high, nominal = trim.gain_window(8e3, 10e-12, 0.5e-12, 4e-9,
                                          [(0.8, 0.8, 0.0), (1.0, 1.0, 0.0), (1.2, 1.2, 2e-9)])
    assert "Nominal Kpd Gm R Kvco %.5g /s (window %.5g to %.5g /s)" % (nominal, low, high) in text
    assert "%.5g" % nominal != "4.1389e+07"


def test_table_without_lag_fails(monkeypatch, tmp_path):
    """Blocks without the pump lag stop the generator."""
    with pytest.raises(ValueError, match="pump_lag_s"):
        generate(monkeypatch, tmp_path, case_blocks(tmp_path, drop=True))

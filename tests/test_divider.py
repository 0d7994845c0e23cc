"""Tests of the divider bench's logic model and measurement (bench/divider.py)."""
import itertools
import os

import numpy as np
import pytest

import benchlib
import divider
from model import stepped
from spicerun import SimFailed
from synth import write_raw

F = 7e9
T = 1 / F
VDD = 0.7
STATES = list(itertools.product((0, 1), repeat=divider.FLOPS))


# divn's logic --------------------------------------------------------------------------------

def test_q_state_of_the_reset_and_the_all_equal_state():
    """x 0101010 is Q all 0, the reset's state; every x high is the model's all-equal state and
    every x low its complement, Q alternating either way."""
    assert divider.q_state((0, 1, 0, 1, 0, 1, 0)) == 0
    assert divider.q_state((1,) * divider.FLOPS) == stepped.ALL_EQUAL
    assert divider.q_state((0,) * divider.FLOPS) == stepped.DIVN_STATES - 1 - stepped.ALL_EQUAL


def test_q_state_wrong_length_fails():
    with pytest.raises(ValueError):
        divider.q_state((0,) * 6)


def test_all_low_is_unused():
    """All flops low at r = 0 is in the loop that divides by 4 (design review R19)."""
    assert divider.unused((0,) * divider.FLOPS, 0)
    assert not divider.unused((0, 1, 0, 1, 0, 1, 0), 0)


def test_unused_count_at_ratio_ten():
    """22 of the 32 states of the five-flop loop never return, times 4 for flops 5 and 6."""
    assert sum(divider.unused(x, 0) for x in STATES) == 88


def test_orbit_out_of_range_fails():
    with pytest.raises(ValueError):
        divider.orbit(0, 5)


# cases -----------------------------------------------------------------------------------------

def test_cases_cover_the_brief():
    todo = divider.cases(8.2e9)
    r0 = [c for c in todo if c.r == 0 and c.frequency == divider.F_TOP]
    words = {divider.word(c.x) for c in r0}
    assert {"0000000", "1111111", "1010101"} <= words
    assert sum(divider.unused(c.x, 0) for c in r0) >= 2 + divider.SEEDED_R0
    for r in range(1, 5):
        assert any(c.r == r and divider.unused(c.x, r) for c in todo)
    assert any(c.frequency == 8.2e9 for c in todo)
    assert {c.y for c in todo} == {0, 1}
    for c in todo:
        # r changes on a clk edge inside the reset, which is held for two clk cycles after it
        assert 0 < c.set_r < c.release
        assert c.release - c.set_r == pytest.approx(divider.HOLD_CYCLES * divider.TREF)
        assert c.r_before != c.r


def test_cases_repeat():
    a = [(c.name, c.x, c.phase) for c in divider.cases(8e9)]
    b = [(c.name, c.x, c.phase) for c in divider.cases(8e9)]
    assert a == b


# fb_ratio --------------------------------------------------------------------------------------

def fb_edges(release, periods, first=1.0, clocks=T):
    """Rising fb edges: the first FIRST clock periods after RELEASE, then PERIODS (in clock
    periods) one after another."""
    edges = [release + first * clocks]
    for p in periods:
        edges.append(edges[-1] + p * clocks)
    return np.array(edges)


def test_ratio_known_answer():
    """Three periods of 20 clock periods read 20, flushed, the flush counted on divn's clock."""
    release = 8e-9
    edges = fb_edges(release, [20, 20, 20], first=1.3)
    q = release + (np.arange(60) + 0.5) * 2 * T
    res = divider.fb_ratio(edges, release, T, 20, clk_edges=q)
    assert res["right"]
    assert res["measured"] == pytest.approx(20)
    assert res["first"] == pytest.approx(edges[0])
    assert res["flush"] == 1


@pytest.mark.parametrize("measured", [10, 40])
def test_ratio_factor_of_two_fails(measured):
    """fb at twice or half the wanted rate is read as such and fails."""
    release = 8e-9
    res = divider.fb_ratio(fb_edges(release, [measured] * 4), release, T, 20)
    assert not res["right"]
    assert res["measured"] == pytest.approx(measured)


def test_ratio_fast_states_fail():
    """fb at f/4 (the unused states at r = 0) reads 2 and fails."""
    release = 8e-9
    res = divider.fb_ratio(fb_edges(release, [2] * 30), release, T, 20)
    assert not res["right"]
    assert res["measured"] == pytest.approx(2)


@pytest.mark.parametrize("order", [(18, 22), (22, 18)])
def test_ratio_right_on_average_only_fails(order):
    """Periods of 18 and 22 average 20 and fail, in either order."""
    release = 8e-9
    res = divider.fb_ratio(fb_edges(release, list(order) * 3), release, T, 20)
    assert not res["right"]


def test_ratio_wrong_period_last_fails():
    release = 8e-9
    res = divider.fb_ratio(fb_edges(release, [20, 20, 20, 10]), release, T, 20)
    assert not res["right"]


def test_ratio_two_periods_are_too_few():
    release = 8e-9
    res = divider.fb_ratio(fb_edges(release, [20, 20]), release, T, 20)
    assert not res["right"]
    assert res["first"] is None


def test_ratio_no_edges_fails():
    res = divider.fb_ratio([], 8e-9, T, 20)
    assert not res["right"]
    assert np.isnan(res["measured"])


def test_ratio_late_start_fails():
    """Right periods that start more than FLUSH_CLOCKS divn clocks after the release (a counter
    the reset did not restart) fail."""
    release = 8e-9
    late = 2 * (divider.FLUSH_CLOCKS + 1)
    res = divider.fb_ratio(fb_edges(release, [20, 20, 20], first=late), release, T, 20)
    assert not res["right"]
    assert res["first"] is not None


def test_ratio_settles_after_wrong_periods():
    """A short wrong period first, then three right ones: right, judged from the second edge."""
    release = 8e-9
    edges = fb_edges(release, [2, 20, 20, 20], first=0.5)
    res = divider.fb_ratio(edges, release, T, 20)
    assert res["right"]
    assert res["first"] == pytest.approx(edges[1])


def test_ratio_settles_too_late_fails():
    """A wrong period that ends past FLUSH_CLOCKS divn clocks, then three right ones, fails."""
    release = 8e-9
    res = divider.fb_ratio(fb_edges(release, [10, 20, 20, 20], first=0.5), release, T, 20)
    assert not res["right"]
    assert res["periods"][0] == pytest.approx(10)


def test_ratio_edges_before_release_ignored():
    release = 8e-9
    edges = np.concatenate([[1e-9, 1.3e-9, 1.6e-9], fb_edges(release, [20, 20, 20])])
    res = divider.fb_ratio(edges, release, T, 20)
    assert res["right"]
    assert len(res["periods"]) == 3


def test_ratio_bad_arguments_fail():
    with pytest.raises(ValueError):
        divider.fb_ratio([1e-9], 0.0, 0.0, 20)


# judge_file ------------------------------------------------------------------------------------

def square(t, edges, width):
    """A 0/VDD signal high for WIDTH after each of EDGES, with 5 ps ramps."""
    v = np.zeros_like(t)
    for e in edges:
        v = np.maximum(v, np.clip((t - e) / 5e-12, 0, 1) * np.clip((e + width - t) / 5e-12, 0, 1))
    return VDD * v


def synthetic(case, fb_ratio_clocks):
    """Vectors of a run: rst falling at the case's release, q at F / 2 and fb at F / RATIO."""
    t = np.arange(0, case.stop + 2e-12, 1e-12)
    rst = VDD * np.clip((case.release - t) / 20e-12, 0, 1)
    q_edges = np.arange(0.3e-12, case.stop, 2 * case.period)
    first = case.release + 1.2 * case.period
    fb = np.arange(first, case.stop, fb_ratio_clocks * case.period)
    return {"time": t, "v(fb)": square(t, fb, fb_ratio_clocks * case.period / 2),
            "v(q)": square(t, q_edges, case.period), "v(rst)": rst, "v(p0)": 0 * t}


def a_case(r=0):
    return divider.Case("test", (0,) * 7, 1, r, F, 0.3, 2, "test")


def test_judge_file_known_answer(tmp_path):
    case = a_case()
    path = tmp_path / "run.raw"
    write_raw(path, synthetic(case, 20))
    res = divider.judge_file(str(path), case, VDD)
    assert res["right"]
    assert res["measured"] == pytest.approx(20, abs=0.01)
    assert res["flush"] == 1


def test_judge_file_factor_of_two(tmp_path):
    case = a_case()
    path = tmp_path / "run.raw"
    write_raw(path, synthetic(case, 10))
    res = divider.judge_file(str(path), case, VDD)
    assert not res["right"]
    assert res["measured"] == pytest.approx(10, abs=0.01)


def test_judge_file_r4(tmp_path):
    case = a_case(r=4)
    path = tmp_path / "run.raw"
    write_raw(path, synthetic(case, 28))
    assert divider.judge_file(str(path), case, VDD)["right"]
    write_raw(path, synthetic(case, 20))
    assert not divider.judge_file(str(path), case, VDD)["right"]


def test_judge_file_missing_fails(tmp_path):
    with pytest.raises(SimFailed):
        divider.judge_file(str(tmp_path / "none.raw"), a_case(), VDD)


def test_judge_file_garbled_fails(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(b"Title: x\nNo. Variables: two\nBinary:\n\x00\x01")
    with pytest.raises(SimFailed):
        divider.judge_file(str(path), a_case(), VDD)


def test_judge_file_truncated_fails(tmp_path):
    case = a_case()
    path = tmp_path / "run.raw"
    write_raw(path, synthetic(case, 20), cut=800)
    with pytest.raises(SimFailed):
        divider.judge_file(str(path), case, VDD)


def test_judge_short_run_fails():
    """Data that stop before the case's stop time fail."""
    case = a_case()
    d = synthetic(case, 20)
    keep = d["time"] < case.stop / 2
    with pytest.raises(SimFailed):
        divider.judge({k: v[keep] for k, v in d.items()}, case, VDD)


def test_judge_missing_vector_fails():
    case = a_case()
    d = synthetic(case, 20)
    del d["v(q)"]
    with pytest.raises(SimFailed):
        divider.judge(d, case, VDD)


def test_judge_reset_never_released_fails():
    case = a_case()
    d = synthetic(case, 20)
    d["v(rst)"] = VDD + 0 * d["time"]
    with pytest.raises(SimFailed):
        divider.judge(d, case, VDD)


# ring source -----------------------------------------------------------------------------------

def spice_eval(expression, t):
    return eval(expression.replace("time", "t"), {"cos": np.cos, "sin": np.sin, "t": t})


def test_fourier_of_a_sine():
    period = 1 / 8e9
    t = np.linspace(0, period, 400)
    v = 0.35 + 0.3 * np.sin(2 * np.pi * t / period)
    a, b = benchlib.fourier(t, v, period, divider.HARMONICS)
    assert a[0] == pytest.approx(0.35, abs=1e-3)
    assert b[1] == pytest.approx(0.3, abs=1e-3)
    assert abs(a[1]) < 1e-3


def test_fourier_short_data_fails():
    with pytest.raises(ValueError):
        benchlib.fourier(np.linspace(0, 1e-10, 50), np.zeros(50), 2e-10, divider.HARMONICS)


def test_ring_expression_peaks_at_zero_and_scales():
    """The source starts at its peak (the stopped ring holds p0 high) and repeats at 1 / f."""
    period = 1 / 8.2e9
    t = np.linspace(0, period, 400)
    v = 0.35 + 0.3 * np.sin(2 * np.pi * t / period) + 0.05 * np.sin(6 * np.pi * t / period)
    a, b = benchlib.fourier(t, v, period, divider.HARMONICS)
    expr = divider.ring_expression(a, b, F)
    grid = np.linspace(0, T, 1000)
    wave = spice_eval(expr, grid)
    assert wave[0] == pytest.approx(wave.max(), abs=2e-3)
    assert spice_eval(expr, np.array([T]))[0] == pytest.approx(wave[0], abs=1e-6)
    assert spice_eval(expr, np.array([T / 2]))[0] < 0.2


# fb_gates --------------------------------------------------------------------------------------

NETLIST = """* two cells
.subckt pfd ref fb en ib out refd vdd vss
Nda1 da1 fb vdd vdd pmos_rvt l=20n nfin=3
Nda2 ad rst da1 vdd pmos_rvt l=20n nfin=3
Ndb2 bd fb db1 vss nmos_rvt l=20n nfin=2
.ends pfd
.subckt lockdet refd fb lk vdd vss
Nj1p f1 fb vdd vdd pmos_rvt l=20n
+ nfin=1
Nj1n f1 fb vss vss nmos_rvt l=20n nfin=1
Nfb fb f1 vss vss nmos_rvt l=20n nfin=1
.ends lockdet
"""


def test_fb_gates_copies_the_gated_devices(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    lines = divider.fb_gates(str(path))
    devices = [ln for ln in lines if ln.startswith("N")]
    assert devices == ["Nda1_pfd pfd_da1 fb vdd vdd pmos_rvt l=20n nfin=3",
                       "Ndb2_pfd pfd_bd fb pfd_db1 0 nmos_rvt l=20n nfin=2",
                       "Nj1p_lockdet lockdet_f1 fb vdd vdd pmos_rvt l=20n nfin=1",
                       "Nj1n_lockdet lockdet_f1 fb 0 0 nmos_rvt l=20n nfin=1"]
    loads = [ln for ln in lines if ln.startswith("Cw_")]
    assert len(loads) == 4 and all(ln.endswith("{cw}") for ln in loads)


def test_fb_gates_of_the_design(tmp_path):
    """The pfd and the lock detector as drawn load fb with gates."""
    spice = os.path.join(divider.benchlib.ROOT, "spice")
    path = tmp_path / "cells.spice"
    path.write_text("".join(open(os.path.join(spice, f)).read() for f in ("pfd.sp", "lockdet.sp")))
    devices = [ln for ln in divider.fb_gates(str(path)) if ln.startswith("N")]
    assert len(devices) >= 3


def test_fb_gates_missing_cell_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.replace("lockdet", "other"))
    with pytest.raises(SimFailed):
        divider.fb_gates(str(path))


def test_fb_gates_no_gate_on_fb_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.replace(" fb vdd vdd pmos", " x vdd vdd pmos")
                    .replace(" fb vss vss nmos", " x vss vss nmos"))
    with pytest.raises(SimFailed):
        divider.fb_gates(str(path))

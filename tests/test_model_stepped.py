"""Tests of the reference-stepped mode."""
import copy
import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from model import logic, loop, stepped, trim

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def blocks(corner="tt"):
    return trim.load_blocks(os.path.join(CASES, "blocks-%s.json" % corner))


def locked_analog(b, n, offset_ps):
    """An analog loop held as the logic holds it in LOCKED, at the lock voltage of N's band,
    with the ring OFFSET_PS ahead of the lock point. Returns (analog, outputs, band)."""
    a = stepped.Analog(b, seed=3)
    band = b["lock"][n]["band"]
    code = 8
    v = a.ring.lock_voltage(band, n * trim.F_CLOCK)
    a.vctl = a.vc1 = v
    a.ring_on = a.dividing = True
    a.n = a.ratio = n
    a.theta = 1000.0
    # Flush divn so that its first fb follows ring edge 1000
    a.divider = stepped.Divider(0, 0, 999)
    a.anchor = (1000, 0, n)
    # Put the ring at the sampler's zero, then OFFSET_PS ahead
    a.theta += (a.characteristics[n].zero_ps + offset_ps) * 1e-12 * n * trim.F_CLOCK
    out = {"state": 8, "b": band, "g": code, "d": 128, "ben": 1, "r": n // 2 - 10, "pre_lo": 0,
           "pre_mid": 0, "pre_hi": 0, "pfd_en": 0, "pd_vco": 0, "pd_sspd": 0, "pd_cp": 0,
           "div_rst": 0, "lock": 1, "rdata": 0}
    return a, out, band


def fall_time(t, error, share):
    """First time at which ERROR falls below SHARE of its first value, interpolated between the
    edges (at whole edges a 0.1 ps difference about the level moved it by a whole period)."""
    level = share * abs(error[0])
    k = np.nonzero(np.abs(error) < level)[0]
    assert k.size and k[0] > 0, "the error never fell below %.2f of its start" % share
    j = k[0]
    above, below = abs(error[j - 1]), abs(error[j])
    return t[j - 1] + (t[j] - t[j - 1]) * (above - level) / (above - below)


@pytest.mark.parametrize("lag", [None, 3.7e-9])
def test_phase_step_settles_at_the_loop_rate(lag):
    """A 10 ps phase step falls at the rate of model/loop.py's step response with the same pump
    lag: the measured one, and a lag of 3.7 ns."""
    b = blocks()
    if lag is not None:
        b = dict(b, pump_lag_s=lag)
    n = 24
    a, out, band = locked_analog(b, n, 10.0)
    edges = 150
    lead = []
    for k in range(1, edges + 1):
        lead.append(a.lead_ps(k - 1))
        a.interval(k, out)
    t = np.arange(edges) * stepped.T_REF
    # Take Kpd at the zero and Kvco at the lock voltage, as the stepped loop sees them
    kpd = b["sampler"][n]["kpd_v_per_rad"]
    v = a.vctl
    kvco = (a.frequency(band, v + 0.01) - a.frequency(band, v - 0.01)) / 0.02
    f = b["filter"]
    p = loop.Loop(kpd=kpd, gm=b["gm_s"][8], r=f["r_ohm"], c1=f["c1_f"], c2=f["c2_f"],
                  kvco=2 * math.pi * kvco, n=n, t_ref=stepped.T_REF, tau_cp=trim.pump_lag(b))
    expected = 10.0 * (1 - loop.step_response(p, t))
    for share in (0.5, 0.2):
        model_time = fall_time(t, np.array(lead), share)
        loop_time = fall_time(t, expected, share)
        assert abs(model_time / loop_time - 1) <= 0.05, (share, model_time, loop_time)


def lagged_interval(lag, held=5e-3, intervals=1, pd_cp=0):
    """A locked analog loop at N = 24 whose sampler holds HELD on both A and B, its pump linear
    and its lag LAG, run INTERVALS clk intervals from a pump at rest. Returns (analog, charge
    into the filter less the leak's, pump target current)."""
    b = dict(blocks(), pump_lag_s=lag)
    a, out, band = locked_analog(b, 24, 0.0)
    a.characteristics[24].held = lambda lead: held
    a.shape = lambda value: value
    out = dict(out, pd_cp=pd_cp)
    total = a.c1 + a.c2
    before = a.c1 * a.vc1 + a.c2 * a.vctl
    for k in range(1, intervals + 1):
        a.interval(k, out)
    charge = a.c1 * a.vc1 + a.c2 * a.vctl - before - a.leak * intervals * stepped.T_REF
    assert total > 0
    return a, charge, a.gm[out["g"]] * held


def test_pump_mean_known_answer():
    """From rest towards 1 uA through a 2 ns lag, the first ns carries a mean of
    1 - 2 (1 - exp(-0.5)) = 0.21306 uA and ends at 1 - exp(-0.5) = 0.39347 uA; the next ns,
    from there, carries what makes the two the charge of one 2 ns segment."""
    a = stepped.Analog(dict(blocks(), pump_lag_s=2e-9))
    assert a.pump_mean(1e-6, 1e-9) == pytest.approx(0.213061319e-6, rel=1e-8)
    assert a.pump_end(1e-6, 1e-9) == pytest.approx(0.393469340e-6, rel=1e-8)
    first = a.pump_mean(1e-6, 1e-9)
    a.pump_current = a.pump_end(1e-6, 1e-9)
    second = a.pump_mean(1e-6, 1e-9)
    a.pump_current = 0.0
    assert first + second == pytest.approx(2 * a.pump_mean(1e-6, 2e-9), rel=1e-12)


def test_pump_without_lag_is_its_target():
    """With no lag the pump's current is its target at once, exactly."""
    a = stepped.Analog(dict(blocks(), pump_lag_s=0.0))
    a.pump_current = 3e-6
    assert a.pump_mean(1.234e-7, 1e-9) == 1.234e-7 and a.pump_end(1.234e-7, 1e-9) == 1.234e-7


@pytest.mark.parametrize("intervals", [1, 3])
def test_lagged_charge_through_the_intervals(intervals):
    """From rest, a held target i through a 3.7 ns lag puts i (t - tau (1 - exp(-t / tau))) into
    the filter over t, whichever ring edges and clk intervals split t; with no lag, i t."""
    t = intervals * stepped.T_REF
    tau = 3.7e-9
    a, charge, target = lagged_interval(tau, intervals=intervals)
    assert charge == pytest.approx(target * (t - tau * (1 - math.exp(-t / tau))), rel=1e-9)
    assert a.pump_current == pytest.approx(target * (1 - math.exp(-t / tau)), rel=1e-12)
    _, charge, target = lagged_interval(0.0, intervals=intervals)
    assert charge == pytest.approx(target * t, rel=1e-9)


def test_pump_powered_down_drops_its_current():
    """With the pump powered down the lagged current is gone at once, and no charge flows."""
    a, charge, _ = lagged_interval(3.7e-9, pd_cp=1)
    assert a.pump_current == 0.0 and abs(charge) < 1e-24


@pytest.mark.parametrize("lag", ["missing", -1e-9, float("nan"), None])
def test_blocks_without_a_pump_lag_fail(lag):
    """Blocks without the pump's lag, or with a garbled one, fail the stepped mode."""
    b = copy.deepcopy(blocks())
    if lag == "missing":
        del b["pump_lag_s"]
    else:
        b["pump_lag_s"] = lag
    with pytest.raises(ValueError, match="pump_lag_s"):
        stepped.check_blocks(b)
    with pytest.raises(ValueError, match="pump_lag_s"):
        stepped.Analog(b)


def test_phase_step_sign():
    # Check the loop pulls a leading ring back, not away
    a, out, band = locked_analog(blocks(), 24, 20.0)
    for k in range(1, 6):
        a.interval(k, out)
    assert 0 < a.lead_ps(5) < 18.0


def wake_band_check(b, at_edge):
    """Lock at N = 24, optionally move the lock to the band's edge, then standby with +1 % drift
    and wake. Returns (band before, band after the wake's check, the check's deviation)."""
    run, cycles = stepped.cold(b, 24)
    assert cycles is not None
    if at_edge:
        stepped.lock_at_edge(run, 1)
        assert run.settle(256) is not None
    band = run.out["b"]
    run.drive["sleep"] = 1
    run.until(run.in_state(stepped.STATE["STANDBY"]), 8)
    run.cycles(10)
    run.analog.drift *= 1.01
    run.drive["sleep"] = 0
    assert run.until(run.in_state(stepped.STATE["PRESET"]), 100)
    return band, run.out["b"], logic.deviation(run.logic.reg.last_count, 24)


def test_wake_band_check_moves_band_only_beyond_two_counts():
    b = blocks()
    # A lock near pre_mid: +1 % moves the count by less than one
    before, after, dev = wake_band_check(b, at_edge=False)
    assert abs(dev) <= 40 and after == before
    # A lock at the band's low edge: the count at pre_mid is far above the target
    before, after, dev = wake_band_check(b, at_edge=True)
    assert dev > 40 and after == before + 1


def test_cold_start_locks_within_limit():
    run, cycles = stepped.cold(blocks(), 28)
    assert cycles is not None and cycles * stepped.CYCLE_NS <= 10000
    assert run.out["lock"] == 1 and abs(run.lead) <= stepped.PHASE_LIMIT_PS


def test_skew_calibration_at_duty_error():
    run, cycles = stepped.cold(blocks(), 28, duty=0.45)
    assert cycles is not None
    assert abs(run.analog.skew_ps(run.out["d"])) <= 2.0
    assert run.out["d"] != 128


# divider ----------------------------------------------------------------------------------------

def rise_gaps(divider, r, rises=8):
    """Ring edges between the next RISES fb rises of DIVIDER, left running at ratio code r."""
    edges = []
    for _ in range(rises):
        edges.append(divider.next_rise(r, False))
        divider.run(edges[-1], r, False)
    return [b - a for a, b in zip(edges, edges[1:])]


def divide_by_ten_cycle():
    """The states Q0 .. Q4 that divn passes through at r = 0 once flushed."""
    q, seen = 0, set()
    for _ in range(40):
        q = stepped.divn_clock(q, 0, False)
        seen.add(q & 0b11111)
    return seen


def test_all_equal_flops_divide_by_four():
    """Every flop's node equal (Q alternating) at r = 0, no reset: fb every 4 ring edges."""
    for parity in (0, 1):
        assert rise_gaps(stepped.Divider(stepped.ALL_EQUAL, parity, 100), 0) == [4] * 7


def test_divide_by_ten_has_22_unused_states():
    assert len(divide_by_ten_cycle()) == 10


def test_unused_states_never_divide_by_twenty_unreset():
    cycle = divide_by_ten_cycle()
    for q in range(stepped.DIVN_STATES):
        if q & 0b11111 not in cycle:
            assert 20 not in rise_gaps(stepped.Divider(q, 0, 100), 0, rises=24), bin(q)


def test_reset_with_the_ring_running_flushes_every_unused_state():
    """From each unused state of /10, div_rst held for 7 divn clocks (14 ring edges) with the
    ring running, then released: fb every 20 ring edges, the first on divn's first clock."""
    cycle = divide_by_ten_cycle()
    unused = [q for q in range(stepped.DIVN_STATES) if q & 0b11111 not in cycle]
    assert len(unused) == 22 * 4
    for q in unused:
        for parity in (0, 1):
            divider = stepped.Divider(q, parity, 100)
            divider.run(114, 0, True)
            assert divider.flops == 0
            assert divider.next_rise(0, False) == divider.first_clock()
            assert rise_gaps(divider, 0) == [20] * 7


def test_ratio_from_a_flushed_start():
    """/(10 + r) for r = 0 .. 4: 2 (10 + r) ring edges between fb rises."""
    for r in range(5):
        assert rise_gaps(stepped.Divider(0, 1, 100), r, rises=12) == [2 * (10 + r)] * 11


def ring_gaps(a, first, edges, out):
    """Ring periods between the fb arrivals of clk intervals FIRST .. FIRST + EDGES - 1."""
    times = []
    for k in range(first, first + edges):
        times += [t + k * stepped.T_REF for t in a.interval(k, out)[0]]
    return np.diff(times) * a.frequency(out["b"], a.vctl)


def test_reset_acts_on_divn_clocks_only():
    """The ring powers up in the f / 4 loop. A reset with the ring off leaves divn's state as it
    was; the same reset with the ring running flushes it within two clk cycles, after which fb
    runs at f / 20."""
    b = blocks()
    a = stepped.Analog(b, seed=5)
    # Run the ring in the band that holds 6 GHz at mid-range
    running = {"state": 2, "b": b["lock"][24]["band"], "g": 8, "d": 128, "ben": 0, "r": 0, "pre_lo": 0,
               "pre_mid": 1, "pre_hi": 0, "pfd_en": 0, "pd_vco": 0, "pd_sspd": 1, "pd_cp": 1,
               "div_rst": 0, "lock": 0, "rdata": 0}
    off = dict(running, pd_vco=1, div_rst=1)
    flush = dict(running, div_rst=1)
    # Settle the filter at pre_mid with the ring off
    for k in range(1, 6):
        a.interval(k, off)
    a.divider_start = (stepped.ALL_EQUAL, 0)
    gaps = ring_gaps(a, 6, 2, running)
    assert len(gaps) >= 8 and np.allclose(gaps, 4, atol=0.01)
    held = a.divider.flops
    for k in range(8, 12):
        a.interval(k, off)
    assert a.divider.flops == held and not a.ring_on
    a.divider_start = (stepped.ALL_EQUAL, 1)
    for k in range(12, 14):
        a.interval(k, flush)
    assert a.divider.flops == 0
    gaps = ring_gaps(a, 14, 8, running)
    assert len(gaps) >= 8 and np.allclose(gaps, 20, atol=0.01)


def test_trace_times():
    assert stepped.trace_times([10e-12, 2.5e-9]) == [50, 2500]
    assert stepped.trace_times([3.99e-9]) == [3950]
    with pytest.raises(ValueError):
        stepped.trace_times([1e-9, 2e-9, 3e-9, 3.9e-9])


def test_case_trace_replays_through_the_logic():
    case = stepped.case_reset_in(blocks(), "BIAS")
    trace = logic.parse_trace(case.lines, case.name)
    assert trace.name == "reset_in_bias" and len(trace) == case.figures["cycles"]
    assert trace.replay() == []
    assert case.failures == []


def test_missing_blocks_file_fails(tmp_path):
    with pytest.raises(ValueError):
        trim.load_blocks(str(tmp_path / "none.json"))


def test_garbled_blocks_fail(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text("{ not json")
    with pytest.raises(ValueError):
        trim.load_blocks(str(path))
    b = blocks()
    for key in ("oscillator_points", "filter", "sampler"):
        broken = copy.deepcopy(b)
        del broken[key]
        with pytest.raises(ValueError):
            stepped.check_blocks(broken)
    broken = copy.deepcopy(b)
    broken["oscillator_points"] = [p for p in b["oscillator_points"] if p[0] == 15]
    with pytest.raises(ValueError):
        stepped.Ring(broken)
    without = {k: v for k, v in b.items() if k != "detector"}
    with pytest.raises(ValueError):
        stepped.cold_start(without)


def test_no_parameter_differs_by_corner():
    # A typed value the same at every corner, so that the model runs at any corner's blocks
    for name, (value, unit, reason) in stepped.PARAMETERS.items():
        assert not isinstance(value, dict), name
        assert reason, name
    for name in ("dead_zone_ps", "lock_window_ps", "helper_a", "refd_offset_ps"):
        assert name not in stepped.PARAMETERS


def test_runs_at_a_corner_it_was_never_given():
    # Blocks measured at one corner, named as a corner that the old table did not have
    for source, name in (("tt", "tt_cold"), ("ss", "ss_hot")):
        b = dict(blocks(source), corner=name)
        run, cycles = stepped.cold(b, 24)
        print("progress: cold start at %s from %s's blocks: %s cycles" % (name, source, cycles))
        assert cycles is not None and run.name.endswith(name)
        assert stepped.offsets(b) == tuple(sorted(round(v * 1e12, 3)
                                                  for v in b["delta"].values()))


def test_measured_figures_are_read_from_the_blocks():
    b = copy.deepcopy(blocks())
    b["detector"]["late"]["dead_zone_s"] = 21e-12
    b["detector"]["early"]["helper_a"] = 40e-6
    b["detector"]["early"]["window_s"] = 30e-12
    b["delta"] = {"20": -3e-12, "28": 4e-12}
    a = stepped.Analog(b)
    assert a.dead_zone_up == 21e-12 and a.helper_down == 40e-6 and a.window_early == 30e-12
    assert stepped.offsets(b) == (-3.0, 4.0)
    assert abs(a.fb_delay - (stepped.parameter("refd_delay_ps") + 4.0) * 1e-12) < 1e-18


@pytest.mark.parametrize("side,key", [(side, key) for side in ("early", "late")
                                      for key in ("dead_zone_s", "helper_a", "window_s")])
def test_blocks_without_a_measured_figure_fail(side, key):
    b = copy.deepcopy(blocks())
    del b["detector"][side][key]
    with pytest.raises(ValueError, match="not measured"):
        stepped.check_blocks(b)
    with pytest.raises(ValueError, match="not measured"):
        stepped.Analog(b)
    b = copy.deepcopy(blocks())
    b["detector"][side][key] = None
    with pytest.raises(ValueError):
        stepped.cold_start(b)


def test_blocks_without_delta_fail():
    b = copy.deepcopy(blocks())
    del b["delta"]
    with pytest.raises(ValueError, match="delta"):
        stepped.check_blocks(b)
    b["delta"] = {}
    with pytest.raises(ValueError, match="delta"):
        stepped.offsets(b)


def test_strip_blocks(tmp_path):
    source = tmp_path / "blocks.json"
    full = json.load(open(os.path.join(CASES, "blocks-tt.json")))
    full["noise"] = {"ratio": 24}
    source.write_text(json.dumps(full))
    target = tmp_path / "out.json"
    tool = os.path.join(ROOT, "tools", "strip_blocks.py")
    done = subprocess.run([sys.executable, tool, str(source), str(target), "a run"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    out = json.load(open(target))
    assert "noise" not in out and out["generated_by"].startswith("tools/strip_blocks.py from a run")
    assert out["pump_lag_s"] == full["pump_lag_s"]
    for key in ("gm_s", "pump_lag_s"):
        broken = dict(full)
        del broken[key]
        source.write_text(json.dumps(broken))
        done = subprocess.run([sys.executable, tool, str(source), str(target), "a run"],
                              capture_output=True, text=True)
        assert done.returncode == 1 and key in done.stderr


def test_committed_blocks_name_their_generator():
    for corner in ("tt", "ss", "ff"):
        b = json.load(open(os.path.join(CASES, "blocks-%s.json" % corner)))
        assert b["generated_by"].startswith("tools/strip_blocks.py")
        assert b["corner"] == corner and "noise" not in b
        assert "pump_lag_s" in b["generated_by"] and 0.1e-9 < b["pump_lag_s"] < 0.5e-9


def test_logic_cases_need_every_corner():
    with pytest.raises(ValueError):
        stepped.logic_cases({"tt": blocks("tt"), "ss": blocks("ss")})


def test_figures_leave_out_an_unlocked_worst(monkeypatch):
    # A run that never locks leaves its worst line out, so that its row fails for want of it
    monkeypatch.setattr(stepped, "cold_runs", lambda blocks: {})
    monkeypatch.setattr(stepped, "cold_start", lambda blocks, runs: ({(20, -15.0): None,
                                                                       (20, 15.0): 7.0}, None))
    monkeypatch.setattr(stepped, "relock", lambda blocks, runs: ({(20, 1, -15.0): 800,
                                                                  (20, -1, -15.0): 900}, 900))
    monkeypatch.setattr(stepped, "acquisition", lambda blocks: {(20, -15.0): ([None], [])})
    names = {name: value for name, value, form in stepped.figures({"corner": "tt"})}
    assert "coldstart_us" not in names and "coldstart_n20_us" not in names
    assert names["relock_ns"] == 900 and names["relock_n20_minus_ns"] == 900
    assert names["acquire_n20_locked"] == 0 and "acquire_n20_handover_margin_ps" not in names

#!/usr/bin/env python3
"""putbackpll loop bench at N = 24, at one corner.

Run by signoff as the command bench `loop`. It reads the corner's model header and the cells'
netlist that signoff hands over ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) and simulates, in $SIGNOFF_DIR:

 1. the oscillator run (bench/vcosweep.py on the loads in use): the band nearest N x 250 MHz at
    vdd/2, its frequency at pre_lo and pre_hi (the count difference of the gain trim, and the
    pump code that model/trim.py gives for it), and the control voltage for N x 250 MHz;
    then Kpd and Gm as the model bench measures them: the sampler's characteristic at N with a
    pump at that code on every hold, the ring at the oscillator run's band and control voltage
    (sampler.characteristic), and Gm at that code (pump.gm_of);
 2. the fit: two open-loop runs of the whole transistor deck (pump and helper off, vctl held)
    either side of that control voltage, side by side, whose line gives the lock point and Kvco
    there, the p0 waveform and the divider's delay;
 3. the settling run (bench/settle.sp): the fitted behavioural ring and divider with every other
    block on transistors, started at the lock point with the ring 3 ps early, the reference
    stepped 10 ps later at 10.5 ns, run for the length that settle_table shows enough;
    lock, the step response and the hand-over state;
 4. ten reference cycles of the whole transistor deck, twice, started in lock from the settling
    run's end with the ring 3 ps early and 3 ps late: ring cycles a period, the pump's correction,
    the phase walk, spurs and power;
 5. the model's response (model/loop.py, with Kpd and Gm from the block runs of step 1, Kvco
    from the fit's line, R, C1 and C2 from the netlist) against the settling run's after the
    reference step (design review R20). The settling run's own Kpd Gm is printed over the
    model's as settle_over_model_kpd_gm and is never used for the row.

With --lock-only (or PUTBACKPLL_LOCK_ONLY=1, what the wireload bench's loop part needs) it runs
steps 1 to 4 without the block runs, its settling run has no reference step and is LOCK_STOP
long, and it prints locked, the spurs and power, and no model comparison.

With --settle-table it prints instead the model's drift and spread over the settling run's judged
periods at each corner's recorded figures (REHEARSAL), for the run lengths it lists; with
--lock-only as well, those of the lock-only run.

With --whole (or PUTBACKPLL_WHOLE=1, what `make loop` sets) it runs instead the whole transistor
loop for 600 ns after the oscillator run and a free run, and prints its progress every tenth.
Each figure names its run. The bench exits non-zero when a simulation fails or a figure cannot be
measured.
"""
import dataclasses
import os
import sys
import threading
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(1, os.path.dirname(HERE))
import benchlib  # noqa: E402
import loopmeasure as lm  # noqa: E402
import spicerun  # noqa: E402
from loopmeasure import nearest, pm_spurs, ring_frequency  # noqa: E402,F401

ROOT = os.path.dirname(HERE)
bits = benchlib.bits
N = 24                      # the loop bench's ratio
R_CODE = N // 2 - 10        # divn divides by 10 + r
FREF = 250e6
TREF = 1 / FREF
F_TARGET = N * FREF
T_STOP = 600e-9             # whole run length
T_STEP = 250e-9             # whole run: reference step time
D_STEP = 10e-12             # reference step (later)
PHI0 = 20e-12               # initial ring lead against the reference
TMAX = 3.3e-12              # largest time step: 50.5 steps a 6 GHz ring cycle
T_FIRST = 0.5e-9            # first reference edge before any shift
T_REL = 3e-9                # divn reset release
REF_EDGE = 50e-12           # reference source edges (0 to 100 %)
REF_RS = 200                # reference source resistance, Ohm (an ideal R: spreads)
N_LAST = 32                 # reference periods judged at the end
GAIN_CODE = 8               # pump finger code of Gm's nominal, used when no trim table is there
PRESET_LOW = 0.30           # pre_lo and pre_hi, shares of vdd (the gain trim's two counts)
PRESET_HIGH = 0.70
FREE_STOP = 14e-9           # whole run: free run length
PIECES = 10                 # whole run: progress reports
FIT_STOP = 5e-9             # fit runs: length (fb comes 0.3 ns after divn's release)
FIT_FROM = 1.5e-9           # fit runs: ring settled from here
FIT_DV = 0.006              # fit runs: vctl either side of the oscillator run's (R6 is 0.15 %)
HARMONICS = 7               # p0 waveform: Fourier terms (bench/behavioural/ring.sp)
SETTLE_START = -3e-12       # settling run: ring edge against ck at the start (early)
SETTLE_STEP = 10e-9         # settling run: reference step from here (mid-period) on
SETTLE_STOP = 328e-9        # settling run: length, from settle_table (filter zero's tail)
LOCK_STOP = 248e-9          # lock-only settling run: length, from settle_table with no step
SETTLE_TEN = 2e-9           # settling run: helper enabled (mid-period)
HANDOVER_LIMIT = 2e-4       # hand-over frequency error allowed (design review R16)
CYCLES = 10                 # transistor cycles a run
OFFSET = 3e-12              # transistor cycles: ring placed this far off the settled phase


def whole_requested():
    return "--whole" in sys.argv[1:] or os.environ.get("PUTBACKPLL_WHOLE", "") == "1"


def lock_only_requested():
    return "--lock-only" in sys.argv[1:] or os.environ.get("PUTBACKPLL_LOCK_ONLY", "") == "1"


def refin(ctx, delay, tstop, step_at=None):
    """Reference source: first edge at T_FIRST + delay, D_STEP later from step_at on."""
    pwl = spicerun.pwl_clock(TREF, T_FIRST + delay, tstop, ctx.vdd, REF_EDGE,
                             shift_at=step_at, shift=D_STEP)
    return "Vref refsrc 0 %s\nRref refsrc refin {%d*res_scale}" % (pwl, REF_RS)


def code_params(band, code):
    params = {}
    for k, b in enumerate(benchlib.bits(band, 4)):
        params["bb%d" % k] = b
    for k, b in enumerate(benchlib.bits(code, 4)):
        params["gg%d" % k] = b
    for k, b in enumerate(benchlib.bits(R_CODE, 3)):
        params["rr%d" % k] = b
    return params


def report_run(name, d, wall):
    """Time points and wall time of one run."""
    print("%s_timepoints = %d" % (name, len(d["time"])))
    print("%s_wall_s = %.0f" % (name, wall))


class Stage:
    """Wall and core time of one stage of the bench, printed as stage_NAME_wall_s and
    stage_NAME_cpu_s (the core time counts the stage's finished ngspice runs)."""

    def __init__(self, name):
        self.name = name
        self.wall = time.time()
        self.cpu = benchlib.cpu_seconds()

    def done(self):
        print("stage_%s_wall_s = %.0f" % (self.name, time.time() - self.wall))
        print("stage_%s_cpu_s = %.0f" % (self.name, benchlib.cpu_seconds() - self.cpu))


def timed_run(ctx, name, deck, tstop):
    t0 = time.time()
    d = ctx.run(name, deck, tstop)
    return d, time.time() - t0


# --- 1. oscillator run --------------------------------------------------------------------------

def oscillator(ctx):
    """Band nearest F_TARGET at vdd/2, the frequencies at pre_lo and pre_hi, and the control
    voltage for F_TARGET from a quadratic through the three (vcosweep's oscillator runs on the
    loads in use, two side by side)."""
    import vcosweep
    vdd = ctx.vdd
    vmid = vdd / 2
    seen = {}

    def measure(bands):
        bands = [b for b in bands if b not in seen]
        for b, f in zip(bands, vcosweep.frequencies(ctx, [(b, vmid) for b in bands])):
            seen[b] = f
    # guess the band from one run: the bands step about 5.5 % (code 15 is the slowest)
    measure([7])
    guess = int(np.floor(7 + np.log(seen[7] / F_TARGET) / np.log(1.055)))
    lo = min(max(guess, 0), 14)
    for _ in range(8):
        measure([lo, lo + 1])
        if seen[lo] < F_TARGET and lo > 0:
            lo -= 1
        elif seen[lo + 1] > F_TARGET and lo < 14:
            lo += 1
        else:
            break
    band = min((lo, lo + 1), key=lambda b: abs(seen[b] - F_TARGET))
    v_lo, v_hi = PRESET_LOW * vdd, PRESET_HIGH * vdd
    f_lo, f_hi = vcosweep.frequencies(ctx, [(band, v_lo), (band, v_hi)])
    points = [(v_lo, f_lo), (vmid, seen[band]), (v_hi, f_hi)]
    low, high = vcosweep.usable(vdd)
    v = vctl_for(points, F_TARGET, low, high)
    curve = np.polyfit([p[0] for p in points], [p[1] for p in points], 2)
    return band, v, curve, (f_lo, f_hi), seen


def vctl_for(points, f_want, low, high):
    """Control voltage for f_want from (vctl, f) points: a quadratic through the three nearest
    to f_want (a line through two), clipped to [low, high]."""
    pts = sorted(points, key=lambda p: abs(p[1] - f_want))[:3]
    v = np.array([p[0] for p in pts])
    f = np.array([p[1] for p in pts])
    if len(set(v)) < 2 or np.ptp(f) == 0:
        raise spicerun.SimFailed("the frequency does not move with vctl")
    if len(set(v)) == 3:
        c = np.polyfit(v, f - f_want, 2)
        roots = np.roots(c)
        roots = roots[np.isreal(roots)].real
        if roots.size:
            r = roots[np.argmin(abs(roots - v[0]))]
            return float(min(max(r, low), high))
    k = np.argsort(abs(f - f_want))[:2]
    r = v[k[0]] + (f_want - f[k[0]]) * (v[k[1]] - v[k[0]]) / (f[k[1]] - f[k[0]])
    return float(min(max(r, low), high))


def model_module(name):
    """model/NAME.py of the project's model package (bench/model.py, the model bench, has the
    same top-level name, so the package is looked up from the project root)."""
    import importlib
    held = sys.modules.get("model")
    if held is not None and not hasattr(held, "__path__"):
        del sys.modules["model"]
    sys.path.insert(0, ROOT)
    try:
        return importlib.import_module("model." + name)
    finally:
        sys.path.remove(ROOT)


def gain_code(f_lo, f_hi):
    """Pump code from the gain trim's table for the count difference; the nominal when there is
    no table yet. A table that is there but garbled fails the bench."""
    try:
        trim = model_module("trim")
    except ImportError as e:
        return GAIN_CODE, "nominal (no trim: %s)" % e
    difference = int(round(trim.ideal_difference(f_lo, f_hi)))
    print("count_difference = %d" % difference)
    if not os.path.exists(trim.TABLE):
        return GAIN_CODE, "nominal (no trim table at %s)" % trim.TABLE
    try:
        return trim.code_for(N, difference), "model/trim.py code_for(%d, %d)" % (N, difference)
    except ValueError as e:
        raise spicerun.SimFailed("gain trim: %s" % e) from None


# --- whole transistor deck ----------------------------------------------------------------------

def whole_deck(ctx, name, band, code, tstop, delay=0.0, step_at=None, hold=None, ic=None,
               pump_from=None, helper_at=None, saves=(), holds=False):
    """The whole loop deck (bench/loop.sp). hold: vctl held there (pump and helper off);
    pump_from: pump powered up at this time; helper_at: helper enabled at this time (else at
    divn's release)."""
    params = code_params(band, code)
    closed = hold is None
    params.update({"pdcp0": 0 if closed and pump_from is None else 1,
                   "pdcp": 0 if closed else 1,
                   "tcp": "%.4e" % (pump_from if pump_from is not None else 1e-9),
                   "pfden": 1 if closed else 0, "trel": "%.4e" % T_REL,
                   "ten": "%.4e" % (helper_at if helper_at is not None else T_REL)})
    lines = [".include %s" % os.path.join(HERE, "loop.sp"), refin(ctx, delay, tstop, step_at)]
    if hold is not None:
        lines.append("Vhold vctl 0 %.6f" % hold)
        lines.append(".ic v(p0)=0 v(xpll.p1)=%g" % ctx.vdd)
    else:
        vctl, c1n = ic
        lines.append(".ic v(p0)=0 v(xpll.p1)=%g v(vctl)=%.6f v(xpll.xlf.c1n)=%.6f"
                     % (ctx.vdd, vctl, c1n))
        if holds:
            # start the sampler's holds at the mid-level: B holds from t = 0 and pumps nothing
            # before its first sample
            lines.append(".ic " + " ".join("v(xpll.%s)=%g" % (n, ctx.vdd / 2)
                                           for n in ("vap", "van", "vbp", "vbn")))
    title = "whole loop deck, band %d, code %d, %s" % (
        band, code, "vctl held at %.5f V" % hold if hold is not None else "closed")
    return ctx.deck(title, "\n".join(lines), tstop=tstop, tmax=TMAX, saves=list(saves),
                    name=name, params=params, tops=["pll.sp"])


# --- 2. fit -------------------------------------------------------------------------------------

FIT_SAVES = ["v(p0)", "v(xpll.q)", "v(fb)", "v(xpll.ck)", "v(refd)"]


def fit_run(ctx, band, code, v):
    """An open-loop run of the whole deck with vctl held at V, or 1 mV higher where its operating
    point fails (benchlib.run_or_higher); the fit's line takes each run's own vctl."""
    return benchlib.run_or_higher(lambda x: fit_run_at(ctx, band, code, x), v,
                                  "fit run (fit_v%05d.log)" % round(v * 1e5))


def fit_run_at(ctx, band, code, v):
    name = "fit_v%05d" % round(v * 1e5)
    t0 = time.time()
    d = ctx.run(name, whole_deck(ctx, name, band, code, FIT_STOP, hold=v, saves=FIT_SAVES),
                FIT_STOP)
    d["wall"] = time.time() - t0
    d["name"] = name
    d["vctl"] = v
    d["f"] = lm.ring_frequency(d["time"], d["v(p0)"], ctx.vdd / 2, (FIT_FROM, FIT_STOP))
    return d


def fit_line(runs):
    """Control voltage for F_TARGET and Kvco from the line through the two runs nearest
    F_TARGET in frequency. Over the fit's few millivolts the ring's curvature moves the line by
    a few ppm."""
    a, b = sorted(runs, key=lambda d: abs(d["f"] - F_TARGET))[:2]
    if a["vctl"] == b["vctl"]:
        raise spicerun.SimFailed("fit: two runs at the same vctl")
    kvco = (b["f"] - a["f"]) / (b["vctl"] - a["vctl"])
    if not kvco > 0:
        raise spicerun.SimFailed("fit: Kvco %.3g Hz/V is not positive" % kvco)
    return a["vctl"] + (F_TARGET - a["f"]) / kvco, kvco


def fit(ctx, band, code, v_osc):
    """Two open-loop runs of the whole deck either side of the oscillator run's vctl, side by
    side, and the lock point and Kvco from their line. A third run at the lock point follows only
    when the lock point lies outside the two runs."""
    runs = benchlib.run_all(lambda v: fit_run(ctx, band, code, v), [v_osc - FIT_DV, v_osc + FIT_DV])
    for d in runs:
        benchlib.progress("fit run %s: vctl %.5f V, %.6f GHz" % (d["name"], d["vctl"], d["f"] / 1e9))
    v_lock, kvco = fit_line(runs)
    if not min(d["vctl"] for d in runs) <= v_lock <= max(d["vctl"] for d in runs):
        d = fit_run(ctx, band, code, v_lock)
        runs.append(d)
        benchlib.progress("fit run %s: vctl %.5f V, %.6f GHz" % (d["name"], d["vctl"], d["f"] / 1e9))
        v_lock, kvco = fit_line(runs)
    # take the waveform and the divider's timing from the run nearest the lock point
    best = min(runs, key=lambda d: abs(d["vctl"] - v_lock))
    return best, v_lock, kvco, runs


def shape(ctx, d):
    """The p0 waveform, the divider's timing and the reference path from one fit run."""
    vdd = ctx.vdd
    t = d["time"]
    m = t >= FIT_FROM
    p0 = lm.rising_edges(t, d["v(p0)"], vdd / 2, "fit p0", 20)
    c0, a, b, rms = lm.fourier_fit(t[m], d["v(p0)"][m], p0[p0 >= FIT_FROM], HARMONICS)
    phase_c, slope_fit = lm.fourier_crossing(c0, a, b, vdd / 2)
    slope = lm.slope_at_crossings(t[m], d["v(p0)"][m], vdd / 2)
    f = d["f"]
    ck = lm.rising_edges(t, d["v(xpll.ck)"], vdd / 2, "fit ck")
    refd = lm.rising_edges(t, d["v(refd)"], vdd / 2, "fit refd")
    fb = lm.rising_edges(t, d["v(fb)"], vdd / 2, "fit fb", 1)
    fb = fb[fb > T_REL]
    if fb.size < 1:
        raise spicerun.SimFailed("fit: no fb edge after divn's release")
    fb_fall = spicerun.crossings(t, d["v(fb)"], vdd / 2, rising=False)
    fb_fall = fb_fall[fb_fall > fb[0]]
    duty = (fb_fall[0] - fb[0]) / TREF if fb_fall.size else 0.5
    k = np.nonzero((d["v(fb)"][:-1] < vdd / 2) & (d["v(fb)"][1:] >= vdd / 2))[0]
    k = k[t[k] > T_REL]
    fb_slope = np.mean((d["v(fb)"][k + 1] - d["v(fb)"][k]) / (t[k + 1] - t[k]))
    return {"c0": c0, "a": a, "b": b, "rms": rms, "phase_c": phase_c,
            "slope_fit": slope_fit * f, "slope": slope,
            "latency": lm.wrap(ck[0] - T_FIRST, TREF) % TREF,
            "refd_after_ck": float(np.mean(lm.wrap(refd[:3] - ck[:3], TREF))),
            "fb_delay": lm.delay_after(fb, p0, 1 / f), "fb_first": fb[0], "fb": fb,
            "fb_duty": duty, "fb_slope": fb_slope, "p0": p0}


# --- 3. settling run ----------------------------------------------------------------------------

def settle_deck(ctx, name, code, f0, kvco, v0, sh, vctl0, t_stop=SETTLE_STOP, step=True):
    """The settling run's deck, T_STOP long; returns it with the reference step's time (None
    when STEP is false, as in the lock-only run).

    The ring starts SETTLE_START early at vctl0, with the filter's C1 at the same voltage, so
    that only a small phase error is left to settle. An early start adds to the later reference
    step's travel, which keeps the model comparison after the step sensitive to the loop gain
    (settle_sensitivity); a late start would shorten the run a little, but at ss, where the
    ring settles about 4 ps early, it took half of the step's travel away."""
    f = F_TARGET
    period = 1 / f
    ck0 = T_FIRST + sh["latency"]
    # place the ring SETTLE_START from ck: p0 crosses at phase_c
    t_edge = ck0 + SETTLE_START
    psi0 = sh["phase_c"] - f * t_edge
    # put fb on the ring edge that brings it nearest refd in lock
    m = round((sh["refd_after_ck"] - sh["fb_delay"]) * f)
    div_phase = sh["phase_c"] + (sh["fb_delay"] + m * period) * f
    sharp = sh["fb_slope"] / (ctx.vdd * 0.5 * 2 * np.pi * np.sin(np.pi * sh["fb_duty"]) * f / N)
    params = {"fnom": "%.10e" % f, "ring_f0": "%.10e" % f0, "ring_kv": "%.6e" % kvco,
              "ring_v0": "%.7f" % v0, "p0_c0": "%.7e" % sh["c0"], "div_n": N,
              "div_phase": "%.9f" % div_phase, "div_duty": "%.5f" % sh["fb_duty"],
              "div_sharp": "%.4f" % sharp, "ten": "%.4e" % SETTLE_TEN}
    for k in range(HARMONICS):
        params["p0_a%d" % (k + 1)] = "%.7e" % sh["a"][k]
        params["p0_b%d" % (k + 1)] = "%.7e" % sh["b"][k]
    for k, b in enumerate(benchlib.bits(code, 4)):
        params["gg%d" % k] = b
    step_at = T_FIRST + SETTLE_STEP if step else None
    # start the sampler's holds at the mid-level, as in the transistor cycles, so that the
    # first half period pumps nothing
    holds = " ".join("v(%s)=%g" % (n, ctx.vdd / 2) for n in ("vap", "van", "vbp", "vbn"))
    body = "\n".join([
        ".include %s" % os.path.join(HERE, "behavioural", "ring.sp"),
        ".include %s" % os.path.join(HERE, "behavioural", "divider.sp"),
        ".include %s" % os.path.join(HERE, "settle.sp"),
        refin(ctx, 0.0, t_stop, step_at),
        ".ic v(psi)=%.9f v(vctl)=%.6f v(xlf.c1n)=%.6f" % (psi0, vctl0, vctl0),
        ".ic " + holds])
    saves = ["v(p0)", "v(ck)", "v(vctl)", "v(xlf.c1n)", "v(fb)", "v(refd)", "v(psi)",
             "i(vcp)", "i(vhelp)", "v(lk)"]
    deck = ctx.deck("settling run, code %d, fitted ring and divider" % code, body,
                    tstop=t_stop, tmax=TMAX, saves=saves, name=name, params=params)
    return deck, step_at


def settle_report(ctx, d, step_at, folder, phase_c):
    """Lock, step response and hand-over state of the settling run. The ring's edges come from
    its phase psi, which PHASE_C (cycles) places against p0's crossing of vdd/2. A run with no
    reference step (STEP_AT None) gives no step response and no Kpd Gm."""
    vdd = ctx.vdd
    t = d["time"]
    p0 = lm.phase_edges(t, d["v(psi)"], F_TARGET, phase_c, "settle ring phase", 100)
    # check them against p0's own crossings, which the time step blurs
    crossed = lm.rising_edges(t, d["v(p0)"], vdd / 2, "settle p0", 100)
    print("settle_edge_check_ps = %.4f" % (1e12 * np.max(abs(lm.phase_to_clock(p0, crossed)))))
    ck = lm.rising_edges(t, d["v(ck)"], vdd / 2, "settle ck", N_LAST + 10)
    ck = ck[ck > T_FIRST]
    e = lm.phase_to_clock(p0, ck)
    cycles = lm.cycles_per_period(p0, ck, F_TARGET)
    last = slice(len(ck) - N_LAST - 1, len(ck) - 1)
    s = lm.settling(e[last], cycles[last], N)
    print("settle_judged_from_ns = %.2f" % (ck[last][0] * 1e9))
    print("settle_ring_cycles_per_period_min = %d" % s["cycles_min"])
    print("settle_ring_cycles_per_period_max = %d" % s["cycles_max"])
    print("settle_phase_to_ck_ps = %.3f" % (s["phase"] * 1e12))
    print("settle_phase_drift_ps = %.3f" % (s["drift"] * 1e12))
    print("settle_phase_spread_ps = %.3f" % (s["spread"] * 1e12))
    print("settle_initial_phase_to_ck_ps = %.3f" % (e[0] * 1e12))
    print("settle_settled = %d" % s["settled"])
    # step response: the ring edge against the unstepped reference grid, at each ck edge, from
    # the settled phase. The start's transient is still there at the step, so the periods
    # before it give no baseline, and the response holds the start's tail too.
    stepped = ck > (np.inf if step_at is None else step_at)
    r = e + np.where(stepped, D_STEP, 0.0)
    before = s["phase"]
    if step_at is not None:
        resp = (r[stepped] - before) / D_STEP
        peak, settle10 = lm.step_figures(ck[stepped] - ck[stepped][0], resp)
        print("settle_step_peak_pct = %.1f" % (100 * peak))
        print("settle_step_settle10_ns = %.1f" % (settle10 * 1e9))
    np.savetxt(os.path.join(folder, "step.csv"), np.column_stack([ck, e, r]), delimiter=",",
               header="ck_rise_s,ring_minus_ck_s,ring_vs_unstepped_grid_s")
    # state at the hand-over and the pump's mean current once settled
    t_a, t_b = ck[last][0], ck[last][-1] + TREF
    i_pump = lm.mean_over(t, d["i(vcp)"], t_a, t_b)
    fbe = lm.rising_edges(t, d["v(fb)"], vdd / 2, "settle fb", 2)
    refd = lm.rising_edges(t, d["v(refd)"], vdd / 2, "settle refd", 2)
    refd = refd[refd > t_a]
    fb_refd = float(np.mean([nearest(fbe, x) - x for x in refd]))
    print("settle_fb_minus_refd_ps = %.2f" % (fb_refd * 1e12))
    # Kpd Gm: each period's mean pump current against the ring phase at its start, from the step
    # on (the sampler and pump are the transistor ones)
    kpd_gm = None
    if step_at is not None:
        i_k = np.array([lm.mean_over(t, d["i(vcp)"], ck[j], ck[j + 1])
                        for j in range(len(ck) - 1)])
        after = np.nonzero(stepped[:-1])[0]
        kpd_gm = lm.gain_slope(2 * np.pi * F_TARGET * (e[after] - s["phase"]), i_k[after])
        print("settle_kpd_gm_ua_per_rad = %.4f" % (kpd_gm * 1e6))
    print("settle_pump_mean_na = %.3f" % (i_pump * 1e9))
    print("settle_vctl_end_v = %.5f" % d["v(vctl)"][-1])
    return {"settled": s["settled"], "phase": s["phase"], "e_end": e[-1],
            "vctl": float(d["v(vctl)"][-1]), "c1n": float(d["v(xlf.c1n)"][-1]),
            "fb_refd": fb_refd, "i_pump": i_pump, "p0": p0, "ck": ck, "e": e,
            "step_at": step_at, "stepped": stepped, "before": before, "kpd_gm": kpd_gm}


# --- 3. the settling run's length in the model -----------------------------------------------

# Figures of each corner for settle_table: the settling run's Kpd Gm (A/rad) that design review
# R20 records from a clean-clone CI run, the fit's Kvco (Hz/V) and the settled ring edge against
# ck (s) from the README's loop table (CI rehearsal of 2026-12-21), the corner's R and C scales
# (signoff's corner parameters), and the pump's lag (s) that the model bench measures on
# spice/cp.sp (pump_lag_ns, development runs of 2026-12-22)
REHEARSAL = {"tt": (0.2007e-6, 4.3567e9, -0.831e-12, 1.0, 0.2270e-9),
             "ss": (0.1988e-6, 3.7519e9, -3.518e-12, 1.2, 0.3102e-9),
             "ff": (0.2429e-6, 4.7614e9, -0.609e-12, 0.8, 0.1756e-9)}
TABLE_GAINS = (0.9, 1.0, 1.1)           # Kpd Gm against the corner's figure
TABLE_STARTS = (-2e-12, 0.0, 2e-12)     # start against SETTLE_START less the settled phase
TABLE_DRIFT = 0.5e-12                   # margin: half the lock test's drift limit
TABLE_SPREAD = 1.5e-12                  # and half its spread limit
TABLE_LENGTHS = tuple(np.arange(240, 404, 8) * 1e-9)
LOCK_LENGTHS = tuple(np.arange(136, 404, 8) * 1e-9)     # lock-only run: no step


def settle_model(loop, params, x0, t_stop, step_at=T_FIRST + SETTLE_STEP, ck0=T_FIRST):
    """Phase drift and spread over the settling run's judged periods in model/loop.py, as
    settle_report judges them (loopmeasure.settling over the last N_LAST whole periods before
    T_STOP). The ring starts X0 off its settled phase at the first ck edge CK0, and the reference
    steps D_STEP later from STEP_AT on (never when STEP_AT is None, as in the lock-only run)."""
    ck = ck0 + np.arange(int((t_stop - ck0) / TREF) + 1) * TREF
    stepped = ck > (np.inf if step_at is None else step_at)
    ck = ck + np.where(stepped, D_STEP, 0.0)
    keep = ck < t_stop
    ck, stepped = ck[keep], stepped[keep]
    if len(ck) < N_LAST + 1 or (step_at is not None and not stepped[-1]):
        raise ValueError("settle_model: %.0f ns holds no judged periods%s"
                         % (t_stop * 1e9, "" if step_at is None else " after the step"))
    e = x0 * (1 - loop.step_response(params, ck - ck[0]))
    if stepped.any():
        t_s = ck[stepped][0]
        e[stepped] += D_STEP * (loop.step_response(params, ck[stepped] - t_s) - 1)
    s = lm.settling(e[len(ck) - N_LAST - 1:len(ck) - 1], np.full(N_LAST, N), N)
    return s["drift"], s["spread"]


def settle_sensitivity(loop, params, x0, gain, t_stop=SETTLE_STOP,
                       step_at=T_FIRST + SETTLE_STEP, ck0=T_FIRST):
    """The model_error_pct that model_compare would give on a settling run that follows PARAMS
    exactly (start X0 off its settled phase, reference step at STEP_AT) when the model takes GAIN
    times its Kpd Gm: how far a wrong loop gain moves model_match with this start and step."""
    ck = ck0 + np.arange(int((t_stop - ck0) / TREF) + 1) * TREF
    stepped = ck > step_at
    ck = (ck + np.where(stepped, D_STEP, 0.0))[ck < t_stop]
    stepped = stepped[:len(ck)]
    t_s = ck[stepped][0]
    p0 = np.arange(ck[0], t_stop, 1 / F_TARGET)
    p0 = p0[p0 >= t_s]

    def response(p):
        return (x0 * (1 - loop.step_response(p, p0 - ck[0]))
                + D_STEP * loop.step_response(p, p0 - t_s)) / D_STEP
    wrong = dataclasses.replace(params, gm=gain * params.gm)
    return lm.model_error_pct(p0, response(params), response(wrong), ck[stepped])


def corner_loop(loop, r, c1, c2, kpd_gm, kvco, scale, tau_cp):
    """model/loop.py's Loop at a corner's Kpd Gm, Kvco (Hz/V), R and C scale and pump lag (s)."""
    return loop.Loop(kpd=1.0, gm=kpd_gm, r=r * scale, c1=c1 * scale, c2=c2 * scale,
                     kvco=2 * np.pi * kvco, n=N, t_ref=TREF, tau_cp=tau_cp)


def settle_table(loop, r, c1, c2, figures=REHEARSAL, lengths=TABLE_LENGTHS,
                 step_at=T_FIRST + SETTLE_STEP):
    """The worst drift and spread of settle_model at each corner and run length, over
    TABLE_GAINS and TABLE_STARTS, and the shortest length from which on every longer one meets
    TABLE_DRIFT and TABLE_SPREAD (None when none does). R, C1 and C2 are the filter at tt.
    STEP_AT None gives the lock-only run's table, with no reference step."""
    out = {}
    for corner, (kpd_gm, kvco, phase, scale, tau_cp) in figures.items():
        worst = np.zeros((len(lengths), 2))
        for g in TABLE_GAINS:
            params = corner_loop(loop, r, c1, c2, g * kpd_gm, kvco, scale, tau_cp)
            for dx in TABLE_STARTS:
                for k, t_stop in enumerate(lengths):
                    worst[k] = np.maximum(worst[k], settle_model(
                        loop, params, SETTLE_START - phase + dx, t_stop, step_at))
        ok = (worst[:, 0] <= TABLE_DRIFT) & (worst[:, 1] <= TABLE_SPREAD)
        bad = np.nonzero(~ok)[0]
        if not ok[-1]:
            first = None
        elif bad.size:
            first = lengths[bad[-1] + 1]
        else:
            first = lengths[0]
        out[corner] = {"worst": worst, "shortest": first}
    return out


def print_settle_table(lock_only=False):
    """settle_table at the REHEARSAL figures with the filter of spice/lf.sp, as a table: the
    settling run's, or with LOCK_ONLY the lock-only run's (no reference step)."""
    r, c1, c2 = filter_values(os.path.join(ROOT, "spice", "lf.sp"), 1.0, 1.0)
    lengths = LOCK_LENGTHS if lock_only else TABLE_LENGTHS
    table = settle_table(model_module("loop"), r, c1, c2, lengths=lengths,
                         step_at=None if lock_only else T_FIRST + SETTLE_STEP)
    print("model drift / spread (ps) over the judged %d periods, worst of Kpd Gm x %s and start "
          "%s ps about its place, %s" % (
              N_LAST, "/".join("%.1f" % g for g in TABLE_GAINS),
              "/".join("%+.0f" % (x * 1e12) for x in TABLE_STARTS),
              "no reference step (lock-only run)" if lock_only else
              "reference stepped at %.1f ns" % ((T_FIRST + SETTLE_STEP) * 1e9)))
    print("| length (ns) | %s |" % " | ".join(table))
    print("|---|" + "---|" * len(table))
    for k, t_stop in enumerate(lengths):
        print("| %.0f | %s |" % (t_stop * 1e9, " | ".join(
            "%.2f / %.2f" % tuple(v["worst"][k] * 1e12) for v in table.values())))
    for corner, v in table.items():
        print("settle_shortest_ns_%s = %s" % (corner, "none" if v["shortest"] is None
                                                else "%.0f" % (v["shortest"] * 1e9)))
    if lock_only:
        print("lock_stop_ns = %.0f" % (lock_stop() * 1e9))
        return table
    print("settle_stop_ns = %.0f" % (SETTLE_STOP * 1e9))
    # show what a wrong gain does to model_match with this start, step and length
    for corner, (kpd_gm, kvco, phase, scale, tau_cp) in REHEARSAL.items():
        params = corner_loop(model_module("loop"), r, c1, c2, kpd_gm, kvco, scale, tau_cp)
        print("settle_sensitivity_%s_pct = %s (Kpd Gm x 0.5 / x 2 in the model)" % (
            corner, " / ".join("%.1f" % settle_sensitivity(model_module("loop"), params,
                                                             SETTLE_START - phase, g)
                               for g in (0.5, 2.0))))
    return table


def lock_stop():
    """The lock-only settling run's length: LOCK_STOP."""
    if LOCK_STOP is None:
        raise spicerun.SimFailed("no lock-only run length")
    return LOCK_STOP


# --- 4. ten transistor cycles -------------------------------------------------------------------

def placement(sh, sh_other, v_hand, v_fit, v_other, e_target, fb_refd):
    """Reference delay that puts the whole deck's ring E_TARGET from ck at the first judged edge
    with fb nearest refd as in the settling run, from the fit runs' edges (interpolated to the
    hand-over vctl). Returns (delay, first judged ck edge, helper enable time, None)."""
    n = min(len(sh["p0"]), len(sh_other["p0"]))
    w = (v_hand - v_fit) / (v_other - v_fit) if v_other != v_fit else 0.0
    p0 = sh["p0"][:n] + w * (sh_other["p0"][:n] - sh["p0"][:n])
    # carry the edges on past the fit runs' end at their last period
    period = p0[-1] - p0[-2]
    p0 = np.concatenate([p0, p0[-1] + period * np.arange(1, 8 * N + 1)])
    fb0 = sh["fb_first"] + w * (sh_other["fb_first"] - sh["fb_first"])
    # enable the helper once the first fb and refd pair has passed
    helper_at = fb0 + 0.3e-9
    # The pump runs from t = 0: after a power-up it takes about 15 ns to follow the phase. The
    # first judged edge comes once the helper runs.
    t_lo = helper_at + 0.2e-9
    ck_base = T_FIRST + sh["latency"]
    best = None
    for p in p0[(p0 > t_lo) & (p0 < t_lo + TREF)]:
        ck = p - e_target
        delay = (ck - ck_base) % TREF
        refd = ck + sh["refd_after_ck"]
        miss = abs(lm.wrap(fb0 - refd - fb_refd, TREF))
        if best is None or miss < best[0]:
            best = (miss, delay, ck)
    if best is None:
        raise spicerun.SimFailed("placement: no ring edge to place")
    _, delay, ck_first = best
    return delay, ck_first, helper_at, None


CYCLE_SAVES = ["v(p0)", "v(out)", "v(xpll.ck)", "v(fb)", "v(refd)", "v(vctl)", "i(vdd)",
               "i(v.xpll.vhelp)", "i(v.xpll.vcp)"]


def cycles_run(ctx, tag, band, code, hand, place):
    delay, ck_first, helper_at, pump_from = place
    tstop = ck_first + CYCLES * TREF + 0.3e-9
    name = "cycles_%s" % tag
    deck = whole_deck(ctx, name, band, code, tstop, delay=delay, ic=(hand["vctl"], hand["c1n"]),
                      helper_at=helper_at, saves=CYCLE_SAVES, holds=True)
    t0 = time.time()
    d = ctx.run(name, deck, tstop, first=hand.get("options"))
    used = spicerun.used_options(ctx.dir, name)
    if hand.get("options") and used != hand["options"]:
        print("note: %s ran with options '%s' and the settling run with '%s', so the pump's "
              "correction is taken against a baseline on other shunts" % (name, used, hand["options"]))
    d["wall"] = time.time() - t0
    d["name"] = name
    d["ck_first"] = ck_first
    return d


def cycles_report(ctx, d, hand):
    """Figures of one ten-cycle run."""
    vdd = ctx.vdd
    t = d["time"]
    name = d["name"]
    p0 = lm.rising_edges(t, d["v(p0)"], vdd / 2, name + " p0", 50)
    ck = lm.rising_edges(t, d["v(xpll.ck)"], vdd / 2, name + " ck", 2)
    ck = ck[ck > d["ck_first"] - 0.1e-9][:CYCLES + 1]
    if len(ck) < CYCLES + 1:
        raise spicerun.SimFailed("%s: %d ck edges, need %d" % (name, len(ck), CYCLES + 1))
    e = lm.phase_to_clock(p0, ck)
    cycles = lm.cycles_per_period(p0, ck, F_TARGET)
    t_a, t_b = ck[0], ck[-1]
    offset = e[0] - hand["phase"]
    i_pump = lm.mean_over(t, d["i(v.xpll.vcp)"], t_a, t_b)
    correction = i_pump - hand["i_pump"]
    right = lm.correction_right(offset, correction)
    out = lm.rising_edges(t, d["v(out)"], vdd / 2, name + " out", 50)
    out = out[(out >= t_a) & (out < t_b)]
    (s250, s500), f_out = pm_spurs(out, [FREF, 2 * FREF])
    power = vdd * lm.mean_over(t, -d["i(vdd)"], t_a, t_b)
    q_help = np.trapezoid(d["i(v.xpll.vhelp)"][(t >= t_a) & (t <= t_b)],
                          t[(t >= t_a) & (t <= t_b)]) / CYCLES
    print("%s_offset_ps = %.3f" % (name, offset * 1e12))
    print("%s_phase_walk_ps = %s" % (name, " ".join("%.2f" % x for x in e * 1e12)))
    print("%s_walk_ps = %.3f" % (name, (e[-1] - e[0]) * 1e12))
    print("%s_ring_cycles_min = %d" % (name, cycles.min()))
    print("%s_ring_cycles_max = %d" % (name, cycles.max()))
    print("%s_pump_mean_na = %.3f" % (name, i_pump * 1e9))
    print("%s_correction_na = %.3f" % (name, correction * 1e9))
    print("%s_correction_right = %d" % (name, right))
    print("%s_vctl_start_v = %.5f" % (name, d["v(vctl)"][0]))
    print("%s_vctl_end_v = %.5f" % (name, d["v(vctl)"][-1]))
    print("%s_helper_charge_fc = %.4f" % (name, q_help * 1e15))
    print("%s_fout_ghz = %.5f" % (name, f_out / 1e9))
    print("%s_spur250_dbc = %.2f" % (name, s250))
    print("%s_spur500_dbc = %.2f" % (name, s500))
    print("%s_power_mw = %.3f" % (name, power * 1e3))
    return {"ok": bool(np.all(cycles == N)) and right, "s250": s250, "s500": s500,
            "power": power}


# --- 5. model comparison ------------------------------------------------------------------------

def filter_values(netlist, res_scale, cap_scale):
    """R, C1 and C2 of the lf subcircuit's parameters in the cells' netlist, scaled."""
    for line in open(netlist):
        if line.lower().startswith(".subckt lf "):
            vals = {}
            for word in line.split():
                if "=" in word:
                    key, val = word.lower().split("=", 1)
                    try:
                        vals[key] = benchlib.spice_number(val)
                    except ValueError as e:
                        raise spicerun.SimFailed(str(e)) from None
            try:
                return vals["rf"] * res_scale, vals["c1"] * cap_scale, vals["c2"] * cap_scale
            except KeyError as e:
                raise spicerun.SimFailed("lf subcircuit without %s" % e) from None
    raise spicerun.SimFailed("no lf subcircuit in %s" % netlist)


def model_compare(loop, ctx, hand, kvco, kpd_gm, tau_cp):
    """model_error_pct: the model's response against the settling run's after the reference step,
    both averaged over every reference period after it, as a share of the step. TAU_CP is the
    pump's lag in s (pump.pump_lag).

    The model is model/loop.py's step response used twice, as the loop is linear: the ring
    starts x0 off its settled place at the first ck edge (a step of -x0), and the reference steps
    D_STEP later at the first stepped ck edge. The first transient's slow tail is still there when
    the reference steps, so the model carries it rather than a baseline taken before the step."""
    r, c1, c2 = filter_values(ctx.netlist, ctx.res_scale, ctx.cap_scale)
    params = loop.Loop(kpd=1.0, gm=kpd_gm, r=r, c1=c1, c2=c2, kvco=2 * np.pi * kvco, n=N,
                       t_ref=TREF, tau_cp=tau_cp)
    ck = hand["ck"]
    stepped = ck[hand["stepped"]]
    t_s = stepped[0]
    p0 = hand["p0"]
    # each ring edge against the unstepped reference grid, and the model of it
    x = lm.grid_offsets(p0, ck[0], F_TARGET)
    x0 = hand["e"][0] - hand["phase"]
    m = p0 >= t_s
    model = (hand["phase"] + x0 * (1 - loop.step_response(params, p0[m] - ck[0]))
             + D_STEP * loop.step_response(params, p0[m] - t_s))
    err = lm.model_error_pct(p0[m], x[m] / D_STEP, model / D_STEP, stepped)
    print("model_bandwidth_mhz = %.2f" % (loop.bandwidth(params) / 1e6))
    print("model_phase_margin_deg = %.1f" % loop.phase_margin(params))
    return err


def kpd_gm_from(cycle_runs):
    """Kpd Gm (A per rad of ring phase) from runs' per-period phase "e" (s) and mean pump
    current "i" (A): loopmeasure.gain_slope over all of them."""
    e = np.concatenate([c["e"] for c in cycle_runs])
    i = np.concatenate([c["i"] for c in cycle_runs])
    return lm.gain_slope(2 * np.pi * F_TARGET * e, i)


def measure_blocks(ctx, band, vctl, code):
    """Kpd, Gm and the pump's lag as the model bench measures them, in this bench's own runs: the
    sampler's characteristic at N with a pump at CODE on every hold, the ring at BAND and VCTL
    (sampler.characteristic), Gm at CODE with out held at vdd/2 (pump.gm_of) and the lag at CODE
    (pump.pump_lag). Returns the characteristic's dict, Gm in S and the lag in s."""
    import pump
    import sampler
    c = sampler.characteristic(ctx, N, band=band, vctl=vctl, pump_code=code)
    gm, _, _ = pump.gm_of(ctx, [(code, ctx.vdd / 2)], tag="gm_code%02d" % code)
    return c, float(gm[0]), pump.pump_lag(ctx, code)[0]


def model_kpd_gm(kpd, gm):
    """The model's Kpd Gm in A/rad from the sampler's Kpd (V/rad, the size of the falling zero's
    slope) and the pump's Gm (S). A value that is not a positive number fails the bench: a
    swapped sign of either would lock the model's loop on the wrong zero."""
    for name, value in (("Kpd", kpd), ("Gm", gm)):
        if not (np.isfinite(value) and value > 0):
            raise spicerun.SimFailed("model %s is %r, not a positive number" % (name, value))
    return float(kpd * gm)


def main_ci(ctx, lock_only=False):
    vdd = ctx.vdd
    # 1. oscillator run
    benchlib.progress("oscillator run (vcosweep): band search and control voltage")
    stage = Stage("osc")
    band, v_osc, curve, (f_lo, f_hi), table = oscillator(ctx)
    code, source = gain_code(f_lo, f_hi)
    stage.done()
    print("band = %d" % band)
    for bc in sorted(table):
        print("osc band %2d at vdd/2: %.4f GHz" % (bc, table[bc] / 1e9))
    print("osc_vctl_v = %.5f" % v_osc)
    print("osc_f_pre_lo_ghz = %.5f" % (f_lo / 1e9))
    print("osc_f_pre_hi_ghz = %.5f" % (f_hi / 1e9))
    print("gain_code = %d" % code)
    print("gain code from %s" % source)
    # 1b. Kpd and Gm for the model, as the model bench measures them
    if not lock_only:
        benchlib.progress("blocks: Kpd at N = %d with the pump at code %d on every hold, Gm at "
                          "code %d" % (N, code, code))
        stage = Stage("blocks")
        sampled, gm, lag = measure_blocks(ctx, band, v_osc, code)
        stage.done()
        kpd = sampled["kpd_v_per_rad"]
        print("model Kpd from run sampler_n%d (sampler.characteristic: band %d, vctl %.5f V, ring "
              "%.4f GHz, a pump at code %d on every hold)" % (N, sampled["band"],
                                                             sampled["vctl_v"],
                                                             sampled["ring_hz"] / 1e9, code))
        print("model_kpd_v_per_rad = %.4f" % kpd)
        print("model Gm from runs gm_code%02d_plus and gm_code%02d_minus (pump.gm_of: code %d, out "
              "at %.3f V)" % (code, code, code, vdd / 2))
        print("model_gm_us = %.4f" % (gm * 1e6))
        kpd_gm = model_kpd_gm(kpd, gm)
        print("model_kpd_gm_ua_per_rad = %.4f" % (kpd_gm * 1e6))
        print("model pump lag from run step%02d (pump.step_response: code %d, out at %.3f V)"
              % (code, code, vdd / 2))
        print("model_pump_lag_ns = %.4f" % (lag * 1e9))
    # 2. fit
    benchlib.progress("fit: open-loop runs of the whole deck about vctl %.4f V" % v_osc)
    stage = Stage("fit")
    best, v_lock, kvco, runs = fit(ctx, band, code, v_osc)
    stage.done()
    for d in runs:
        report_run(d["name"], d, d["wall"])
    sh = shape(ctx, best)
    other = min((d for d in runs if d is not best), key=lambda d: abs(d["vctl"] - best["vctl"]))
    sh_other = shape(ctx, other)
    print("fit_runs = %d" % len(runs))
    print("fit_run = %s" % best["name"])
    print("fit_run_error_ppm = %.1f" % (1e6 * (best["f"] / F_TARGET - 1)))
    print("fit_vctl_v = %.5f" % v_lock)
    print("fit_kvco_ghz_per_v = %.4f" % (kvco / 1e9))
    print("fit_r6_error_pct = %.3f" % (100 * (F_TARGET / np.polyval(curve, v_lock) - 1)))
    print("fit_p0_slope_v_per_ps = %.5f" % (sh["slope"] * 1e-12))
    print("fit_p0_model_slope_v_per_ps = %.5f" % (sh["slope_fit"] * 1e-12))
    print("fit_p0_rms_mv = %.2f" % (sh["rms"] * 1e3))
    print("fit_divider_delay_ps = %.2f" % (sh["fb_delay"] * 1e12))
    print("fit_fb_duty = %.4f" % sh["fb_duty"])
    print("fit_refd_after_ck_ps = %.2f" % (sh["refd_after_ck"] * 1e12))
    print("fit_ck_latency_ps = %.2f" % (sh["latency"] * 1e12))
    # 3. settling run
    t_settle = lock_stop() if lock_only else SETTLE_STOP
    benchlib.progress("settling run: %.0f ns, fitted ring and divider, code %d%s"
                      % (t_settle * 1e9, code, ", no reference step" if lock_only else ""))
    stage = Stage("settle")
    deck, step_at = settle_deck(ctx, "settle", code, F_TARGET, kvco, v_lock, sh, v_lock,
                                t_stop=t_settle, step=not lock_only)
    d, wall = run_with_progress(ctx, "settle", deck, t_settle, "settling run")
    print("settle_stop_ns = %.0f" % (t_settle * 1e9))
    report_run("settle", d, wall)
    hand = settle_report(ctx, d, step_at, ctx.dir, sh["phase_c"])
    # Run the ten cycles on the settling run's shunts, so that its pump current is their baseline
    hand["options"] = spicerun.used_options(ctx.dir, "settle")
    stage.done()
    # hand-over: the whole deck's ring at the settling run's end vctl, from the fit runs
    near = sorted(runs, key=lambda r: abs(r["vctl"] - hand["vctl"]))[:2]
    f_hand = near[0]["f"] + (hand["vctl"] - near[0]["vctl"]) * kvco
    handover = f_hand / F_TARGET - 1
    print("handover_error_ppm = %.1f" % (1e6 * handover))
    # 4. ten transistor cycles, ring early and late
    benchlib.progress("transistor cycles: %d reference periods, ring %.0f ps early and late"
                      % (CYCLES, OFFSET * 1e12))
    stage = Stage("cycles")
    places = [placement(sh, sh_other, hand["vctl"], best["vctl"], other["vctl"],
                        hand["phase"] + s * OFFSET, hand["fb_refd"]) for s in (-1, +1)]
    cruns = benchlib.run_all(lambda item: cycles_run(ctx, item[0], band, code, hand, item[1]),
                             [("early", places[0]), ("late", places[1])])
    figures = []
    for c in cruns:
        report_run(c["name"], c, c["wall"])
        figures.append(cycles_report(ctx, c, hand))
    stage.done()
    # figures judged by the rows
    locked = int(hand["settled"] and abs(handover) < HANDOVER_LIMIT
                 and all(f["ok"] for f in figures))
    print("locked: settling run settled %d, hand-over %.1f ppm, transistor cycles %s"
          % (hand["settled"], 1e6 * handover, " ".join(str(int(f["ok"])) for f in figures)))
    print("locked = %d" % locked)
    print("spurs and power from runs cycles_early and cycles_late (the worse spur, the mean power)")
    print("spur250_dbc = %.2f" % max(f["s250"] for f in figures))
    print("spur500_dbc = %.2f" % max(f["s500"] for f in figures))
    print("power_mw = %.3f" % (1e3 * np.mean([f["power"] for f in figures])))
    if lock_only:
        return
    # 5. model comparison: Kpd and Gm from the block runs, Kvco from the fit
    benchlib.progress("model comparison: model/loop.py step_response against the settling run")
    try:
        loop = model_module("loop")
    except ImportError as e:
        print("model_error_pct not measured: %s" % e)
        return
    print("model Kvco from the fit runs' line (%s)" % ", ".join(d["name"] for d in runs))
    print("model_kvco_ghz_per_v = %.4f" % (kvco / 1e9))
    print("settling run's own Kpd Gm (never used for the row) over the model's")
    print("settle_over_model_kpd_gm = %.3f" % (hand["kpd_gm"] / kpd_gm))
    error = model_compare(loop, ctx, hand, kvco, kpd_gm, lag)
    print("model_error_pct from the settling run against model/loop.py step_response, Kpd Gm "
          "from runs sampler_n%d and gm_code%02d, the pump's lag from run step%02d, Kvco from "
          "the fit" % (N, code, code))
    print("model_error_pct = %.2f" % error)


# --- whole run (make loop) ----------------------------------------------------------------------

def run_with_progress(ctx, name, deck, tstop, label, pieces=PIECES):
    """Run DECK and print the simulated time every tenth of tstop as it runs, read from the
    "Reference value" lines that ngspice writes to its log while the transient goes on (the run
    itself is untouched)."""
    log = os.path.join(ctx.dir, name + ".log")
    result = {}

    def work():
        try:
            result["data"] = ctx.run(name, deck, tstop)
        except Exception as e:          # handed to the caller below
            result["error"] = e
    worker = threading.Thread(target=work)
    t0 = time.time()
    worker.start()
    seen = 0
    while worker.is_alive():
        worker.join(5)
        try:
            with open(log, "rb") as f:
                f.seek(max(0, os.path.getsize(log) - 200))
                tail = f.read().decode(errors="replace")
        except OSError:
            continue
        values = tail.split("Reference value :")
        try:
            now = float(values[-1].split()[0]) if len(values) > 1 else 0.0
        except (ValueError, IndexError):
            continue
        while seen < pieces - 1 and now >= (seen + 1) * tstop / pieces:
            seen += 1
            benchlib.progress("%s: %.0f ns of %.0f ns simulated, %.0f s"
                              % (label, seen * tstop / pieces * 1e9, tstop * 1e9, time.time() - t0))
    if "error" in result:
        raise result["error"]
    benchlib.progress("%s: %.0f ns simulated, %.0f s" % (label, tstop * 1e9, time.time() - t0))
    return result["data"], time.time() - t0


def phase_report(t, p0v, ckv, vdd, delay, folder):
    """Lock and step-response figures from the ring node and the sampling clock of a whole run.

    Prints them, writes step.csv in FOLDER, and returns the ring edges, the judged window
    (the last N_LAST reference periods) and `locked`.
    """
    print("timepoints = %d" % len(t))
    p0 = lm.rising_edges(t, p0v, vdd / 2, "p0", 100)
    ck = lm.rising_edges(t, ckv, vdd / 2, "ck", N_LAST + 10)
    ck = ck[ck > 5e-9]
    e = lm.phase_to_clock(p0, ck)
    cycles = lm.cycles_per_period(p0, ck, F_TARGET)
    last = slice(len(ck) - N_LAST - 1, len(ck) - 1)
    t_a, t_b = ck[last][0], ck[last][-1] + TREF
    print("judged_from_ns = %.2f" % (t_a * 1e9))
    s = lm.settling(e[last], cycles[last], N)
    print("ring_cycles_per_period_min = %d" % s["cycles_min"])
    print("ring_cycles_per_period_max = %d" % s["cycles_max"])
    print("phase_to_ck_ps = %.3f" % (s["phase"] * 1e12))
    print("phase_drift_ps = %.3f" % (s["drift"] * 1e12))
    print("phase_spread_ps = %.3f" % (s["spread"] * 1e12))
    print("initial_phase_to_ck_ps = %.3f" % (e[0] * 1e12))
    # response to the reference step: ring edge against the unstepped reference grid
    t_step = T_STEP + T_FIRST + delay
    stepped = ck > t_step
    r = e + np.where(stepped, D_STEP, 0.0)
    before = r[(~stepped) & (ck > T_STEP - 40e-9)].mean()
    resp = (r[stepped] - before) / D_STEP
    peak, settle10 = lm.step_figures(ck[stepped] - t_step, resp)
    print("step_peak_pct = %.1f" % (100 * peak))
    print("step_settle10_ns = %.1f" % (settle10 * 1e9))
    np.savetxt(os.path.join(folder, "step.csv"), np.column_stack([ck, e, r]), delimiter=",",
               header="ck_rise_s,ring_minus_ck_s,ring_vs_unstepped_grid_s")
    hand = {"p0": p0, "ck": ck, "e": e, "phase": s["phase"], "stepped": stepped}
    return hand, t_a, t_b, int(s["settled"])


def whole_model_error(ctx, d, hand, kvco, tau_cp):
    """model_error_pct of the whole run: model/loop.py against the ring's phase from the first
    ck edge on, as model_compare does for the settling run, with the pump's lag TAU_CP in s. Kpd
    Gm is the slope of each period's mean pump current against the ring phase from the reference
    step on, where the phase stays within the detector's linear range; before it the acquisition
    swings far wider."""
    t, ck, e = d["time"], hand["ck"], hand["e"]
    i_k = np.array([lm.mean_over(t, d["i(v.xpll.vcp)"], ck[j], ck[j + 1])
                    for j in range(len(ck) - 1)])
    after = np.nonzero(hand["stepped"][:-1])[0]
    kpd_gm = lm.gain_slope(2 * np.pi * F_TARGET * (e[after] - hand["phase"]), i_k[after])
    print("kpd_gm_ua_per_rad = %.4f" % (kpd_gm * 1e6))
    print("kvco_ghz_per_v = %.4f" % (kvco / 1e9))
    print("model_kpd_gm_ua_per_rad = %.4f" % (kpd_gm * 1e6))
    print("model_pump_lag_ns = %.4f" % (tau_cp * 1e9))
    return model_compare(model_module("loop"), ctx, hand, kvco, kpd_gm, tau_cp)


def whole_report(ctx, d, delay, folder, kvco, tau_cp):
    t = d["time"]
    vdd = ctx.vdd
    hand, t_a, t_b, locked = phase_report(t, d["v(p0)"], d["v(xpll.ck)"], vdd, delay, folder)
    out = lm.rising_edges(t, d["v(out)"], vdd / 2, "out", 50)
    out = out[(out >= t_a) & (out < t_b)]
    (s250, s500), f_out = pm_spurs(out, [FREF, 2 * FREF])
    print("fout_ghz = %.5f" % (f_out / 1e9))
    print("spur250_dbc = %.2f" % s250)
    print("spur500_dbc = %.2f" % s500)
    print("power_mw = %.3f" % (1e3 * vdd * lm.mean_over(t, -d["i(vdd)"], t_a, t_b)))
    w = (t >= t_a) & (t <= t_b)
    q_help = np.trapezoid(d["i(v.xpll.vhelp)"][w], t[w]) / N_LAST
    q_abs = np.trapezoid(abs(d["i(v.xpll.vhelp)"][w]), t[w]) / N_LAST
    print("helper_charge_fc = %.4f" % (q_help * 1e15))
    print("helper_abs_charge_fc = %.4f" % (q_abs * 1e15))
    refd = spicerun.crossings(t, d["v(refd)"], vdd / 2)
    refd = refd[(refd >= t_a) & (refd < t_b)]
    lk = np.interp(refd, t, d["v(lk)"]) > vdd / 2
    print("lk_high_share = %.3f" % (lk.mean() if len(lk) else float("nan")))
    fbe = spicerun.crossings(t, d["v(fb)"], vdd / 2)
    dl = np.array([nearest(fbe, x) - x for x in refd]) if len(refd) and len(fbe) else [np.nan]
    print("fb_minus_refd_ps = %.2f" % (1e12 * np.mean(dl)))
    print("locked = %d" % locked)
    benchlib.progress("model comparison: model/loop.py step_response against the whole run")
    error = whole_model_error(ctx, d, hand, kvco, tau_cp)
    print("model_error_pct from the whole run against model/loop.py step_response, Kvco from the "
          "oscillator run's curve at the run's last vctl, the pump's lag from its step run")
    print("model_error_pct = %.2f" % error)


def main_whole(ctx):
    vdd = ctx.vdd
    benchlib.progress("stage 1 of 3: oscillator run (vcosweep)")
    band, vctl, curve, (f_lo, f_hi), table = oscillator(ctx)
    f_osc = np.polyval(curve, vctl)
    code, source = gain_code(f_lo, f_hi)
    print("band = %d" % band)
    print("vctl_start_v = %.4f" % vctl)
    print("fosc_ghz = %.5f" % (f_osc / 1e9))
    print("gain_code = %d" % code)
    print("gain code from %s" % source)
    for bc in sorted(table):
        print("osc band %2d at vdd/2: %.4f GHz" % (bc, table[bc] / 1e9))
    benchlib.progress("stage 2 of 3: free run of the whole deck, %.0f ns" % (FREE_STOP * 1e9))
    saves = ["v(p0)", "v(fb)", "v(refd)"]
    fr = ctx.run("free", whole_deck(ctx, "free", band, code, FREE_STOP, hold=vctl, saves=saves),
                 FREE_STOP)
    t = fr["time"]
    f_free = lm.ring_frequency(t, fr["v(p0)"], vdd / 2, (T_REL, FREE_STOP))
    print("ffree_ghz = %.5f" % (f_free / 1e9))
    print("r6_error_pct = %.3f" % abs(100 * (f_free / f_osc - 1)))
    fb = lm.rising_edges(t, fr["v(fb)"], vdd / 2, "free fb", 1)
    fb = fb[fb > T_REL]
    refd = lm.rising_edges(t, fr["v(refd)"], vdd / 2, "free refd", 1)
    if len(fb) < 1:
        raise spicerun.SimFailed("free run: no fb edge after divn's release")
    # Start the loop where the whole deck's own ring runs at N x 250 MHz: the oscillator run's
    # curve moved by the free run's frequency error (R6), so the start holds a phase error alone
    slope = float(np.polyval(np.polyder(curve), vctl))
    vctl = float(vctl + (F_TARGET - f_free) / slope)
    print("vctl_loop_start_v = %.5f" % vctl)
    # place the reference so that refd lags fb by PHI0: the ring starts PHI0 early
    delay = (fb[0] - refd[0] + PHI0) % TREF
    print("ref_delay_ns = %.4f" % (delay * 1e9))
    # Measure the pump's lag for the model comparison before the long run
    import pump
    tau_cp = pump.pump_lag(ctx, code)[0]
    benchlib.progress("stage 3 of 3: whole loop, %.0f ns, progress every tenth" % (T_STOP * 1e9))
    saves = ["v(p0)", "v(out)", "v(xpll.ck)", "v(fb)", "v(refd)", "v(lk)", "v(vctl)", "i(vdd)",
             "i(v.xpll.vhelp)", "i(v.xpll.vcp)"]
    deck = whole_deck(ctx, "loop", band, code, T_STOP, delay=delay,
                      step_at=T_STEP + T_FIRST + delay, ic=(vctl, vctl), saves=saves)
    d, wall = run_with_progress(ctx, "loop", deck, T_STOP, "whole run")
    print("loop_wall_s = %.0f" % wall)
    kvco = float(np.polyval(np.polyder(curve), d["v(vctl)"][-1]))
    whole_report(ctx, d, delay, ctx.dir, kvco, tau_cp)


def main():
    if "--settle-table" in sys.argv[1:]:
        print_settle_table(lock_only_requested())
        return 0
    try:
        ctx = benchlib.Context()
        if whole_requested():
            main_whole(ctx)
        else:
            main_ci(ctx, lock_only_requested())
    except spicerun.SimFailed as e:
        print("loop bench failed: %s" % e)
        return 1
    print("bench_wall_s = %.0f" % ctx.wall())
    return 0


if __name__ == "__main__":
    sys.exit(main())

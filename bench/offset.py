#!/usr/bin/env python3
"""putbackpll offset bench"""
# Static phase error from the sampler's ck under mismatch, at N = 20 and 28, the pump output held
# at 0.18 V, vdd/2 and vdd - 0.18 V (design review R7, R12, second review case 3). It prints
# spe3s_ps, the worst |mean| + 3 sigma over the seeds of the six cases, and every case's figures.
#
# Method, per corner:
#  1. Ring edge. Short oscillator runs of bench/osc.sp (the vco on its loads in use) find the band
#     nearest N x 250 MHz at vctl = vdd/2. One period of p0 there, time-scaled to exactly
#     N x 250 MHz, gives the ring source as a Fourier series to harmonic 9: the ring's own edge
#     shape, rail to rail, with no PWL breakpoints to slow the solver.
#  2. Timing. A short run of the nominal deck without a ring finds ck's rising crossing, the
#     sampler's mid-level and how long after a reference edge the clocks settle.
#  3. Static decks. lf (presets off) and pfd (en = 0) put only a static leakage onto the held node;
#     the nominal netlist gives it at the three levels (over seeds 1 to 3 it moved by 0.03 nA at
#     tt). The pump's output against its own voltage comes from each instance's pump at the three
#     levels, with A's pair on and then B's, inputs at the mid-level: the mean of the two, less its
#     value at vdd/2, agreed within 0.5 nA with transient copies of the pump in use (tt, nominal
#     and seeds 1 to 3, both phases). Four more copies at vdd/2 give each pump's Gm.
#  4. Shape. Each seed is an instance of its own: bias, refbuf from a shared reference source
#     through its own 200 Ohm, sspd with vin fed from its own ring source through RING_RS and
#     loaded by a second tap inverter (div2's), and the pump with out held at vdd/2. Beside the
#     static decks, one transient deck puts the nominal instance at SHAPE_SHARES of a ring period
#     about ck; a monotone cubic through its currents is the shape, and its zero is the nominal's.
#  5. Search. A seed's first phase is where the shape, scaled by the seed's static Gm over the
#     nominal's, meets the pump's static offset; at N = 28 it also takes CARRY of its miss at 20.
#     From one point its zero is where the scaled shape, shifted through that point, crosses
#     zero; from two, where the shape scaled and shifted through both does. A zero within
#     NEAR_SHARES of a ring period of a measured phase is taken, else the next pass measures
#     there. A seed whose estimate leaves the shape, or that has not settled in SHAPE_PASSES
#     passes, goes on with the widening search: 1.3 times past the zero that the nominal slope
#     predicts, and from its third phase on at least as far again as its phases span, until
#     every case is bracketed. That reaches 0.45 of a ring period either side of ck within
#     PASSES passes; a seed with no zero there has no lock point. The other seeds go on, every
#     seed's zeros are printed, and the bench then exits with NO_LOCK_POINT_EXIT and no
#     static_phase.
#  6. Figure. The current into the held node is the pump's mean over one whole reference period at
#     vdd/2, plus its static change at the level, plus the leakage. Its zero is the static phase
#     error of that seed and case: p0's rising crossing against ck's, positive when p0 is late.
#
# Mismatch: no ASAP7 model has mismatch, so every device of bias, refbuf, sspd, cp, lf and pfd gets
# delvtrand = 15 mV / sqrt(nfin) x a normal draw from numpy's default_rng(seed). On BSIM-CMG a
# positive delvtrand lowers |Vth| by that amount on nmos and pmos alike; a tiny deck checks it at
# each corner first and the bench stops unless the shift is within 10 % of the value given.
# The deck's own sources, the tap load and the bias loads carry none.
#
# Gain code: each N runs the code that the trim gives it. Oscillator runs of bench/vcosweep on the
# band of N's ring edge at pre_lo and pre_hi give the frequencies, and model/trim.replay counts
# them as the logic does (fb phases from TRIM_SEED) and looks the code up in the trim table.
#
# Cost: a transient instance takes about 8 s a pass at tt on KLU (1139 time points of about 200
# devices, 1843 before the step of doc/notes/offset-bench-cost.md). The shape costs 8 instances at
# each N, and most seeds need one pass or two (doc/notes/offset-search-from-shape.md).
# bench_cpu_s prints the core time at the exit.
import argparse
import os
import sys
import time

import numpy as np
from scipy.interpolate import PchipInterpolator

# Import the model package before bench/ (which holds model.py, the model bench) comes first
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import trim  # noqa: E402
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib  # noqa: E402
import spicerun  # noqa: E402

FREF = 250e6
TREF = 1 / FREF
RATIOS = (20, 28)
SIGMA_ONE_FIN = benchlib.SIGMA_ONE_FIN
SEEDS = tuple(range(1, 21))
BLOCKS = benchlib.MISMATCH_BLOCKS
TRIM_SEED = 1               # fb phases of the trim's counting windows (model/trim.replay)
HEADROOM = 0.18             # usable control range ends, V from each rail
REF_EDGE = 50e-12           # reference source edges, 0 to 100 %
REF_RS = 200                # reference source resistance, Ohm (an ideal R: spreads)
# The ring node carries the 128-fin ring inverters and the band capacitors, so the sampler's tap
# barely loads it. 100 Ohm stands for that stiff node; it is an estimate, not a measured
# impedance, and a model of transistors, so it does not spread with res_scale.
RING_RS = 100
# KLU: these decks otherwise run on Sparse 1.3, 1.75 times slower with the same results
SOLVER = ".options klu"
HARMONICS = 9               # Fourier terms of the ring source
# Step: the sampling edges need fine steps (a 10 ps step across ck's edge moves it by 3 ps), so
# breakpoints every FINE_STEP from each reference edge to past the last clock edge it makes force
# them there. Elsewhere the step is at most a twentieth of a ring period (largest_step: 10 ps at
# N = 20, 7 ps at N = 28). Between those spans the held values and the pump barely move, and that
# step read every instance's phase and current as 5 ps did, within 0.003 nA (tt, N = 20 and 28,
# doc/notes/offset-bench-cost.md), with about 35 % fewer time points. 10 ps at N = 28 and 15 ps at
# N = 20 stopped with "timestep too small" at refin on some placements, since trap stepped across
# the ring's edges in one or two steps. A deck that fails at its step on the first option set runs
# again at TMAX_RETRY with every option set and solver; 5 ps moved the current by 0.2 nA at most
# against 3 ps.
STEPS_PER_RING = 20
TMAX_RETRY = 5e-12
FINE_STEP = 4e-12
FINE_SPAN = (-5e-12, 170e-12)   # the timing run's; the rest take theirs from it
# Fine steps end this long after the last clock crossing. 20 ps read every instance as 60 ps did,
# within 0.003 nA (tt, N = 20), with 160 fewer time points a deck.
FINE_AFTER = 20e-12
# Reference timing: a short first pulse so that A and B both hold a real sample early, then a
# regular 250 MHz reference. The pump's mirrors settle with a tail of about 0.6 ns, so the figure
# is read over the whole period that starts WINDOW_DELAY after B's first sample. B's held nodes
# start at A's mid-level (from the timing run), which halves that settling: at tt the window's
# mean is then within 0.6 nA (0.08 ps) of its final value.
T_A0 = 0.1e-9               # first refin rising edge (A samples)
T_B0 = 0.5e-9               # first refin falling edge (B samples)
WINDOW_DELAY = 1.55e-9      # window start after T_B0
SEEDS_PER_DECK = 7          # instances a transient deck
STATIC_PER_DECK = 4         # instances a static deck (an operating point's cost grows faster)
OSC_SETTLE = 0.7e-9         # oscillator run: ring settling
OSC_WINDOW = 0.7e-9         # oscillator run: periods measured
OSC_TMAX = 2e-12
BAND_STEP = 1.055           # approximate frequency ratio of adjacent bands, for the first guess


# --- figure: plain functions on arrays -------------------------------------------------------------
def zero_phase(phases, currents):
    """Phase of zero mean current by linear interpolation between the two input phases that
    bracket it, with a rising current (the lock point). PHASES and CURRENTS are (P,) or (P, M)
    arrays, row j at input phase j; returns (M,) phases (or a scalar)."""
    p = np.asarray(phases, dtype=float)
    i = np.asarray(currents, dtype=float)
    scalar = i.ndim == 1
    if scalar:
        i = i[:, None]
    if p.ndim == 1:
        p = np.repeat(p[:, None], i.shape[1], axis=1)
    if p.shape != i.shape or p.shape[0] < 2:
        raise ValueError("need at least two phases and one current per phase")
    if not (np.all(np.isfinite(p)) and np.all(np.isfinite(i))):
        raise ValueError("phase or current is not a number")
    out = np.empty(i.shape[1])
    for m in range(i.shape[1]):
        order = np.argsort(p[:, m])
        pm, im = p[order, m], i[order, m]
        if np.any(np.diff(pm) <= 0):
            raise ValueError("input phases are not distinct")
        up = np.nonzero((im[:-1] <= 0) & (im[1:] > 0))[0]
        if up.size == 0:
            raise ValueError("no rising sign change of the current over the phases (column %d)" % m)
        k = up[0]
        out[m] = pm[k] - im[k] * (pm[k + 1] - pm[k]) / (im[k + 1] - im[k])
    return out[0] if scalar else out


def spread(errors):
    """(mean, sigma, |mean| + 3 sigma) of per-seed errors; sigma with n - 1."""
    e = np.asarray(errors, dtype=float)
    if e.ndim != 1 or e.size < 2:
        raise ValueError("need at least two seeds")
    if not np.all(np.isfinite(e)):
        raise ValueError("an error is not a number")
    mean = float(np.mean(e))
    sigma = float(np.std(e, ddof=1))
    return mean, sigma, abs(mean) + 3 * sigma


def worst(figures):
    """(key, value) of the largest value in a dict of case -> figure."""
    if not figures:
        raise ValueError("no cases")
    vals = np.array(list(figures.values()), dtype=float)
    if not np.all(np.isfinite(vals)):
        raise ValueError("a case's figure is not a number")
    key = max(figures, key=lambda k: figures[k])
    return key, figures[key]


def window_mean(t, y, t0, t1):
    """Mean of y over [t0, t1] by the trapezoid rule on the solver's own points."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t1 <= t0 or t[0] > t0 or t[-1] < t1:
        raise ValueError("window [%g, %g] outside the data" % (t0, t1))
    if not np.all(np.isfinite(y)):
        raise ValueError("data not a number")
    grid = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    return float(np.trapezoid(np.interp(grid, t, y), grid) / (t1 - t0))


# --- netlist: blocks and mismatch ----------------------------------------------------------------
def instance(cells, block, name, nets, suffix):
    """An X line for BLOCK with its ports mapped by name from NETS ({port: net}); a net name
    ending in _ gets SUFFIX, and so does the instance's name."""
    ports = cells[block][0]
    missing = [p for p in ports if p not in nets]
    if missing:
        raise spicerun.SimFailed("%s port(s) %s unknown to the offset bench"
                                 % (block, " ".join(missing)))
    wired = [nets[p] + suffix if nets[p].endswith("_") else nets[p] for p in ports]
    return "X%s_%s %s %s" % (block, suffix, " ".join(wired), name)


def code_nets(code, prefix, bits):
    return {"%s%d" % (prefix, k): ("hi" if b else "lo")
            for k, b in enumerate(benchlib.bits(code, bits))}


# --- 0. the mismatch parameter ------------------------------------------------------------------
CHECK_SHIFT = 15e-3         # delvtrand of the check, V
CHECK_CURRENT = 1e-6        # drain current at which the check reads the gate voltage, A


def check_delvtrand(ctx):
    """Gate voltage shift, at CHECK_CURRENT and |vds| = 50 mV, that delvtrand = CHECK_SHIFT
    gives an nmos_rvt and a pmos_rvt of 2 fins: (nmos, pmos) in V, positive when |Vth| rises."""
    tstop = 1e-9
    body = "\n".join([
        "Vg g 0 PWL(0 0 %g {vdd})" % tstop, "Egp gp 0 g 0 -1",
        "Vn0 dn0 0 0.05", "Vn1 dn1 0 0.05", "Vp0 dp0 0 -0.05", "Vp1 dp1 0 -0.05",
        "Nn0 dn0 g 0 0 nmos_rvt l=20n nfin=2",
        "Nn1 dn1 g 0 0 nmos_rvt l=20n nfin=2 delvtrand=%g" % CHECK_SHIFT,
        "Np0 dp0 gp 0 0 pmos_rvt l=20n nfin=2",
        "Np1 dp1 gp 0 0 pmos_rvt l=20n nfin=2 delvtrand=%g" % CHECK_SHIFT])
    deck = ctx.deck("delvtrand check", body, tstop=tstop, tmax=1e-12,
                    saves=["v(g)", "i(vn0)", "i(vn1)", "i(vp0)", "i(vp1)"], name="delvtrand")
    d = ctx.run("delvtrand", deck, tstop)
    shifts = []
    for a, b in (("vn0", "vn1"), ("vp0", "vp1")):
        at = [np.interp(np.log(CHECK_CURRENT), np.log(np.abs(d["i(%s)" % v]) + 1e-30), d["v(g)"])
              for v in (a, b)]
        shifts.append(at[1] - at[0])
    for shift in shifts:
        if not 0.9 < abs(shift) / CHECK_SHIFT < 1.1:
            raise spicerun.SimFailed("delvtrand = %g V moved the threshold by %g V"
                                     % (CHECK_SHIFT, shift))
    return shifts


# --- 1. ring edge --------------------------------------------------------------------------------
def osc_run(ctx, band, tag):
    """Oscillator run on the loads in use at BAND and vdd/2: (frequency, t, p0) of its window."""
    tstop = OSC_SETTLE + OSC_WINDOW
    params = {"vtune": "%.6f" % (ctx.vdd / 2)}
    params.update({"bb%d" % k: b for k, b in enumerate(benchlib.bits(band, 4))})
    params.update({"rr%d" % k: b for k, b in enumerate(benchlib.bits(2, 3))})
    pwl = spicerun.pwl_clock(TREF, 0.2e-9, tstop, ctx.vdd, REF_EDGE)
    body = "\n".join([SOLVER, ".include %s" % os.path.join(benchlib.ROOT, "bench", "osc.sp"),
                      "Vref refsrc 0 %s" % pwl,
                      "Rref refsrc refin {%d*res_scale}" % REF_RS,
                      ".ic v(p0)=0 v(p1)=%g" % ctx.vdd])
    name = "osc_%s_b%02d" % (tag, band)
    deck = ctx.deck("oscillator run, band %d, vctl vdd/2" % band, body, tstop=tstop,
                    tmax=OSC_TMAX, saves=["v(p0)"], name=name, params=params)
    d = run_solvers(ctx, name, deck, tstop)
    t, v = d["time"], d["v(p0)"]
    c = spicerun.crossings(t, v, ctx.vdd / 2)
    c = c[c >= OSC_SETTLE]
    if len(c) < 3:
        raise spicerun.SimFailed("%s: the ring did not oscillate" % name)
    return (len(c) - 1) / (c[-1] - c[0]), t, v, c


def ring_edge(ctx, n, seen):
    """Fourier coefficients of p0 over one period, from the band nearest N x 250 MHz, with its
    rising crossing at t = 0. SEEN caches runs by band. Returns (a, b, band, f_band)."""
    target = n * FREF

    def at(band):
        if band not in seen:
            seen[band] = osc_run(ctx, band, "n%d" % n)
            benchlib.progress("ring edge: band %d runs at %.3f GHz" % (band, seen[band][0] / 1e9))
        return seen[band]

    band = 8
    for _ in range(5):
        f = at(band)[0]
        guess = int(round(band + np.log(f / target) / np.log(BAND_STEP)))
        guess = min(max(guess, 0), 15)
        if guess == band:
            break
        band = guess
    near = min((b for b in seen), key=lambda b: abs(np.log(seen[b][0] / target)))
    f, t, v, c = seen[near]
    k = len(c) - 2
    period = c[k + 1] - c[k]
    sel = (t >= c[k] - 5e-12) & (t <= c[k + 1] + 5e-12)
    a, b = benchlib.fourier(t[sel] - c[k], v[sel], period, HARMONICS)
    return a, b, near, f


def ring_source(a, b, n, t_edge):
    """Expression of the ring at exactly N x 250 MHz, rising mid crossing at T_EDGE + k T."""
    w = 2 * np.pi * n * FREF
    terms = ["%.6e" % a[0]]
    for k in range(1, len(a)):
        arg = "%.10e*(time-%.6e)" % (k * w, t_edge)
        terms.append("%+.6e*cos(%s)%+.6e*sin(%s)" % (a[k], arg, b[k], arg))
    return " ".join(terms)


def trimmed_codes(ctx, bands):
    """{n: pump code} that the trim gives at each N: the ring's frequency at pre_lo and pre_hi on
    the band of N's ring edge, counted as the logic counts (model/trim.replay, TRIM_SEED)."""
    import vcosweep
    low, high = round(trim.PRESET_LOW * ctx.vdd, 6), round(trim.PRESET_HIGH * ctx.vdd, 6)
    points = sorted({(bands[n], v) for n in RATIOS for v in (low, high)})
    benchlib.progress("trim: %d oscillator runs at pre_lo and pre_hi" % len(points))
    known = dict(zip(points, vcosweep.frequencies(ctx, points)))
    codes = {}
    for n in RATIOS:
        f_low, f_high = known[(bands[n], low)], known[(bands[n], high)]
        difference, codes[n] = trim.replay(n, f_low, f_high, TRIM_SEED)
        print("n%d_count_difference = %d" % (n, difference))
        print("n%d_gain_code = %d" % (n, codes[n]))
        benchlib.progress("N = %d: band %d runs at %.3f and %.3f GHz at pre_lo and pre_hi, count "
                          "difference %d, code %d" % (n, bands[n], f_low / 1e9, f_high / 1e9,
                                                      difference, codes[n]))
    return codes


# --- 2./3. transient decks -----------------------------------------------------------------------
def refin_pwl(ctx, tstop):
    """Short first pulse (A samples after T_A0, B after T_B0), then a 50 % reference."""
    vh, e = ctx.vdd, REF_EDGE
    pts = [(0, 0), (T_A0, 0), (T_A0 + e, vh), (T_B0, vh), (T_B0 + e, 0)]
    t = T_B0 + TREF / 2
    while t < tstop + TREF:
        pts += [(t, 0), (t + e, vh), (t + TREF / 2, vh), (t + TREF / 2 + e, 0)]
        t += TREF
    return "PWL(" + " ".join("%.6e %.6g" % p for p in pts) + ")"


def fine_lines(tstop, span):
    """A source with breakpoints every FINE_STEP over SPAN (start, end) from each reference edge,
    into a resistor. A's first sample needs them only to converge, but at ff twice the step
    there failed on every solver."""
    edges = [(T_A0, FINE_STEP), (T_B0, FINE_STEP)]
    t = T_B0 + TREF / 2
    while t < tstop:
        edges += [(t, FINE_STEP), (t + TREF / 2, FINE_STEP)]
        t += TREF
    pts = []
    for e, step in edges:
        grid = np.arange(e + span[0], min(e + span[1], tstop), step)
        pts += [(g, 0.5 * (k % 2)) for k, g in enumerate(grid)]
    pwl = " ".join("%.6e %g" % p for p in [(0, 0)] + pts)
    return ["* breakpoints for fine steps about the clock edges",
            "Vfine fine 0 PWL(%s)" % pwl, "Rfine fine 0 1k"]


def window():
    """The whole reference period that the figure reads: B's hold, A's, then B's again."""
    t0 = T_B0 + WINDOW_DELAY
    return t0, t0 + TREF


def sampler_nets():
    nets = {"vin": "p0_", "ck": "ck_", "ckb": "ckb_", "ib": "ibs_", "vap": "vap_",
            "van": "van_", "vbp": "vbp_", "vbn": "vbn_", "pd": "lo", "vdd": "vdd", "vss": "0",
            "refin": "refin_", "clk": "clk_", "ib_sspd": "ibs_", "ib_cp": "ibc_",
            "ib_pfd": "ibp_", "ib_vco": "ibv_"}
    nets.update(code_nets(128, "d", 8))      # refbuf's ckb trim, once it has one: mid code
    return nets


def pump_nets(code, **over):
    nets = {"vap": "vap_", "van": "van_", "vbp": "vbp_", "vbn": "vbn_", "ck": "ck_",
            "ckb": "ckb_", "ib": "ibc_", "out": "out_", "pd": "lo", "ben": "hi", "vdd": "vdd",
            "vss": "0"}
    nets.update(code_nets(code, "g", 4))
    nets.update(over)
    return nets


# Nets of an instance that stand for nets between blocks: the sampler's input, its clocks, refbuf's
# clk to the logic, the bias currents, the holds and the pump output
WIRED = ("p0", "ck", "ckb", "clk", "ibs", "ibc", "ibp", "ibv", "vap", "van", "vbp", "vbn", "out")


def instance_lines(cells, tag, s, code, ring):
    """One seed's transient instance: nets end in _S, subcircuits in TAG ('' for nominal).
    RING is its ring source's expression."""
    lines = ["* instance %s" % s,
             "Rref_%s refsrc refin_%s {%d*res_scale}" % (s, s, REF_RS),
             "Bring_%s ring_%s 0 V = %s" % (s, s, ring),
             "Rring_%s ring_%s p0_%s %d" % (s, s, s, RING_RS),
             "* div2's tap inverter on p0, into about its flop's input",
             "Ntapp_%s tap_%s p0_%s vdd vdd pmos_rvt l=20n nfin=2" % (s, s, s),
             "Ntapn_%s tap_%s p0_%s 0 0 nmos_rvt l=20n nfin=2" % (s, s, s),
             "Ctap_%s tap_%s 0 0.3f" % (s, s),
             "* bias outputs that the deck does not use, into consumer diodes",
             "Nibv_%s ibv_%s ibv_%s 0 0 nmos_rvt l=40n nfin=2" % (s, s, s),
             "Nibp_%s ibp_%s ibp_%s 0 0 nmos_rvt l=40n nfin=2" % (s, s, s),
             "* wire loads on the nets between blocks, and the logic's pins on clk",
             benchlib.wire_loads(["%s_%s" % (net, s) for net in WIRED]),
             benchlib.logic_loads({"clk": "clk_%s" % s})]
    sn = sampler_nets()
    for block in ("bias", "refbuf", "sspd"):
        lines.append(instance(cells, block, block + tag, sn, s))
    lines.append(instance(cells, "cp", "cp" + tag, pump_nets(code), s))
    lines.append("Vout_%s out_%s 0 {vmid}" % (s, s))
    return lines


def instance_saves(s):
    return ["v(p0_%s)" % s, "v(ck_%s)" % s, "v(ckb_%s)" % s, "v(van_%s)" % s, "i(vout_%s)" % s]


def write_cells(ctx, name, base, texts):
    """The deck's netlist: the cells as handed over, then the varied copies of its seeds."""
    path = os.path.join(ctx.dir, name + "_cells.spice")
    with open(path, "w") as f:
        f.write(base + "\n" + "".join(texts))
    return path


def largest_step(n):
    """The step between the fine spans at ratio N: STEPS_PER_RING a ring period, in whole ps."""
    return np.floor(1e12 / (n * FREF * STEPS_PER_RING)) * 1e-12


def transient(ctx, name, cells_file, members, tstop, code, span, held=None, n=RATIOS[0]):
    """Run one transient deck at ratio N. MEMBERS: [(tag, suffix, ring expression or None)].
    HELD, when given, starts B's held nodes there; SPAN is the fine-step span about each
    reference edge."""
    cells = benchlib.subcircuits(open(cells_file).read())
    body = [SOLVER, "Vdd vdd 0 {vdd}", "Vlo lo 0 0", "Vhi hi 0 {vdd}", ".param vmid={vdd/2}",
            "Vref refsrc 0 %s" % refin_pwl(ctx, tstop)] + fine_lines(tstop, span)
    saves = []
    for tag, s, ring in members:
        body += instance_lines(cells, tag, s, code, ring or "0")
        saves += instance_saves(s)
        if held is not None:
            body.append(".ic v(vbp_%s)=%.6f v(vbn_%s)=%.6f" % (s, held, s, held))
    def deck(tmax):
        return ctx.deck(name, "\n".join(body), tstop=tstop, tmax=tmax, saves=saves, name=name,
                        netlist=cells_file)
    # Try the larger step on the first option set alone, since the second one biases the figure
    try:
        first = deck(largest_step(n)).replace("{OPTIONS}", spicerun.OPTION_SETS[0])
        return spicerun._run_once(ctx.dir, name, first, tstop)
    except spicerun.SimFailed:
        log = os.path.join(ctx.dir, name + ".log")
        if os.path.exists(log):
            os.replace(log, os.path.join(ctx.dir, name + "_first.log"))
        print("note: %s did not finish at a %g ps step (see %s_first.log); run again at %g ps"
              % (name, largest_step(n) * 1e12, name, TMAX_RETRY * 1e12), flush=True)
        return run_solvers(ctx, name, deck(TMAX_RETRY), tstop)


def run_solvers(ctx, name, deck, tstop):
    """Run with KLU, and once more with Sparse 1.3 when every option set failed on KLU."""
    try:
        return ctx.run(name, deck, tstop)
    except spicerun.SimFailed as e:
        # Name the log only: its text would read as a simulator error in the bench's output.
        print("note: %s did not finish on KLU (see %s.log); retried on Sparse 1.3" % (name, name),
              flush=True)
        return ctx.run(name, deck.replace(SOLVER + "\n", "", 1), tstop)


def read_instance(ctx, data, s, t0, t1):
    """(p0's phase from ck, p0's phase from ckb, mean current into out at vmid)."""
    t = data["time"]
    half = ctx.vdd / 2
    ck = spicerun.crossings(t, data["v(ck_%s)" % s], half)
    ckb = spicerun.crossings(t, data["v(ckb_%s)" % s], half)
    p0 = spicerun.crossings(t, data["v(p0_%s)" % s], half)
    ck = ck[(ck > t0) & (ck < t1)]
    ckb = ckb[(ckb > t0 - 0.3e-9) & (ckb < t1)]
    if len(ck) != 1 or len(ckb) < 1 or len(p0) < 2:
        raise spicerun.SimFailed("instance %s: clock or ring edges missing in the window" % s)
    phase = p0[np.argmin(abs(p0 - ck[0]))] - ck[0]
    phase_b = p0[np.argmin(abs(p0 - ckb[0]))] - ckb[0]
    # the held source's branch current runs from out through it: the current into out
    return phase, phase_b, window_mean(t, data["i(vout_%s)" % s], t0, t1)


# --- 4. static deck: leakage, and the pump's output against its voltage ---------------------------
STATIC_STOP = 2e-12         # the static run: its operating point, held for two steps
LEVELS = ("vmid", "vlow", "vhigh")      # the three cases, in the order of the data's columns
GAIN_VD = 0.02              # held difference of the static Gm, each sign, V
GAIN_INPUTS = (("hi", "lo", "gp", "gn", "mid", "mid"), ("hi", "lo", "gn", "gp", "mid", "mid"),
               ("lo", "hi", "mid", "mid", "gp", "gn"), ("lo", "hi", "mid", "mid", "gn", "gp"))


def static_lines(cells, tag, s, code, held, leak=True, pump=True):
    """One seed's bias, its lf and pfd (en = 0) with out at each level, and its pump at each
    level with A's pair on and then B's, inputs at the held mid-level. Copies get ideal copies
    of the first one's bias node."""
    nets = {"pd": "lo", "ib_sspd": "ibs_", "ib_cp": "ibc_", "ib_pfd": "ibp_", "ib_vco": "ibv_",
            "vdd": "vdd", "vss": "0", "pre_lo": "lo", "pre_mid": "lo", "pre_hi": "lo",
            "ref": "lo", "fb": "lo", "en": "lo"}
    lines = ["* instance %s" % s, instance(cells, "bias", "bias" + tag, nets, s)]
    for net in ("ibs", "ibv"):
        lines.append("N%s_%s %s_%s %s_%s 0 0 nmos_rvt l=40n nfin=2" % (net, s, net, s, net, s))
    for k, level in enumerate(LEVELS):
        c = "%d_%s" % (k, s)
        ibp = "ibp_%s" % s if k == 0 else "ibp%s" % c
        if k:
            lines.append("Eibp%s %s 0 ibp_%s 0 1" % (c, ibp, s))
        lf = instance(cells, "lf", "lf" + tag, dict(nets, out="lout%d_" % k), s)
        pfd = instance(cells, "pfd", "pfd" + tag,
                       dict(nets, out="pout%d_" % k, ib=ibp, refd="refd%d_" % k), s)
        if leak:
            lines += [lf.replace("Xlf_", "Xlf%d_" % k, 1), pfd.replace("Xpfd_", "Xpfd%d_" % k, 1),
                      "Vlf%s lout%s held%s 0" % (c, c, c), "Vpfd%s pout%s held%s 0" % (c, c, c),
                      "Vheld%s held%s 0 {%s}" % (c, c, level)]
        elif k == 0:
            lines.append("Nibp_%s ibp_%s ibp_%s 0 0 nmos_rvt l=40n nfin=2" % (s, s, s))
        for pair, (ck, ckb) in enumerate((("hi", "lo"), ("lo", "hi"))):
            if not pump:
                if (k, pair) == (0, 0):
                    lines.append("Nibc_%s ibc_%s ibc_%s 0 0 nmos_rvt l=40n nfin=2" % (s, s, s))
                continue
            cc = "%d%d_%s" % (k, pair, s)
            ibc = "ibc_%s" % s if (k, pair) == (0, 0) else "ibc%s" % cc
            if ibc != "ibc_%s" % s:
                lines.append("Eibc%s %s 0 ibc_%s 0 1" % (cc, ibc, s))
            x = instance(cells, "cp", "cp" + tag, pump_nets(
                code, vap="mid", van="mid", vbp="mid", vbn="mid", ck=ck, ckb=ckb, ib=ibc,
                out="cout%d%d_" % (k, pair)), s)
            lines += [x.replace("Xcp_", "Xcp%d%d_" % (k, pair), 1),
                      "Vcp%s cout%s 0 {%s}" % (cc, cc, level)]
    if pump:
        # copies at vmid with a held difference of each sign on A's pair and on B's, for Gm
        for j, (ck, ckb, vap, van, vbp, vbn) in enumerate(GAIN_INPUTS):
            cc = "%d_%s" % (j, s)
            lines += ["Eibg%s ibg%s 0 ibc_%s 0 1" % (cc, cc, s),
                      instance(cells, "cp", "cp" + tag, pump_nets(
                          code, vap=vap, van=van, vbp=vbp, vbn=vbn, ck=ck, ckb=ckb,
                          ib="ibg%s" % cc, out="gout%d_" % j), s).replace("Xcp_", "Xcg%d_" % j, 1),
                      "Vgm%s gout%s 0 {vmid}" % (cc, cc)]
    return lines


def gain(currents, vd=GAIN_VD):
    """Gm into out, the mean of A's pair and B's, from the currents of the GAIN_INPUTS copies
    (A at +VD, A at -VD, B at +VD, B at -VD)."""
    i = np.asarray(currents, dtype=float)
    if i.shape != (len(GAIN_INPUTS),) or not np.all(np.isfinite(i)) or not vd > 0:
        raise ValueError("need four finite currents and a positive held difference")
    return float((i[0] - i[1] + i[2] - i[3]) / (4 * vd))


def static_saves(s, leak=True, pump=True):
    out = ["i(v%s%d_%s)" % (b, k, s) for b in ("lf", "pfd") for k in range(3)] if leak else []
    if pump:
        out += ["i(vcp%d%d_%s)" % (k, p, s) for k in range(3) for p in range(2)]
        out += ["i(vgm%d_%s)" % (j, s) for j in range(len(GAIN_INPUTS))]
    return out


def static(ctx, name, cells_file, members, code, held, leak=True, pump=True):
    """Per member, (leak, pump, offset, gm): the current that lf and pfd put into the held node,
    and the pump's output current less its value at vmid, each (3,) at vmid, vlow, vhigh; the
    pump's output current at vmid and its Gm there (mean of A's pair and B's, into out), which
    place the seed's first phase and scale the shape for it."""
    cells = benchlib.subcircuits(open(cells_file).read())
    body = [SOLVER, "Vdd vdd 0 {vdd}", "Vlo lo 0 0", "Vhi hi 0 {vdd}", "Vmid mid 0 %.6f" % held,
            "Vgp gp 0 %.6f" % (held + GAIN_VD / 2), "Vgn gn 0 %.6f" % (held - GAIN_VD / 2),
            ".param vmid={vdd/2} vlow=%g vhigh={vdd-%g}" % (HEADROOM, HEADROOM)]
    saves = []
    for tag, s, _ in members:
        body += static_lines(cells, tag, s, code, held, leak, pump)
        saves += static_saves(s, leak, pump)
    deck = ctx.deck(name, "\n".join(body), tstop=STATIC_STOP, tmax=1e-12, saves=saves,
                    name=name, netlist=cells_file)
    data = run_solvers(ctx, name, deck, STATIC_STOP)
    out = {}
    for tag, s, _ in members:
        # each 0 V source carries its block's current from out into the held node; a pump's
        # held source carries the current into out
        lk = np.zeros(3)
        if leak:
            lk = np.array([data["i(vlf%d_%s)" % (k, s)][-1] + data["i(vpfd%d_%s)" % (k, s)][-1]
                           for k in range(3)])
        pm, gm = np.zeros(3), 0.0
        if pump:
            pm = np.array([np.mean([data["i(vcp%d%d_%s)" % (k, p, s)][-1] for p in range(2)])
                           for k in range(3)])
            gm = gain([data["i(vgm%d_%s)" % (j, s)][-1] for j in range(len(GAIN_INPUTS))])
        out[s] = (lk, pm - pm[0], pm[0], gm)
    return out


# --- 5. the bench --------------------------------------------------------------------------------
SLOPE_STEP = 6e-12          # the nominal's second phase in the first pass
OVERSHOOT = 1.3             # next phase beyond the zero that the nominal slope predicts
MARGIN = 1e-12              # and this much further
# Search range: within half a ring period of ck the nearest rising p0 crossing is the one that
# was placed. 0.45 leaves room for an instance's own ck offset. A zero past a quarter period is a
# real result and counts in the figure as it is.
LIMIT_SHARE = 0.45
# From the third phase on, each pass at least doubles the span of the phases tried, so the limit
# at N = 20 (90 ps) is reached within 9 passes; the nominal slope usually brackets in two.
PASSES = 10


class Unbracketed(ValueError):
    pass


# Exit code when every simulation ran but a seed has no lock point: the wireload bench tells this
# measured result from a failed simulation, and goes on judging its other parts' rows
NO_LOCK_POINT_EXIT = 3


class NoLockPoint(spicerun.SimFailed):
    pass


def phase_limit(n):
    """Largest input phase from ck at ratio N: LIMIT_SHARE of the ring period."""
    return LIMIT_SHARE / (n * FREF)


def quarter_period(n):
    return 0.25 / (n * FREF)


def ck_time(ctx, base, code):
    """ck's rising crossing that opens A's hold in the window, A's held mid-level at the
    operating point (A tracks there), and the fine-step span: nominal deck with no ring."""
    t0, t1 = window()
    tstop = T_B0 + TREF / 2 + 0.3e-9
    path = write_cells(ctx, "timing", base, [])
    data = transient(ctx, "timing", path, [("", "n", None)], tstop, code, FINE_SPAN)
    t = data["time"]
    ck = spicerun.crossings(t, data["v(ck_n)"], ctx.vdd / 2)
    ck = ck[(ck > T_B0) & (ck < tstop)]
    ckb = spicerun.crossings(t, data["v(ckb_n)"], ctx.vdd / 2, rising=False)
    ckb = ckb[(ckb > T_B0 + TREF / 2) & (ckb < tstop)]
    if len(ck) != 1 or len(ckb) != 1:
        raise spicerun.SimFailed("timing run: ck or ckb edge missing in the window")
    if not t0 < ck[0] < t1:
        raise spicerun.SimFailed("timing run: ck crossing at %g s outside the window" % ck[0])
    span = (-5e-12, max(ck[0], ckb[0]) - (T_B0 + TREF / 2) + FINE_AFTER)
    return float(ck[0]), float(data["v(van_n)"][0]), span


def next_phases(phases, currents, slope, limit):
    """The next input phases for one instance: none when every case is bracketed. On each side
    still open, the zero that the nominal SLOPE predicts from the outermost point, overshot; from
    the third phase on, at least the span of the phases tried so far beyond it, so the span at
    least doubles each pass; never past LIMIT. PHASES (P,), CURRENTS (P, C). Raises Unbracketed
    when an open side's outermost phase already sits at LIMIT."""
    p, i = np.asarray(phases, dtype=float), np.asarray(currents, dtype=float)
    if p.ndim != 1 or i.ndim != 2 or i.shape[0] != p.size or p.size < 1:
        raise ValueError("need one row of case currents per phase")
    if not (np.all(np.isfinite(p)) and np.all(np.isfinite(i))) or slope <= 0 or limit <= 0:
        raise ValueError("phase, current, slope or limit is not usable")
    order = np.argsort(p)
    p, i = p[order], i[order]
    below, above, nearest = [], [], []
    for c in range(i.shape[1]):
        if np.any((i[:-1, c] <= 0) & (i[1:, c] > 0)):
            continue
        k = np.argmin(np.abs(i[:, c]))
        nearest.append("%.1f nA at %.1f ps" % (i[k, c] * 1e9, p[k] * 1e12))
        if np.all(i[:, c] > 0):
            below.append(i[0, c] / slope)
        else:
            above.append(-i[-1, c] / slope)
    # widen by the span tried once the slope's prediction has missed (three phases or more)
    span = p[-1] - p[0] if p.size >= 3 else 0.0
    # an instance's measured phase falls short of the placed one by its own ck offset
    edge = limit - MARGIN
    out = []
    if below:
        if p[0] <= -edge:
            raise Unbracketed("no zero of the current from %.1f to %.1f ps, nearest %s"
                              % (p[0] * 1e12, p[-1] * 1e12, ", ".join(nearest)))
        out.append(max(p[0] - max(OVERSHOOT * max(below) + MARGIN, span), -limit))
    if above:
        if p[-1] >= edge:
            raise Unbracketed("no zero of the current from %.1f to %.1f ps, nearest %s"
                              % (p[0] * 1e12, p[-1] * 1e12, ", ".join(nearest)))
        out.append(min(p[-1] + max(OVERSHOOT * max(above) + MARGIN, span), limit))
    return out


def far_zeros(zeros, quarter):
    """Count of zeros (any shape) whose magnitude passes a quarter ring period QUARTER."""
    z = np.asarray(zeros, dtype=float)
    if not np.all(np.isfinite(z)) or quarter <= 0:
        raise ValueError("zero or quarter period is not a number")
    return int(np.count_nonzero(np.abs(z) > quarter))


# --- the search from the nominal's shape -----------------------------------------------------------
# Each instance is the nominal's current curve against phase, shifted and scaled: its pump's
# offset adds a current and its Gm scales the curve, while the sampler's own offset moves it
# a little in phase. The nominal runs first at SHAPE_SHARES of a ring period, and a monotone cubic
# through those points is the shape. A seed's first phase is where the shape meets the offset
# that its pump has in the static deck. From one point, the seed's zero is where the shape,
# shifted to pass through that point, crosses zero; from two, where the shape, scaled and shifted
# to pass through both, does. The static Gm of the seed's pump, over the nominal's, scales the
# shape for its first phase and for one point. A zero within NEAR_SHARES of a ring period of a
# measured phase is taken. A seed whose estimate leaves the shape's rising part, or that has not converged in
# SHAPE_PASSES passes, goes on with the widening search above and linear interpolation.
SHAPE_SHARES = (-0.16, -0.09, -0.05, -0.02, 0.01, 0.04, 0.09, 0.15)
NEAR_SHARES = (0.01, 0.015)  # from one point, from two or more
SHAPE_PASSES = 4
# The first phase at N = 28 also takes this share of the seed's miss at N = 20 (its zero less
# its first phase there): over 18 seeds of the check run at tt the miss at 28 was about half.
CARRY = 0.5
SHAPE_GRID = 4001           # points of the shape's inverse


class OffShape(ValueError):
    pass


def shape_fit(phases, currents):
    """(phases, currents) of the shape: the nominal's points in order of phase, cut to the run
    of rising currents that holds the zero (or the point nearest it). Raises ValueError when
    fewer than three points rise together."""
    p, i = np.asarray(phases, dtype=float), np.asarray(currents, dtype=float)
    if p.ndim != 1 or p.shape != i.shape or p.size < 3:
        raise ValueError("need one current for each of three or more phases")
    if not (np.all(np.isfinite(p)) and np.all(np.isfinite(i))):
        raise ValueError("shape phase or current is not a number")
    order = np.argsort(p)
    p, i = p[order], i[order]
    if np.any(np.diff(p) <= 0):
        raise ValueError("shape phases are not distinct")
    k = int(np.argmin(np.abs(i)))
    lo, hi = k, k
    while lo > 0 and i[lo - 1] < i[lo]:
        lo -= 1
    while hi < p.size - 1 and i[hi + 1] > i[hi]:
        hi += 1
    if hi - lo < 2:
        raise ValueError("the nominal's current rises over fewer than three of its phases")
    return p[lo:hi + 1], i[lo:hi + 1]


def shape_at(shape, phase):
    """The shape's current at PHASE (monotone cubic; scalar or array)."""
    p, i = shape
    if np.any(np.asarray(phase) < p[0]) or np.any(np.asarray(phase) > p[-1]):
        raise OffShape("phase outside the shape's %.1f to %.1f ps" % (p[0] * 1e12, p[-1] * 1e12))
    return PchipInterpolator(p, i)(phase)


def shape_phase(shape, current):
    """Phase at which the shape carries CURRENT. Raises OffShape outside its range."""
    p, i = shape
    if not i[0] <= current <= i[-1]:
        raise OffShape("%.1f nA lies outside the shape's %.1f to %.1f nA"
                       % (current * 1e9, i[0] * 1e9, i[-1] * 1e9))
    grid = np.linspace(p[0], p[-1], SHAPE_GRID)
    return float(np.interp(current, shape_at(shape, grid), grid))


def shape_zeros(shape, phases, currents, scale=1.0):
    """Zero of every case from one or two measured points (PHASES (P,), CURRENTS (P, C)): the
    shape scaled by SCALE and shifted through the point nearest its zero (first case), or
    scaled and shifted through the two points nearest that zero. Raises OffShape when a point
    or a zero lies off the shape, or the two points give a falling or no scale."""
    p, i = np.asarray(phases, dtype=float), np.asarray(currents, dtype=float)
    if p.ndim != 1 or i.ndim != 2 or i.shape[0] != p.size or p.size < 1:
        raise ValueError("need one row of case currents per phase")
    if not (np.all(np.isfinite(p)) and np.all(np.isfinite(i))):
        raise ValueError("phase or current is not a number")
    # shift through the point nearest zero
    if not scale > 0:
        raise ValueError("the shape's scale must be positive")
    first = int(np.argmin(np.abs(i[:, 0])))
    guess = shape_phase(shape, shape_at(shape, p[first]) - i[first, 0] / scale)
    if p.size == 1:
        base = i[first] - scale * shape_at(shape, p[first])
    else:
        # scale and shift through the two points nearest the first estimate
        a, b = np.argsort(np.abs(p - guess), kind="stable")[:2]
        span = shape_at(shape, p[b]) - shape_at(shape, p[a])
        scale = (i[b, 0] - i[a, 0]) / span if span != 0 else 0.0
        if not scale > 0:
            raise OffShape("the two nearest points give no rising scale of the shape")
        base = i[a] - scale * shape_at(shape, p[a])
    return np.array([shape_phase(shape, -c / scale) for c in base])


def shape_step(shape, phases, currents, near, limit, scale=1.0):
    """(zeros, next phase) of one instance: the zeros with no next phase once every case's zero
    lies within NEAR of a measured phase, else the next phase to measure. NEAR is (from one
    point, from two or more): one point leans on SCALE, two measure it. Raises OffShape when the
    estimate leaves the shape or LIMIT."""
    zeros = shape_zeros(shape, phases, currents, scale)
    p = np.asarray(phases, dtype=float)
    near = near[0] if p.size == 1 else near[1]
    gaps = np.array([np.min(np.abs(p - z)) for z in zeros])
    if np.all(gaps <= near):
        return zeros, None
    # measure next at the first case's zero, or at the farthest case's once that one is near
    nxt = zeros[0] if gaps[0] > near else zeros[int(np.argmax(gaps))]
    if abs(nxt) > limit:
        raise OffShape("the estimate %.1f ps lies past the search range" % (nxt * 1e12))
    return zeros, float(nxt)


def check_zeros(n, shape, zeros, seeds, offsets, statics, transient_deck):
    """By hand (--check): every seed with a zero runs again with its phase on its zero at vmid.
    The current there over the shape's slope is how far the zero lies from the true one."""
    members = [(tag, "%sc" % s, zeros[(n, s)][0] * 1e-12 + offsets[s], s)
               for tag, s, _ in seeds if (n, s) in zeros]
    count = -(-len(members) // SEEDS_PER_DECK)
    decks = [members[k::count] for k in range(count)]

    def one(job):
        g, part = job
        out = transient_deck("n%d_check_g%d" % (n, g), n, [m[:3] for m in part])
        return [(m[3], got) for m, (_, got) in zip(part, out)]
    derivative = PchipInterpolator(*shape).derivative()
    errors = []
    for part in benchlib.run_all(one, list(enumerate(decks))):
        for s, (phase, _, current) in part:
            leak = statics[(n, s)][0]
            total = current + leak[0]
            inside = min(max(phase, shape[0][0]), shape[0][-1])
            true = phase - total / float(derivative(inside))
            errors.append(zeros[(n, s)][0] - true * 1e12)
            benchlib.progress("N = %d, %s check: %.2f nA at %.2f ps, zero %.3f ps against %.3f ps"
                              % (n, s, total * 1e9, phase * 1e12, zeros[(n, s)][0], true * 1e12))
    print("n%d_check_mean_ps = %.3f" % (n, np.mean(errors)))
    print("n%d_check_worst_ps = %.3f" % (n, np.max(np.abs(errors))))


def arguments():
    """Options for a study by hand; sign-off runs the defaults."""
    parser = argparse.ArgumentParser(description="putbackpll offset bench")
    parser.add_argument("--vary", default=",".join(BLOCKS),
                        help="blocks whose devices get mismatch, comma-separated (default all)")
    parser.add_argument("--seeds", type=int, default=len(SEEDS),
                        help="the first this many seeds of the fixed list (default all)")
    parser.add_argument("--check", action="store_true",
                        help="run every seed again at its zero and print the current there")
    args = parser.parse_args()
    vary = tuple(b.strip() for b in args.vary.split(",") if b.strip())
    if not vary or any(b not in BLOCKS for b in vary):
        parser.error("--vary takes blocks of %s" % ",".join(BLOCKS))
    if not 2 <= args.seeds <= len(SEEDS):
        parser.error("--seeds takes 2 to %d" % len(SEEDS))
    return vary, SEEDS[:args.seeds], args.check


def main():
    started = time.time()
    vary, chosen, check = arguments()
    try:
        ctx = benchlib.Context()
        base = open(ctx.netlist).read()
        cells = benchlib.subcircuits(base)
        missing = [b for b in BLOCKS if b not in cells]
        if missing:
            raise spicerun.SimFailed("cells' netlist lacks %s" % " ".join(missing))
        texts, counts = {}, set()
        for s in chosen:
            texts[s], count = benchlib.varied(cells, s, vary=vary)
            counts.add(count)
        if len(counts) != 1:
            raise spicerun.SimFailed("seeds varied different device counts")
        print("seeds = %s" % ",".join(str(s) for s in chosen))
        print("n_seeds = %d" % len(chosen))
        if vary != BLOCKS:
            benchlib.progress("mismatch in %s only" % ", ".join(vary))
        print("sigma_mv_one_fin = %g" % (SIGMA_ONE_FIN * 1e3))
        print("devices_varied = %d" % counts.pop())
        benchlib.progress("corner %s, %g V, %g C" % (ctx.corner, ctx.vdd, ctx.temp))
        shift_n, shift_p = check_delvtrand(ctx)
        print("delvtrand_nmos_mv = %.2f" % (shift_n * 1e3))
        print("delvtrand_pmos_mv = %.2f" % (shift_p * 1e3))
        benchlib.progress("delvtrand = %g mV moves |Vth| by %+.2f mV (nmos) and %+.2f mV (pmos)"
                          % (CHECK_SHIFT * 1e3, shift_n * 1e3, shift_p * 1e3))

        # 1. ring edges
        seen, edges, bands = {}, {}, {}
        for n in RATIOS:
            a, b, bands[n], f = ring_edge(ctx, n, seen)
            edges[n] = (a, b)
            benchlib.progress("N = %d: ring edge from band %d at %.3f GHz, time-scaled x %.4f"
                              % (n, bands[n], f / 1e9, f / (n * FREF)))
        # 1a. each N's trimmed pump code
        codes = trimmed_codes(ctx, bands)
        # 2. timing
        t_ck, held, span = ck_time(ctx, base, codes[RATIOS[0]])
        benchlib.progress("nominal ck crossing at %.2f ps, mid-level %.4f V, fine steps from "
                          "%.0f to %.0f ps about each reference edge"
                          % (t_ck * 1e12, held, span[0] * 1e12, span[1] * 1e12))

        # 3./4. static decks and the nominal's shape decks, side by side
        nominal = [("", "n", None)]
        seeds = [("_s%d" % s, "s%d" % s, None) for s in chosen]
        t0, t1 = window()
        tstop = t1 + 0.02e-9

        def seed_texts(members):
            tags = sorted({m[0] for m in members if m[0]})
            return [texts[int(tag[2:])] for tag in tags]

        def transient_deck(name, n, members):
            """Run MEMBERS [(tag, suffix, phase to place)] at N: [(suffix, (phase, phase from
            ckb, mean current))] in order."""
            a, b = edges[n]
            rows = [(tag, sfx, ring_source(a, b, n, t_ck + phase)) for tag, sfx, phase in members]
            path = write_cells(ctx, name, base, seed_texts(rows))
            data = transient(ctx, name, path, rows, tstop, codes[n], span, held, n)
            out = [(sfx, read_instance(ctx, data, sfx, t0, t1)) for _, sfx, _ in members]
            benchlib.progress("%s: %d instances, %d time points, %.0f s"
                              % (name, len(members), len(data["time"]), time.time() - started))
            return out

        def first_one(job):
            kind, key, g, members = job
            if kind == "shape":
                return kind, key, transient_deck("n%d_shape" % key, key, members)
            name = "static%d" % g if key is None else "static_c%d_%d" % (key, g)
            path = write_cells(ctx, name, base, seed_texts(members))
            if key is None:
                return kind, key, static(ctx, name, path, members, 0, held, pump=False)
            return kind, key, static(ctx, name, path, members, key, held, leak=False)
        everyone = nominal + seeds
        jobs = [("shape", n, 0, [("", "n%d" % k, share / (n * FREF))
                                 for k, share in enumerate(SHAPE_SHARES)]) for n in RATIOS]
        jobs.append(("static", None, -1, nominal))
        for code in sorted(set(codes.values())):
            jobs += [("static", code, g, everyone[k:k + STATIC_PER_DECK]) for g, k in
                     enumerate(range(0, len(everyone), STATIC_PER_DECK))]
        parts = benchlib.run_all(first_one, jobs)
        leak = [part for kind, key, part in parts if kind == "static" and key is None][0]["n"][0]
        pumps, shapes = {}, {}
        for kind, key, part in parts:
            if kind == "shape":
                shapes[key] = part
            elif key is not None:
                for s, (_, pump, own, gm) in part.items():
                    pumps[(key, s)] = (pump, own, gm)
        # (leakage, the pump's static change, its offset and Gm at vmid) of each N and instance
        statics = {(n, s): (leak,) + pumps[(codes[n], s)] for n in RATIOS for _, s, _ in everyone}
        benchlib.progress("static and shape decks done, %.0f s" % (time.time() - started))

        # 5. transient passes from the shape: (tag, suffix, phase to measure, key of the instance)
        zeros, missing, previous, checks = {}, [], {}, []
        for n in RATIOS:
            limit = phase_limit(n)
            near = tuple(share / (n * FREF) for share in NEAR_SHARES)
            leak_n, pump_n, offset_n, gm_n = statics[(n, "n")]
            ph = np.array([phase for _, (phase, _, _) in shapes[n]])
            cur = np.array([current + pump_n + leak_n for _, (_, _, current) in shapes[n]])
            for phase, current in sorted(zip(ph, cur[:, 0])):
                benchlib.progress("N = %d, shape: %.1f nA at %.2f ps" % (n, current * 1e9,
                                                                         phase * 1e12))
            try:
                shape = shape_fit(ph, cur[:, 0])
                zeros[(n, "n")] = np.array([shape_phase(shape, -(c - cur[0, 0]))
                                            for c in cur[0]]) * 1e12
            except ValueError as e:
                raise spicerun.SimFailed("N = %d: the nominal's shape: %s" % (n, e))
            slope = float(PchipInterpolator(*shape).derivative()(zeros[(n, "n")][0] * 1e-12))
            print("n%d_slope_na_per_ps = %.3f" % (n, slope * 1e-3))
            benchlib.progress("N = %d, n: zero at %s ps from the shape of %d phases"
                              % (n, " ".join("%.2f" % z for z in zeros[(n, "n")]), len(ph)))
            if slope <= 0:
                raise spicerun.SimFailed("N = %d: the pump current falls with the ring's phase" % n)
            points = {s: [] for _, s, _ in seeds}
            offsets, lost, widen = {}, {}, set()
            misses = previous
            plan = []
            scales = {}
            for tag, s, _ in seeds:
                # place the first phase where the scaled shape meets the pump's static offset
                scales[s] = statics[(n, s)][3] / gm_n
                target = offset_n + leak_n[0] - (statics[(n, s)][2] + leak_n[0]) / scales[s]
                try:
                    first = shape_phase(shape, target)
                except OffShape:
                    first = shape[0][0] if target < shape[1][0] else shape[0][-1]
                if s in misses:
                    # the instance's ck sits where it sat at the last N
                    first += CARRY * misses[s][0] + misses[s][1]
                plan.append((tag, s, first, s))
            count_runs = 0
            for number in range(PASSES):
                if not plan:
                    break
                plan.sort(key=lambda x: x[2])
                count = -(-len(plan) // SEEDS_PER_DECK)
                decks = [plan[k::count] for k in range(count)]
                count_runs += len(plan)

                def one(job):
                    g, members = job
                    rows = [(tag, sfx, phase + offsets.get(key, 0))
                            for tag, sfx, phase, key in members]
                    out = transient_deck("n%d_pass%d_g%d" % (n, number, g), n, rows)
                    return [(m[3], row[2], got) for m, row, (_, got) in zip(members, rows, out)]
                for part in benchlib.run_all(one, list(enumerate(decks))):
                    for key, placed, (phase, phase_b, current) in part:
                        leak_s, pump_s, _, _ = statics[(n, key)]
                        points[key].append((phase, current + pump_s + leak_s))
                        # the instance's own ck sits this far from the nominal's
                        offsets.setdefault(key, placed - phase)
                plan = []
                for tag, s, _ in seeds:
                    if s in lost or (n, s) in zeros:
                        continue
                    ph = np.array([p for p, _ in points[s]])
                    cur = np.array([c for _, c in points[s]])
                    if s not in widen:
                        try:
                            if number >= SHAPE_PASSES:
                                raise OffShape("no estimate within %.2f ps after %d passes"
                                               % (near[1] * 1e12, SHAPE_PASSES))
                            found, nxt = shape_step(shape, ph, cur, near, limit, scales[s])
                            if nxt is None:
                                zeros[(n, s)] = found * 1e12
                                continue
                            plan.append((tag, "%sp%d" % (s, number), nxt, s))
                            continue
                        except OffShape as e:
                            # widen and bracket instead, as a seed without a zero needs
                            widen.add(s)
                            benchlib.progress("N = %d, %s: %s; the widening search takes over"
                                              % (n, s, e))
                    try:
                        wanted = next_phases(ph, cur, slope, limit)
                    except Unbracketed as e:
                        # no lock point: the other seeds go on, and the bench fails at the end
                        lost[s] = "N = %d, %s: %s, after %d passes" % (n, s, e, number + 1)
                        benchlib.progress(lost[s])
                        continue
                    if not wanted:
                        zeros[(n, s)] = zero_phase(ph, cur) * 1e12
                    for k, phase in enumerate(wanted):
                        plan.append((tag, "%s%s%d" % (s, "ab"[k], number), phase, s))
                benchlib.progress("N = %d: pass %d done, %d instance runs to go"
                                  % (n, number + 1, len(plan)))
            if plan:
                raise spicerun.SimFailed("N = %d: %s not bracketed after %d passes"
                                         % (n, ", ".join(sorted({m[3] for m in plan})), PASSES))
            far = 0
            for tag, s, _ in seeds:
                if s in lost:
                    continue
                benchlib.progress("N = %d, %s: zero at %s ps from %d phases%s"
                                  % (n, s, " ".join("%.2f" % z for z in zeros[(n, s)]),
                                     len(points[s]), " (widening search)" if s in widen else ""))
                if far_zeros(zeros[(n, s)], quarter_period(n) * 1e12):
                    far += 1
                    benchlib.progress("N = %d, %s: a zero lies past a quarter ring period "
                                      "(%.1f ps); it counts as it is" % (n, s,
                                                                        quarter_period(n) * 1e12))
            # carry each seed's miss and ck offset at this N to the next
            previous = {s: (zeros[(n, s)][0] * 1e-12 - points[s][0][0], offsets[s])
                        for _, s, _ in seeds
                        if (n, s) in zeros and s not in widen}
            checks.append((n, shape, offsets))
            print("n%d_instance_runs = %d" % (n, count_runs + len(SHAPE_SHARES)))
            print("n%d_quarter_period_ps = %.2f" % (n, quarter_period(n) * 1e12))
            print("n%d_seeds_past_quarter = %d" % (n, far))
            print("n%d_seeds_without_zero = %d" % (n, len(lost)))
            missing += list(lost.values())
        if check:
            # by hand: the core time so far is the bench's own, then every seed at its zero
            print("search_cpu_s = %.0f" % benchlib.cpu_seconds())
            print("search_wall_s = %.1f" % (time.time() - started))
            for n, shape, offsets in checks:
                check_zeros(n, shape, zeros, seeds, offsets, statics, transient_deck)
        # print every seed's figure, those of seeds with a zero even when another has none
        for n in RATIOS:
            for _, s, _ in seeds:
                if (n, s) in zeros:
                    for c, level in enumerate(LEVELS):
                        print("n%d_%s_%s_ps = %.3f" % (n, s, level, zeros[(n, s)][c]))
        if missing:
            raise NoLockPoint(
                "%s. Within 0.45 of a ring period either side of ck the pump cannot cancel the "
                "offset of %s, so %s no lock point and static_phase cannot be met"
                % ("; ".join(missing), "this seed" if len(missing) == 1 else "these seeds",
                   "it has" if len(missing) == 1 else "they have"))
        report(zeros, statics, chosen)
        print("bench_wall_s = %.1f" % (time.time() - started))
    except (spicerun.SimFailed, ValueError) as e:
        print("error: %s" % e, flush=True)
        print("bench_wall_s = %.1f" % (time.time() - started))
        sys.exit(NO_LOCK_POINT_EXIT if isinstance(e, NoLockPoint) else 1)


def report(zeros, statics, chosen):
    """Per case: the nominal zero, the seeds' mean, sigma and |mean| + 3 sigma; the worst."""
    figures = {}
    for n in RATIOS:
        for c, level in enumerate(LEVELS):
            key = "n%d_%s" % (n, level)
            errors = np.array([zeros[(n, "s%d" % s)][c] for s in chosen])
            mean, sigma, figure = spread(errors)
            figures[key] = figure
            print("%s_nominal_ps = %.3f" % (key, zeros[(n, "n")][c]))
            print("%s_mean_ps = %.3f" % (key, mean))
            print("%s_sigma_ps = %.3f" % (key, sigma))
            print("%s_spe3s_ps = %.3f" % (key, figure))
    for c, level in enumerate(LEVELS):
        print("leak_%s_na = %.3f" % (level, statics[(RATIOS[0], "n")][0][c] * 1e9))
    key, value = worst(figures)
    benchlib.progress("worst case %s" % key)
    print("spe3s_ps = %.3f" % value)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""putbackpll divider bench."""
import os
import re
import sys

import numpy as np

# Import the model package before bench/ (and bench/model.py) comes first on the path
HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
from model import stepped  # noqa: E402
sys.path.insert(0, HERE)
import benchlib  # noqa: E402
import spicerun  # noqa: E402

FREF = 250e6
TREF = 1 / FREF
F_TOP = 7.0e9               # top of the output range
FLOPS = 7

# Ring source
# p0 is driven by the ring's 400-fin inverters. 100 Ohm stands for that stiff node, an estimate
# as in the offset bench.
RING_RS = 100
HARMONICS = 9               # Fourier terms of the ring source
FAST_BAND = 0               # the fastest band
PRE_MID = 0.5               # the band search's control voltage, a share of vdd
OSC_SETTLE = 0.8e-9         # oscillator run: ring and bias settling
OSC_WINDOW = 0.5e-9         # oscillator run: periods measured
OSC_TMAX = 1.6e-12

# Logic's drive and pins
LOGIC_RS = 1000             # a logic output's source resistance, Ohm
LOGIC_EDGE = 20e-12         # a logic output's edges, 0 to 100 %
LOGIC_DELAY = 60e-12        # a logic output after its clk edge
# fb clocks the frequency counter's 13 flops with no clock buffer. Their CLK pins come from
# benchlib (bench/logic_pins.csv, the synthesised logic) as {clogic_fb}, which does not spread.
# fb's gates in the blocks it drives, copied from the netlist
FB_CELLS = ("pfd", "lockdet")
REF_RS = 200                # reference source resistance of the oscillator run, Ohm
REF_EDGE = 50e-12           # reference source edges, 0 to 100 %

# Sequence
# clk is not locked to the ring, so its edges fall anywhere in a divn clock: each run draws where.
T_CLK0 = 0.1e-9             # earliest clk edge that sets r; div_rst high from the start
HOLD_CYCLES = 2             # div_rst held this many clk cycles after it
JUDGED = 3                  # fb periods that must be right
FLUSH_CLOCKS = 3            # first right fb edge within this many divn clocks of the release
SPARE_CLOCKS = FLUSH_CLOCKS + 1     # divn clocks of the run beyond the judged periods
TOLERANCE = 0.25            # a period is right within this many clock periods
# Largest step: 50 a clock period. At 25 some runs stopped at div2's tap inverter with "timestep
# too small" (doc/notes/divider-bench-step.md).
STEPS_PER_CYCLE = 50
# Solve with KLU: Sparse 1.3 took 1.3 times as long on these decks
SOLVER = ".options klu"

SAVES = ("v(fb)", "v(q)", "v(rst)", "v(p0)")

# Start states
SEED = 19
SEEDED_R0 = 2               # seeded unused states at r = 0


# --- divn's logic ------------------------------------------------------------------------------

def q_state(x):
    """divn's state as the model's divider holds it (bit i is Q_i) from the flop outputs x0..x6:
    the flops invert, so x_i is Q_i for even i and not(Q_i) for odd i."""
    if len(x) != FLOPS:
        raise ValueError("a state of %d flops, not %d" % (len(x), FLOPS))
    return sum((x[i] if i % 2 == 0 else 1 - x[i]) << i for i in range(FLOPS))


def orbit(q, r):
    """The cycle that model state Q ends in under ratio code R, a frozenset of states."""
    if not 0 <= r <= 4:
        raise ValueError("r = %r is outside 0..4" % (r,))
    seen = []
    while q not in seen:
        seen.append(q)
        q = stepped.NEXT[r][q]
    return frozenset(seen[seen.index(q):])


def unused(x, r):
    """True when flop state X never reaches the cycle that the reset (Q all 0) starts."""
    return orbit(q_state(x), r) != orbit(0, r)


def word(x):
    return "".join(str(b) for b in x)


def q_word(x):
    return "".join(str(b if i % 2 == 0 else 1 - b) for i, b in enumerate(x))


# --- measurement -------------------------------------------------------------------------------

def fb_ratio(fb_edges, release, clock_period, ratio, clk_edges=None):
    """Judge fb after the release. FB_EDGES are its rising crossings (s), RATIO the ratio wanted
    in clock periods. Returns a dict: periods (in clock periods, from the first edge after the
    release), measured (mean of the last JUDGED), first (the edge from which every period is
    right, or None), right (at least JUDGED periods from FIRST, and FIRST within FLUSH_CLOCKS
    divn clocks of the release) and flush (rising CLK_EDGES from the release to FIRST)."""
    if not clock_period > 0 or not ratio > 0:
        raise ValueError("clock period %r and ratio %r" % (clock_period, ratio))
    edges = np.asarray(fb_edges, dtype=float)
    edges = edges[edges > release]
    periods = np.diff(edges) / clock_period
    good = np.abs(periods - ratio) < TOLERANCE
    out = {"periods": periods, "measured": float("nan"), "right": False, "first": None,
           "flush": None}
    if periods.size:
        out["measured"] = float(np.mean(periods[-JUDGED:]))
    # Find the last run of right periods
    k = periods.size
    while k > 0 and good[k - 1]:
        k -= 1
    if periods.size - k < JUDGED:
        return out
    out["first"] = float(edges[k])
    if clk_edges is not None:
        c = np.asarray(clk_edges, dtype=float)
        out["flush"] = int(np.count_nonzero((c > release) & (c <= edges[k])))
    out["right"] = bool(edges[k] - release <= FLUSH_CLOCKS * 2 * clock_period)
    return out


def judge(d, case, vdd):
    """fb_ratio of one run's vectors D (a dict of arrays)."""
    miss = [v for v in ("time",) + tuple(SAVES) if v not in d]
    if miss:
        raise spicerun.SimFailed("%s: no %s in the data" % (case.name, ", ".join(miss)))
    t = d["time"]
    if t.size < 2 or t[-1] < case.stop * (1 - 1e-6):
        raise spicerun.SimFailed("%s: the data stop at %.4g s of %.4g s"
                                 % (case.name, t[-1] if t.size else -1, case.stop))
    half = vdd / 2
    fb = spicerun.crossings(t, d["v(fb)"], half)
    q = spicerun.crossings(t, d["v(q)"], half)
    rst = spicerun.crossings(t, d["v(rst)"], half, rising=False)
    if rst.size != 1:
        raise spicerun.SimFailed("%s: div_rst fell %d times" % (case.name, rst.size))
    return fb_ratio(fb, rst[0], case.period, 2 * (10 + case.r), clk_edges=q)


def judge_file(path, case, vdd):
    """judge() of a raw file; a missing or unreadable file fails."""
    if not os.path.exists(path):
        raise spicerun.SimFailed("%s: no data file %s" % (case.name, path))
    return judge(spicerun.read_raw(path), case, vdd)


def ring_expression(a, b, frequency):
    """The ring at FREQUENCY with its waveform's peak at t = 0."""
    grid = np.arange(512) / 512
    k = np.arange(len(a))[:, None]
    wave = (a[:, None] * np.cos(2 * np.pi * k * grid)
            + b[:, None] * np.sin(2 * np.pi * k * grid)).sum(axis=0)
    peak = grid[np.argmax(wave)] / frequency
    w = 2 * np.pi * frequency
    terms = ["%.6e" % a[0]]
    for n in range(1, len(a)):
        arg = "%.10e*(time+%.6e)" % (n * w, peak)
        terms.append("%+.6e*cos(%s)%+.6e*sin(%s)" % (a[n], arg, b[n], arg))
    return " ".join(terms)


# --- 1. ring shape -----------------------------------------------------------------------------

def ring_shape(ctx):
    """(Fourier coefficients of p0, fastest frequency) from an oscillator run at the fastest
    band and pre_mid on the loads in use."""
    tstop = OSC_SETTLE + OSC_WINDOW
    params = {"vtune": "%.6f" % (PRE_MID * ctx.vdd)}
    params.update({"bb%d" % k: b for k, b in enumerate(benchlib.bits(FAST_BAND, 4))})
    params.update({"rr%d" % k: 0 for k in range(3)})
    body = "\n".join([
        ".include %s" % os.path.join(HERE, "osc.sp"),
        "Vref refsrc 0 %s" % spicerun.pwl_clock(TREF, 0.2e-9, tstop, ctx.vdd, REF_EDGE),
        "Rref refsrc refin {%d*res_scale}" % REF_RS,
        ".ic v(p0)=0 v(p1)=%g" % ctx.vdd])
    name = "ring_b%02d" % FAST_BAND
    deck = ctx.deck("oscillator run, band %d, vctl at pre_mid" % FAST_BAND, body, tstop=tstop,
                    tmax=OSC_TMAX, saves=["v(p0)"], name=name, params=params)
    d = ctx.run(name, deck, tstop)
    t, v = d["time"], d["v(p0)"]
    c = spicerun.crossings(t, v, ctx.vdd / 2)
    c = c[c >= OSC_SETTLE]
    if len(c) < 3:
        raise spicerun.SimFailed("%s: the ring did not oscillate" % name)
    f = (len(c) - 1) / (c[-1] - c[0])
    period = c[-1] - c[-2]
    sel = (t >= c[-2] - 5e-12) & (t <= c[-1] + 5e-12)
    a, b = benchlib.fourier(t[sel] - c[-2], v[sel], period, HARMONICS)
    high, low = float(v[t > OSC_SETTLE].max()), float(v[t > OSC_SETTLE].min())
    return a, b, f, low, high


# --- 2. divider runs ---------------------------------------------------------------------------

class Case:
    """One divider run: start state X (x0..x6), div2's Y, ratio code R, clock FREQUENCY, where the
    clk edges fall (PHASE, a share of a divn clock) and the r held before the first of them."""

    def __init__(self, name, x, y, r, frequency, phase, r_before, origin):
        self.name, self.x, self.y, self.r = name, tuple(x), int(y), int(r)
        self.frequency, self.phase, self.r_before = frequency, phase, int(r_before)
        self.origin = origin
        self.period = 1 / frequency
        self.set_r = T_CLK0 + phase * 2 * self.period + LOGIC_DELAY
        self.release = self.set_r + HOLD_CYCLES * TREF
        self.stop = self.release + (JUDGED * (10 + self.r) + SPARE_CLOCKS) * 2 * self.period


def cases(f_fast):
    """r = 0 at F_TOP from every state that all flops equal, the alternating pattern with Q all 1
    and SEEDED_R0 seeded unused states; r = 1..4 at F_TOP from a seeded unused state of each;
    r = 0 at F_FAST from all flops low. div2 starts at either level in turn. The r before the
    reset is 2 (N = 24) where r = 0 follows, else 0 (the band search's)."""
    rng = np.random.default_rng(SEED)
    every = [tuple(int(b) for b in np.binary_repr(k, FLOPS)[::-1]) for k in range(2 ** FLOPS)]
    out = []

    def add(tag, x, r, frequency, origin):
        k = len(out)
        out.append(Case("%s_%02d" % (tag, k), x, k % 2, r, frequency, float(rng.random()),
                        2 if r == 0 else 0, origin))
    fixed = [((0,) * FLOPS, "all low"), ((1,) * FLOPS, "all high"),
             (tuple(1 - k % 2 for k in range(FLOPS)), "alternating")]
    for x, origin in fixed:
        add("r0", x, 0, F_TOP, origin)
    for r in range(5):
        pool = [x for x in every if unused(x, r)]
        picks = rng.choice(len(pool), SEEDED_R0 if r == 0 else 1, replace=False)
        for k in sorted(picks):
            add("r%d" % r, pool[k], r, F_TOP, "seeded")
    add("fast", (0,) * FLOPS, 0, f_fast, "all low")
    return out


def pwl(levels, times, edge):
    """A source that holds levels[k] from times[k] on, with linear edges."""
    pts = [(0.0, levels[0])]
    for t, a, b in zip(times[1:], levels[:-1], levels[1:]):
        if b != a:
            pts += [(t, a), (t + edge, b)]
    return "PWL(" + " ".join("%.6e %.6g" % p for p in pts) + ")"


def state_ic(case, vdd):
    """.ic of the divider state. The ring starts high (the stopped ring holds p0 at vdd), so div2's
    tap is low and its third stage gives y = not(n2); q = not(y) then clocks divn. While q is
    low divn's flops hold x and their first two stages follow d; while q is high x = not(n2)."""
    v = {1: vdd, 0: 0.0}
    ic = {"xdiv2.y": v[case.y], "xdiv2.n2": v[1 - case.y], "xdiv2.n1": vdd}
    q = 1 - case.y
    for i, xi in enumerate(case.x):
        ic["xdivn.x%d" % i] = v[xi]
        if q:
            ic["xdivn.xf%d.n2" % i] = v[1 - xi]
            ic["xdivn.xf%d.n1" % i] = 0.0
    return ".ic " + " ".join("v(%s)=%g" % kv for kv in ic.items())


def fb_gates(netlist, cells=FB_CELLS):
    """Copies of the devices of CELLS whose gate is the port fb, from NETLIST (a file): gate on
    fb, rails on vdd and 0, every other net a node of its own with its wire load."""
    text = open(netlist).read().replace("\n+", " ")
    lines, nodes = [], []
    for cell in cells:
        m = re.search(r"^\.subckt\s+%s\s+(.*?)$(.*?)^\.ends" % re.escape(cell), text,
                      re.M | re.S | re.I)
        if not m:
            raise spicerun.SimFailed("no subcircuit %s in %s" % (cell, netlist))
        ports = [w.lower() for w in m.group(1).split() if "=" not in w]
        if "fb" not in ports:
            raise spicerun.SimFailed("%s has no port fb" % cell)
        found = 0
        for line in m.group(2).splitlines():
            words = line.split("$", 1)[0].split()
            if len(words) < 6 or not words[0].lower().startswith("n") or words[2].lower() != "fb":
                continue
            nets = []
            for net in (w.lower() for w in words[1:5]):
                if net in ("fb", "vdd"):
                    nets.append(net)
                elif net == "vss":
                    nets.append("0")
                else:
                    nets.append("%s_%s" % (cell, net))
                    if nets[-1] not in nodes:
                        nodes.append(nets[-1])
            lines.append("%s_%s %s %s" % (words[0], cell, " ".join(nets), " ".join(words[5:])))
            found += 1
        if not found:
            raise spicerun.SimFailed("%s: no device gated by fb in %s" % (cell, netlist))
    return lines + ["Cw_%s %s 0 {cw}" % (n, n) for n in nodes]


def divider_deck(ctx, case, a, b):
    vdd = ctx.vdd
    rst = pwl([vdd, 0.0], [0.0, case.release], LOGIC_EDGE)
    lines = [
        SOLVER,
        "Vdd vdd 0 {vdd}",
        "* ring node p0 through its source impedance",
        "Bring ring 0 V = %s" % ring_expression(a, b, case.frequency),
        "Rring ring p0 {%d*res_scale}" % RING_RS,
        "Cw_p0 p0 0 {cw}",
        "Xdiv2 p0 q vdd 0 div2",
        "Cw_q q 0 {cw}",
        "* logic outputs div_rst and r through a cell's drive",
        "Vrst rst_s 0 %s" % rst,
        "Rrst rst_s rst {%d*res_scale}" % LOGIC_RS,
        "Cw_rst rst 0 {cw}"]
    for k in range(3):
        before, after = (case.r_before >> k) & 1, (case.r >> k) & 1
        src = pwl([vdd * before, vdd * after], [0.0, case.set_r], LOGIC_EDGE)
        lines += ["Vr%d r%d_s 0 %s" % (k, k, src),
                  "Rr%d r%d_s r%d {%d*res_scale}" % (k, k, k, LOGIC_RS),
                  "Cw_r%d r%d 0 {cw}" % (k, k)]
    lines += [
        "Xdivn q r0 r1 r2 rst fb vdd 0 divn",
        "Cw_fb fb 0 {cw}",
        "* fb's gates in the pfd and the lock detector"] + fb_gates(ctx.netlist) + [
        "* the logic's counter clock pins",
        "Clogic_fb fb 0 {clogic_fb}",
        state_ic(case, vdd)]
    title = "divider run %s, r = %d at %.3f GHz, x %s" % (case.name, case.r,
                                                        case.frequency / 1e9, word(case.x))
    return ctx.deck(title, "\n".join(lines), tstop=case.stop,
                    tmax=case.period / STEPS_PER_CYCLE, saves=list(SAVES), name=case.name)


def divider_run(ctx, case, a, b):
    d = ctx.run(case.name, divider_deck(ctx, case, a, b), case.stop)
    result = judge(d, case, ctx.vdd)
    benchlib.progress("%s: r = %d at %.3f GHz from x %s, fb at %.2f clock periods%s"
                      % (case.name, case.r, case.frequency / 1e9, word(case.x),
                         result["measured"], "" if result["right"] else ", wrong"))
    return result


# --- main --------------------------------------------------------------------------------------

def describe(case, res):
    """The note line of one run."""
    start = "%s, x %s (Q %s), %s for r = %d, div2 y = %d" % (
        case.origin, word(case.x), q_word(case.x),
        "unused" if unused(case.x, case.r) else "on the cycle", case.r, case.y)
    text = "note: %s r = %d at %.3f GHz from %s: ratio %.3f, wanted %d" % (
        case.name, case.r, case.frequency / 1e9, start, res["measured"], 2 * (10 + case.r))
    if res["right"]:
        return text + ", flushed in %d divn clocks" % res["flush"]
    periods = ", ".join("%.2f" % p for p in res["periods"]) or "none"
    return text + ", FAILED (clock periods after the release: %s)" % periods


def main():
    ctx = benchlib.Context()
    benchlib.progress("oscillator run: band %d at pre_mid for the ring's shape" % FAST_BAND)
    a, b, f_fast, low, high = ring_shape(ctx)
    print("fast_band_ghz = %.4f" % (f_fast / 1e9))
    print("note: p0 of band %d at pre_mid swings %.3f to %.3f V" % (FAST_BAND, low, high))
    todo = cases(f_fast)
    benchlib.progress("%d divider runs, %d side by side" % (len(todo), benchlib.workers()))
    results = benchlib.run_all(lambda c: divider_run(ctx, c, a, b), todo)
    for c, res in zip(todo, results):
        print(describe(c, res))
    flushed = [res for res in results if res["right"]]
    print("cases = %d" % len(todo))
    print("flushed = %d" % len(flushed))
    print("flush_failures = %d" % (len(todo) - len(flushed)))
    if flushed:
        print("flush_clocks_max = %d" % max(res["flush"] for res in flushed))
    print("bench_wall_s = %.0f" % ctx.wall())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimFailed, ValueError) as e:
        print("error: %s" % e, flush=True)
        sys.exit(1)

#!/usr/bin/env python3
"""putbackpll skew comparator bench."""
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib  # noqa: E402
import spicerun  # noqa: E402

FREF = 250e6
TREF = 1 / FREF
T_FIRST = benchlib.RING_T_FIRST     # first rising reference edge, as in the ring's oscillator run
REF_EDGE = 50e-12           # reference source edges, 0 to 100 %
REF_RS = 200                # reference source resistance, Ohm
N = 24                      # ring at 6.0 GHz
SKEWS = (-2e-12, 0.0, 2e-12)  # B's sampling instant against A's, positive when B is late
SAMPLER_TMAX = 2.5e-12      # sampler run: largest step, 67 a ring cycle
SEEDS = tuple(range(1, 21))
BISECT_SPAN = 0.032         # V: trip points searched within +-32 mV of the inputs (+-12 mV held)
BISECT_STEPS = 5            # resolution 64 mV / 2^5 = 2 mV of the inputs, 0.8 mV held
OFFSET_TMAX = 2.5e-12       # offset runs: largest step (5 ps stopped at the latch's edge at tt)
HOLD_RON = 2e3              # ideal held input: on resistance of the switch, Ohm
HOLD_EDGE = 0.02            # ideal held input: clock volts over which the switch turns off
HOLD_C = "0.25f*cap_scale+0.4f"   # sampler's hold capacitor and the pump's 8 gate fins
DECKS = 2                   # offset decks run side by side
SK_READ = 0.25e-9           # sk read this long after ck's falling edge
SIGN_MARGIN = 2e-3          # V: B - A held beyond which the sign check reads sk
DECISION_READ = 0.3e-9      # the latch's held bit read this long after ck's rising edge
CLOCK_DELAY = 0.5e-9        # the runs last this long past the reference edges, for refbuf's delay


# --- arithmetic ------------------------------------------------------------------------------------
def three_sigma(values):
    """3 x the sample standard deviation (ddof = 1) of a set of offsets. Raises ValueError on fewer
    than two values or a value that is not a number."""
    v = np.asarray(values, dtype=float)
    if v.ndim != 1 or v.size < 2 or not np.all(np.isfinite(v)):
        raise ValueError("three_sigma needs two or more finite values, got %r" % (values,))
    return 3.0 * float(np.std(v, ddof=1))


def bisect_step(lo, hi, sk):
    """One bisection step on trip points: trial values MID = (LO + HI) / 2, and sk read at MID
    (1 when B's difference reads below A's copy, so the trip lies above MID). Arrays in, arrays
    out: the new (lo, hi)."""
    lo, hi, sk = (np.asarray(a, dtype=float) for a in (lo, hi, sk))
    if not (lo.shape == hi.shape == sk.shape):
        raise ValueError("bisect_step: arrays of unequal shape")
    if not np.all(np.isin(sk, (0.0, 1.0))):
        raise ValueError("bisect_step: sk must read 0 or 1, got %r" % (sk,))
    mid = (lo + hi) / 2
    return np.where(sk == 1, mid, lo), np.where(sk == 1, hi, mid)


def bisect(decide, span=BISECT_SPAN, steps=BISECT_STEPS, count=1):
    """Trip points of COUNT comparators by STEPS bisection steps in [-SPAN, SPAN]: DECIDE(x) takes
    an array of trial values and returns the sk read at each. Returns the midpoints of the final
    intervals. Raises ValueError when a trip point is not inside the span (every decision the
    same way)."""
    if steps < 1 or not span > 0:
        raise ValueError("bisect: need at least one step and a positive span")
    lo = np.full(count, -float(span))
    hi = np.full(count, float(span))
    for _ in range(steps):
        lo, hi = bisect_step(lo, hi, decide((lo + hi) / 2))
    edge = (lo <= -span) | (hi >= span)
    if np.any(edge):
        raise ValueError("trip point outside +-%.1f mV for instance(s) %s"
                         % (span * 1e3, ", ".join(str(k) for k in np.nonzero(edge)[0])))
    return (lo + hi) / 2


def read_bit(t, v, at, vdd):
    """Logic level of v at time AT: 1 above 0.8 vdd, 0 below 0.2 vdd. Raises ValueError between."""
    if not t[0] <= at <= t[-1]:
        raise ValueError("read at %.4g s outside the run (%.4g to %.4g s)" % (at, t[0], t[-1]))
    x = float(np.interp(at, t, v))
    if x > 0.8 * vdd:
        return 1
    if x < 0.2 * vdd:
        return 0
    raise ValueError("output at %.1f mV is no logic level (vdd %.3f V)" % (x * 1e3, vdd))


def slope_and_zero(x, y):
    """Least-squares line through (x, y): slope, and the x where it crosses zero."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 2 or not np.all(np.isfinite(y)):
        raise ValueError("slope_and_zero: need two or more finite points")
    slope, intercept = np.polyfit(x, y, 1)
    if slope == 0:
        raise ValueError("slope_and_zero: flat line")
    return float(slope), float(-intercept / slope)


# --- cells -------------------------------------------------------------------------------------------
def ports(ctx, name):
    return benchlib.ports(ctx.netlist, name)


def instance(ctx, name, cell, nets, block=None):
    """X line for CELL (ports of BLOCK, default CELL) mapped by name from NETS."""
    p = ports(ctx, block or cell)
    missing = [q for q in p if q not in nets]
    if missing:
        raise spicerun.SimFailed("%s port(s) %s unknown to the skewcmp bench"
                                 % (block or cell, " ".join(missing)))
    return "X%s %s %s" % (name, " ".join(nets[q] for q in p), cell)


def falling_first_clock(period, t_first, t_stop, vhigh, edge):
    """A 50 % clock as PWL points that starts high and falls first at T_FIRST."""
    pts = [(0.0, vhigh)]
    k = 0
    while t_first + k * period / 2 <= t_stop:
        t0 = t_first + k * period / 2
        lo, hi = (vhigh, 0.0) if k % 2 == 0 else (0.0, vhigh)
        pts += [(t0, lo), (t0 + edge, hi)]
        k += 1
    return "PWL(" + " ".join("%.6e %.6g" % p for p in pts) + ")"


def clock_lines(ctx, tstop, falling_first=False):
    nets = {"refin": "refin", "ck": "ck", "ckb": "ckb", "clk": "clk", "pd": "lo", "vdd": "vdd",
            "vss": "0"}
    nets.update({"d%d" % k: ("hi" if bit else "lo") for k, bit in enumerate(benchlib.bits(128, 8))})
    return ["Vdd vdd 0 {vdd}",
            "Vlo lo 0 0",
            "Vhi hi 0 {vdd}",
            "Vref refsrc 0 %s" % (falling_first_clock(TREF, T_FIRST, tstop, ctx.vdd, REF_EDGE)
                                  if falling_first else
                                  spicerun.pwl_clock(TREF, T_FIRST, tstop, ctx.vdd, REF_EDGE)),
            "Rref refsrc refin {%d*res_scale}" % REF_RS,
            instance(ctx, "refbuf", "refbuf", nets),
            "* clock copies for the instances",
            "Eck ckc 0 ck 0 1",
            "Eckb ckbc 0 ckb 0 1",
            "* wire loads on the nets between blocks",
            benchlib.wire_loads(["ck", "ckb", "clk"]),
            "* logic input pins",
            benchlib.logic_loads(["clk"])]


# --- 1. sampler run: gain, kickback, sign, power -----------------------------------------------------
def ring_source(name, node, wave, omega, delay, skew):
    """The ring series played back with DELAY at A's edges and DELAY - SKEW at B's, the delay
    moving as a raised cosine of the reference period in between (flat at both edges)."""
    c, a, b = wave
    s = "(0.5-0.5*cos(%.9e*(time-%.6e)))" % (2 * np.pi * FREF, T_FIRST)
    arg = "%.12g*(time-%.9e+%.6e*%s)" % (omega, delay, skew, s)
    terms = ["%.7g" % c]
    for h in range(len(a)):
        terms.append("%+.7g*cos(%d*%s)%+.7g*sin(%d*%s)" % (a[h], h + 1, arg, b[h], h + 1, arg))
    return "B%s %s 0 V = %s" % (name, node, "".join(terms))


def sampler_run(ctx):
    benchlib.progress("sampler run: ring at N = %d from the sampler bench's oscillator runs" % N)
    band, vctl, f_ring, t, v, t_ck = benchlib.ring_tuning(ctx, N)
    try:
        c, a, b, rms = benchlib.fourier_fit(t, v, f_ring, benchlib.RING_HARMONICS)
        if rms > benchlib.WAVE_RMS_LIMIT:
            raise ValueError("the ring waveform is not periodic (rms misfit %.1f mV)" % (rms * 1e3))
        phi_c = benchlib.rising_phase(c, a, b, ctx.vdd / 2)
    except ValueError as e:
        raise spicerun.SimFailed("skewcmp sampler run: %s" % e)
    omega = 2 * np.pi * N * FREF
    delay = t_ck - phi_c / omega            # ring's rising mid crossing on ck's first edge
    benchlib.progress("sampler run: band %d, vctl %.4f V, ring %.4f GHz; 6 samplers, 3 comparators"
                      % (band, vctl, f_ring / 1e9))
    tstop = T_FIRST + 2 * TREF + CLOCK_DELAY + 0.1e-9
    body = clock_lines(ctx, tstop) + [
        "Xbias lo ib_sspd ib_cp ib_pfd ib_vco vdd 0 bias",
        "Nd_pfd ib_pfd ib_pfd 0 0 nmos_rvt l=40n nfin=2",
        "Nd_vco ib_vco ib_vco 0 0 nmos_rvt l=40n nfin=2",
        "Vcpout cpout 0 {vdd/2}",
        benchlib.wire_loads(["ib_sspd", "ib_cp", "ib_pfd", "ib_vco"])]
    cp_nets = dict(benchlib.SAMPLER_PUMP_NETS)
    for k, bit in enumerate(benchlib.bits(benchlib.SAMPLER_PUMP_CODE, 4)):
        cp_nets["g%d" % k] = "hi" if bit else "lo"
    saves = ["v(ck)", "v(ckb)", "i(vddc0)", "i(vddc1)", "i(vddc2)"]
    count = 2 * len(SKEWS)
    for k in range(count):
        skew = SKEWS[k % len(SKEWS)]
        held = {p: "%s%d" % (p, k) for p in ("vap", "van", "vbp", "vbn")}
        body += ["* sampler %d: B late by %.1f ps, %s" % (k, skew * 1e12,
                                                          "with comparator" if k < len(SKEWS)
                                                          else "bare"),
                 "Fib%d vdd ibs%d Vibs 1" % (k, k) if k else "Vibs ib_sspd ibs0 0",
                 "Xs%d in%d %s %s ibs%d %s %s %s %s lo vdd 0 sspd"
                 % (k, k, "ck" if k == 0 else "ckc", "ckb" if k == 0 else "ckbc", k,
                    held["vap"], held["van"], held["vbp"], held["vbn"]),
                 ring_source("in%d" % k, "in%d" % k, (c, a, b), omega, delay, skew)]
        nets = dict(cp_nets)
        nets.update(held)
        nets.update({"ck": "ck" if k == 0 else "ckc", "ckb": "ckb" if k == 0 else "ckbc",
                     "out": "cpout"})
        if k:
            body.append("Fibc%d vdd ibc%d Vibc 1" % (k, k))
            nets["ib"] = "ibc%d" % k
        else:
            body.append("Vibc ib_cp ibc0 0")
            nets["ib"] = "ibc0"
        body.append(instance(ctx, "cp%d" % k, "cp", nets))
        if k < len(SKEWS):
            body += ["Vddc%d vddc%d 0 {vdd}" % (k, k),
                     instance(ctx, "c%d" % k, "skewcmp",
                              dict(held, ck="ckc", ckb="ckbc", sk="sk%d" % k, pd="lo",
                                   vdd="vddc%d" % k, vss="0"))]
            body += [benchlib.wire_loads(["sk%d" % k]), benchlib.logic_loads({"sk": "sk%d" % k})]
            saves.append("v(sk%d)" % k)
        body.append(benchlib.wire_loads(held.values()))
        saves += ["v(%s)" % n for n in held.values()]
    text = ctx.deck("skewcmp sampler run, N = %d" % N, "\n".join(body), tstop=tstop,
                    tmax=SAMPLER_TMAX, saves=saves, name="skewcmp_sampler")
    data = ctx.run("skewcmp_sampler", text, tstop)
    return measure_sampler(ctx, data, count)


def _edges(t, v, level):
    return spicerun.crossings(t, v, level), spicerun.crossings(t, v, level, rising=False)


def measure_sampler(ctx, data, count):
    t = data["time"]
    try:
        ck_r = spicerun.crossings(t, data["v(ck)"], ctx.vdd / 2)
        ck_f = spicerun.crossings(t, data["v(ck)"], ctx.vdd / 2, rising=False)
        cb_r = spicerun.crossings(t, data["v(ckb)"], ctx.vdd / 2)
        cb_f = spicerun.crossings(t, data["v(ckb)"], ctx.vdd / 2, rising=False)
        a_edge = ck_r[ck_r > T_FIRST + TREF / 2][:1]          # second A hold
        b_edge = cb_r[cb_r > a_edge[0]][:1]                   # the B hold after it
        held_a, held_b = [], []
        for k in range(count):
            da = data["v(vap%d)" % k] - data["v(van%d)" % k]
            db = data["v(vbp%d)" % k] - data["v(vbn%d)" % k]
            held_a.append(benchlib.hold_means(t, da, a_edge, ck_f, length=None)[0])
            held_b.append(benchlib.hold_means(t, db, b_edge, cb_f, length=None)[0])
        held_a = np.array(held_a)
        held_b = np.array(held_b)
        m = len(SKEWS)
        skews = np.array(SKEWS)
        bare_a, bare_b = held_a[m:], held_b[m:]
        with_a, with_b = held_a[:m], held_b[:m]
        gain, _ = slope_and_zero(skews * 1e12, bare_b * 1e3)         # mV / ps
        # skew where B's held difference equals A's, on the samplers with the comparator
        _, calibrated = slope_and_zero(skews * 1e12, (with_b - with_a) * 1e3)
        # kicks on lines over the skew, so a calibrated skew just outside SKEWS is served too
        kick_a = np.polyval(np.polyfit(skews * 1e12, (with_a - bare_a) * 1e3, 1), calibrated)
        kick_b = np.polyval(np.polyfit(skews * 1e12, (with_b - bare_b) * 1e3, 1), calibrated)
        # sk of the first whole comparison (B's first hold against A's), read after ck falls
        read = ck_f[ck_f > T_FIRST + TREF + 0.1e-9][0] + SK_READ
        bits = [read_bit(t, data["v(sk%d)" % k], read, ctx.vdd) for k in range(m)]
        # sk moves only far from ck's rising edges, where the logic reads it on clk
        moves = np.concatenate([np.concatenate(_edges(t, data["v(sk%d)" % k], ctx.vdd / 2))
                                for k in range(m)])
        moves = moves[moves > T_FIRST]
        margin = min((np.min(np.abs(ck_r - x)) for x in moves), default=TREF / 2)
        # comparator supply over the reference period from the second A edge
        window = (t >= a_edge[0]) & (t <= a_edge[0] + TREF)
        supply = [-np.trapezoid(data["i(vddc%d)" % k][window], t[window]) / TREF
                  for k in range(m)]
    except (ValueError, IndexError) as e:
        raise spicerun.SimFailed("skewcmp sampler run: %s" % e)
    for k in range(m):
        benchlib.progress("skew %+.1f ps: A %+.2f mV (bare %+.2f), B %+.2f mV (bare %+.2f), sk %d"
                          % (SKEWS[k] * 1e12, with_a[k] * 1e3, bare_a[k] * 1e3,
                             with_b[k] * 1e3, bare_b[k] * 1e3, bits[k]))
    # sk must read 1 where B's held difference lies clearly below A's, and 0 where above
    wrong = [k for k in range(m) if abs(with_b[k] - with_a[k]) > SIGN_MARGIN
             and bits[k] != int(with_b[k] < with_a[k])]
    if wrong:
        raise spicerun.SimFailed("sk reads %s where B - A held is %s mV: not 1 when B is below A"
                                 % (bits, ", ".join("%+.2f" % ((with_b[k] - with_a[k]) * 1e3)
                                                     for k in range(m))))
    return {"gain_mv_per_ps": gain, "calibrated_ps": calibrated, "kick_a_mv": float(kick_a),
            "kick_b_mv": float(kick_b), "sk": bits, "power_w": float(np.mean(supply)) * ctx.vdd,
            "sk_margin_s": float(margin),
            "kick_slope": float(np.polyfit((with_b - with_a) * 1e3, (with_a - bare_a) * 1e3, 1)[0])}


# --- 2. offset runs ----------------------------------------------------------------------------------
def seeded_cells(ctx):
    """The cells' netlist with a copy skewcmp_sSEED of the comparator for every seed."""
    base = open(ctx.netlist).read()
    cells = benchlib.subcircuits(base)
    texts = []
    for s in SEEDS:
        text, count = benchlib.varied(cells, s, blocks=("skewcmp",), vary=("skewcmp",))
        if count == 0:
            raise spicerun.SimFailed("seed %d: no device of skewcmp took a draw" % s)
        texts.append(text)
    path = os.path.join(ctx.dir, "skewcmp_seeded_cells.spice")
    with open(path, "w") as f:
        f.write(base + "\n" + "".join(texts))
    return path


def held_inputs(k, levels, mid, vdd):
    """Ideal held inputs of instance K: LEVELS (vap, van, vbp, vbn offsets from MID, V) behind
    switches that track while their clock is low, and at the start, so that the run begins in the
    state of the cycles before. A switch is a conductance 1 / HOLD_RON that falls smoothly
    (HOLD_EDGE volts of clock) as its clock rises: an abrupt ideal switch stops the solver."""
    lines = []
    for node, clock, dv in zip(("vap", "van", "vbp", "vbn"), ("ckc", "ckc", "ckbc", "ckbc"), levels):
        lines += ["V%s%d %ss%d 0 %.6f" % (node, k, node, k, mid + dv),
                  "B%s%d %ss%d %s%d I = (v(%ss%d)-v(%s%d))*%.6g*(1/(1+exp((v(%s)-%.4f)/%.4f))+u(%.4e-time))"
                  % (node, k, node, k, node, k, node, k, node, k, 1 / HOLD_RON, clock, vdd / 2,
                     HOLD_EDGE, T_FIRST / 2),
                  "C%s%d %s%d 0 {%s}" % (node, k, node, k, HOLD_C)]
    return lines


def held_differences(ctx, data, count):
    """A's and B's held differences of each instance, as the pump sees them (the mean over the
    whole hold), in the first whole A hold and the B hold after it; and the time at which the
    comparator's decision on them is read (after the latch has decided at the next ck edge)."""
    t = data["time"]
    ck_r = spicerun.crossings(t, data["v(ck)"], ctx.vdd / 2)
    ck_f = spicerun.crossings(t, data["v(ck)"], ctx.vdd / 2, rising=False)
    cb_r = spicerun.crossings(t, data["v(ckb)"], ctx.vdd / 2)
    cb_f = spicerun.crossings(t, data["v(ckb)"], ctx.vdd / 2, rising=False)
    a_edge = ck_r[:1]
    b_edge = cb_r[cb_r > a_edge[0]][:1]
    held_a = np.array([benchlib.hold_means(t, data["v(vap%d)" % k] - data["v(van%d)" % k],
                                           a_edge, ck_f)[0] for k in range(count)])
    held_b = np.array([benchlib.hold_means(t, data["v(vbp%d)" % k] - data["v(vbn%d)" % k],
                                           b_edge, cb_f)[0] for k in range(count)])
    read = ck_r[ck_r > b_edge[0]][0] + DECISION_READ
    return held_a, held_b, read


def offset_deck(ctx, netlist, cells, trials, name, extra=()):
    """One run: instance k is comparator CELLS[k] with B's difference TRIALS[k] against A's zero.
    The run starts inside an A hold, so the operating point is the auto-zeroed state, and goes on
    through a B hold and one whole A and B hold more. Returns the decision of each instance on
    the whole A hold and the B hold after it (the latch's held bit, which sk shows from ck's
    next falling edge), and the held differences B - A that it compared."""
    tstop = T_FIRST + 1.5 * TREF + CLOCK_DELAY + DECISION_READ + 0.05e-9
    mid = ctx.vdd / 2
    body = clock_lines(ctx, tstop, falling_first=True)
    saves = ["v(ck)", "v(ckb)"]
    for k, (cell, x) in enumerate(zip(cells, trials)):
        body += held_inputs(k, (0.0, 0.0, x / 2, -x / 2), mid, ctx.vdd)
        body.append(instance(ctx, "c%d" % k, cell,
                             {"vap": "vap%d" % k, "van": "van%d" % k, "vbp": "vbp%d" % k,
                              "vbn": "vbn%d" % k, "ck": "ckc", "ckb": "ckbc", "sk": "sk%d" % k,
                              "pd": "lo", "vdd": "vdd", "vss": "0"}, block="skewcmp"))
        body.append(benchlib.wire_loads(["%s%d" % (n, k) for n in ("vap", "van", "vbp", "vbn")]
                                        + ["sk%d" % k]))
        body.append(benchlib.logic_loads({"sk": "sk%d" % k}))
        saves += ["v(xc%d.late)" % k] + ["v(%s%d)" % (n, k) for n in ("vap", "van", "vbp", "vbn")]
    body += list(extra)
    if extra:
        saves += ["v(skpd)", "i(vddpd)"]
    text = ctx.deck("skewcmp offset run %s" % name, "\n".join(body), tstop=tstop,
                    tmax=OFFSET_TMAX, saves=saves, name=name, netlist=netlist)
    data = ctx.run(name, text, tstop)
    t = data["time"]
    try:
        held_a, held_b, read = held_differences(ctx, data, len(cells))
        bits = [read_bit(t, data["v(xc%d.late)" % k], read, ctx.vdd) for k in range(len(cells))]
        out = {"sk": np.array(bits, dtype=float), "held": held_b - held_a}
        if extra:
            out["pd_sk"] = read_bit(t, data["v(skpd)"], read, ctx.vdd)
            out["pd_current_a"] = float(-np.mean(data["i(vddpd)"][t > T_FIRST]))
    except (ValueError, IndexError) as e:
        raise spicerun.SimFailed("%s: %s" % (name, e))
    return out


def held_trip(trials, held, trip):
    """B - A in held terms at the trip point: the line through one instance's (trial, held
    difference) pairs, read at TRIP (the comparator's own charge sharing makes the held
    difference a fraction of the trial's)."""
    slope, zero = slope_and_zero(trials, held)
    return slope * (trip - zero)


def offsets(ctx):
    netlist = seeded_cells(ctx)
    names = ["skewcmp"] + ["skewcmp_s%d" % s for s in SEEDS]
    groups = [list(range(k, len(names), DECKS)) for k in range(DECKS)]
    pd_line = ["Vddpd vddpd 0 {vdd}",
               "Vpdx vpdx 0 {vdd/2}",
               instance(ctx, "pd", "skewcmp", {"vap": "vpdx", "van": "vpdx", "vbp": "vpdx",
                                               "vbn": "vpdx", "ck": "ckc", "ckb": "ckbc",
                                               "sk": "skpd", "pd": "hi", "vdd": "vddpd",
                                               "vss": "0"}),
               benchlib.wire_loads(["skpd"]),
               benchlib.logic_loads({"sk": "skpd"})]
    state = {"step": 0, "pd": None, "trials": [], "held": []}

    def decide(x):
        state["step"] += 1
        benchlib.progress("offset step %d of %d: %d comparators in %d decks"
                          % (state["step"], BISECT_STEPS, len(names), DECKS))

        def one(g):
            extra = pd_line if g == 0 and state["step"] == 1 else ()
            return offset_deck(ctx, netlist, [names[k] for k in groups[g]], x[groups[g]],
                               "skewcmp_offset_d%d_s%d" % (g, state["step"]), extra)
        results = benchlib.run_all(one, range(DECKS), jobs=DECKS)
        sk = np.zeros(len(names))
        held = np.zeros(len(names))
        for g, r in enumerate(results):
            sk[groups[g]] = r["sk"]
            held[groups[g]] = r["held"]
            if "pd_sk" in r:
                state["pd"] = r
        state["trials"].append(np.array(x, dtype=float))
        state["held"].append(held)
        return sk

    try:
        trips = bisect(decide, count=len(names))
        trials = np.array(state["trials"])
        held = np.array(state["held"])
        in_held = np.array([held_trip(trials[:, k], held[:, k], trips[k])
                            for k in range(len(names))])
    except ValueError as e:
        raise spicerun.SimFailed("skewcmp offset: %s" % e)
    for name, x, h in zip(names, trips, in_held):
        benchlib.progress("%s: trip at B - A = %+.2f mV of the inputs, %+.2f mV held"
                          % (name, x * 1e3, h * 1e3))
    return in_held[0], in_held[1:], state["pd"], trips


def main():
    ctx = benchlib.Context()
    started = time.time()
    if "--offset-only" in sys.argv[1:]:
        # development: the offset runs alone
        nominal, seeded, pd, trips = offsets(ctx)
        print("skewcmp_offset_mean_mv = %.3f" % (np.mean(seeded) * 1e3))
        print("skewcmp_offset3s_mv = %.3f" % (three_sigma(seeded) * 1e3))
        return
    s = sampler_run(ctx)
    nominal, seeded, pd, trips = offsets(ctx)
    print("skewcmp_gain_mv_per_ps = %.3f" % abs(s["gain_mv_per_ps"]))
    print("skewcmp_kickback_mv = %.3f" % max(abs(s["kick_a_mv"]), abs(s["kick_b_mv"])))
    print("skewcmp_kickback_a_mv = %.3f" % s["kick_a_mv"])
    print("skewcmp_kickback_b_mv = %.3f" % s["kick_b_mv"])
    print("skewcmp_kick_per_mv_of_b_minus_a = %.3f" % s["kick_slope"])
    print("skewcmp_calibrated_skew_ps = %.3f" % s["calibrated_ps"])
    print("skewcmp_power_uw = %.2f" % (s["power_w"] * 1e6))
    print("skewcmp_sk_margin_ns = %.3f" % (s["sk_margin_s"] * 1e9))
    print("skewcmp_offset_nominal_mv = %.3f" % (nominal * 1e3))
    print("skewcmp_offset_mean_mv = %.3f" % (np.mean(seeded) * 1e3))
    print("skewcmp_offset3s_mv = %.3f" % (three_sigma(seeded) * 1e3))
    print("skewcmp_offset_inputs3s_mv = %.3f" % (three_sigma(trips[1:]) * 1e3))
    print("skewcmp_offset_seeds = %d" % len(seeded))
    print("skewcmp_pd_sk = %d" % pd["pd_sk"])
    print("skewcmp_pd_current_na = %.3f" % (pd["pd_current_a"] * 1e9))
    print("bench_wall_s = %.0f" % (time.time() - started))


if __name__ == "__main__":
    try:
        main()
    except spicerun.SimFailed as e:
        print("error: %s" % e, file=sys.stderr)
        sys.exit(1)

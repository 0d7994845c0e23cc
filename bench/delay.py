#!/usr/bin/env python3
"""putbackpll delay bench."""
import os
import re
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import benchlib  # noqa: E402
import spicerun  # noqa: E402

FREF = 250e6
TREF = 1 / FREF
RATIOS = (20, 28)           # the ends of N's range
T_FIRST = 0.5e-9            # first reference edge
REF_EDGE = 50e-12           # reference source edges (0 to 100 %)
REF_RS = 200                # reference source resistance, Ohm (an ideal R: spreads)
TMAX = 3.3e-12              # largest time step, as the loop bench's (43 steps a 7 GHz cycle)
WINDOW_TMAX = 20e-12        # largest time step of the window runs between edges
MARK_STEP = 4e-12           # step marks (breakpoints) this far apart around the edges
MARK_BEFORE = 25e-12        # marks start this long before a reference edge
MARK_TAIL = 400e-12         # and end this long after the refd or fb edge it brings
STAGE_TAIL = 80e-12         # window runs: x0 leads fb and refd by up to 48 ps (ss); marks run on
SKEW_CODE = 128             # refbuf's ckb trim at its nominal
ANCHOR_BANDS = (4, 14)      # first oscillator runs, at or next to N = 28's and 20's bands

# Chain runs
CHAIN_REF = -0.4e-9         # reference delay: edges at 0.1, 4.1 and 8.1 ns
CHAIN_STOP = 9.3e-9         # past the release's refd and the next fb edge (8.2 to 8.6 ns)
CHAIN_FROM = 2e-9           # edges judged from here (bias and ring settled)
LOGIC_DELAY = 30e-12        # the logic's outputs change this long after a clk edge
CHAIN_MARK_TAIL = 300e-12   # step marks after each rising reference edge: clk and the start's edges
START_DELAY_MAX = 0.2e-9    # a start output this long or longer after its clk edge fails the run

# Window runs
HELP_LEVEL = 0.5            # helper output held at this share of vdd
CHARGE_PS = 1e-12           # dead-zone edge: helper charge of 1 ps of its current a period
HELPER_A = 60e-6            # helper current (architecture: about 60 uA)
COARSE = np.arange(-80, 81, 10) * 1e-12     # coarse pass offsets of fb from refd
FINE_DZ = 2e-12             # fine pass step over each dead-zone edge (the charge interpolates)
FINE_W = 2e-12              # fine pass step over each window edge (lk: half a step)
LEAD_CYCLES = 2             # cycles at zero offset before a pass, not judged
FB_EDGE = 15e-12            # fb source edges, into the copy of divn's output stage
LK_READ = 3e-9              # lk read this long after refd rises (after its refd-fall retiming)

# Limits of design review R1
MARGIN_WANTED = 10e-12      # dead zone and window at least this far past the worst |delta|


# --- arithmetic --------------------------------------------------------------------------------

STAGES = ("tap", "div2", "divn", "clk_minus_ck", "replica")


def wrap(x, period):
    """X wrapped into [-period / 2, period / 2)."""
    return (x + period / 2) % period - period / 2


def offset_delta(delays, ratio):
    """fb minus refd (s) when p0's rising crossing sits at ck, from the stage delays (a dict with
    every name in STAGES, s) at N = RATIO: the ring edge nearest refd is the one fb follows."""
    miss = [k for k in STAGES if k not in delays or not np.isfinite(delays[k])]
    if miss:
        raise spicerun.SimFailed("N = %d: no measured %s" % (ratio, ", ".join(miss)))
    raw = (delays["tap"] + delays["div2"] + delays["divn"]
           - delays["clk_minus_ck"] - delays["replica"])
    return wrap(raw, 1 / (ratio * FREF))


def margins(deltas, dead_zone, window):
    """(worst |delta|, dead zone minus it, window minus it). DELTAS: {N: delta}; every value
    in s and measured."""
    values = list(deltas.values()) + [dead_zone, window]
    if not deltas or any(v is None or not np.isfinite(v) for v in values):
        raise spicerun.SimFailed("margins: a delta, the dead zone or the window is not measured")
    worst = max(abs(d) for d in deltas.values())
    return worst, dead_zone - worst, window - worst


def charge_edge(offsets, charges, threshold):
    """Least |offset| at which |charge| reaches THRESHOLD, scanning outward from zero on one side
    (OFFSETS all of one sign), by linear interpolation; None when it never does or the scan does
    not start below it."""
    o = np.asarray(offsets, dtype=float)
    q = abs(np.asarray(charges, dtype=float))
    k = np.argsort(abs(o))
    o, q = abs(o[k]), q[k]
    if o.size < 2 or q[0] >= threshold:
        return None
    above = np.nonzero(q >= threshold)[0]
    if not above.size:
        return None
    j = above[0]
    return float(o[j - 1] + (threshold - q[j - 1]) * (o[j] - o[j - 1]) / (q[j] - q[j - 1]))


def window_edge(offsets, flags):
    """Half-way between the last |offset| with lk = 1 and the first with lk = 0, scanning outward
    on one side (OFFSETS all of one sign); None when lk reads 0 at the innermost point or never."""
    o = np.asarray(offsets, dtype=float)
    f = np.asarray(flags, dtype=bool)
    k = np.argsort(abs(o))
    o, f = abs(o[k]), f[k]
    if o.size < 2 or not f[0]:
        return None
    off = np.nonzero(~f)[0]
    if not off.size:
        return None
    j = off[0]
    return float((o[j - 1] + o[j]) / 2)


# --- decks -------------------------------------------------------------------------------------

def subckt_ports(netlist, name):
    """The ports of subcircuit NAME as it stands in NETLIST (continuation lines joined)."""
    text = open(netlist).read()
    m = re.search(r"^\.subckt\s+%s\s+(.*(?:\n\+.*)*)" % re.escape(name), text, re.M | re.I)
    if not m:
        raise spicerun.SimFailed("no subcircuit %s in %s" % (name, netlist))
    words = m.group(1).replace("\n+", " ").split()
    return [w.lower() for w in words if "=" not in w]


def instance(netlist, name, label, nets):
    """An instance line of NAME from its .subckt line: each port on nets[port], else on a net of
    the port's name; refbuf's trim d0..d7 at SKEW_CODE."""
    out = []
    for port in subckt_ports(netlist, name):
        m = re.fullmatch(r"d([0-7])", port)
        if port in nets:
            out.append(nets[port])
        elif m:
            out.append("vdd" if (SKEW_CODE >> int(m.group(1))) & 1 else "lo")
        else:
            out.append(port)
    return "%s %s %s" % (label, " ".join(out), name)


def refin_source(ctx, delay, tstop):
    pwl = spicerun.pwl_clock(TREF, T_FIRST + delay, tstop, ctx.vdd, REF_EDGE)
    return "Vref refsrc 0 %s\nRref refsrc refin {%d*res_scale}" % (pwl, REF_RS)


def loop_params(band, code, ratio, rel, closed, ten=None):
    """Parameters of bench/loop.sp: band, pump code, r for RATIO, pump and helper timing."""
    params = {}
    for k, b in enumerate(benchlib.bits(band, 4)):
        params["bb%d" % k] = b
    for k, b in enumerate(benchlib.bits(code, 4)):
        params["gg%d" % k] = b
    for k, b in enumerate(benchlib.bits(ratio // 2 - 10, 3)):
        params["rr%d" % k] = b
    params.update({"pdcp0": 1, "pdcp": 0 if closed else 1,
                   "tcp": "1e-9",
                   "pfden": 1 if closed else 0, "trel": "%.4e" % rel,
                   "ten": "%.4e" % (ten if ten is not None else rel)})
    return params


# --- 1. oscillator runs ------------------------------------------------------------------------

def bands_for(ctx, ratios):
    """{N: (band, f at vdd/2)}: the band nearest N x 250 MHz at vdd/2 for each N. Two anchor
    bands give a first guess (log f is near linear in the code), then each N's bracket is
    measured, all N side by side."""
    import vcosweep
    vmid = ctx.vdd / 2
    seen = {}

    def measure(bands):
        bands = sorted(set(b for b in bands if b not in seen and 0 <= b <= 15))
        for b, f in zip(bands, vcosweep.frequencies(ctx, [(b, vmid) for b in bands])):
            seen[b] = f
            benchlib.progress("oscillator run: band %d at vdd/2, %.4f GHz" % (b, f / 1e9))

    def guess(target):
        known = sorted(seen)
        lf = np.log([seen[b] for b in known])
        if len(known) < 2:
            return known[0]
        slope, icpt = np.polyfit(known, lf, 1)
        return int(np.clip(np.floor((np.log(target) - icpt) / slope), 0, 14))
    measure(ANCHOR_BANDS)
    low = {r: guess(r * FREF) for r in ratios}
    out = {}
    for _ in range(8):
        measure([b for r in low for b in (low[r], low[r] + 1)])
        done = True
        for r in list(low):
            lo, target = low[r], r * FREF
            if seen[lo] < target and lo > 0:
                low[r] = lo - 1
            elif seen[lo + 1] > target and lo < 14:
                low[r] = lo + 1
            else:
                out[r] = min((lo, lo + 1), key=lambda b: abs(seen[b] - target))
                del low[r]
                continue
            done = False
        if done:
            break
    if low:
        raise spicerun.SimFailed("no band bracket for N = %s" % sorted(low))
    return {r: (out[r], seen[out[r]]) for r in ratios}


# --- 2. chain runs -----------------------------------------------------------------------------

CHAIN_SAVES = ["v(p0)", "v(xpll.xdiv2.xb)", "v(xpll.q)", "v(fb)", "v(refin)", "v(xpll.ck)",
               "v(clk)", "v(refd)", "v(xpll.xsspd.x)", "v(xpll.xsspd.m)", "v(div_rst)",
               "v(pfd_en)", "v(xpll.xdivn.x0)"]

# The sequencer's start (design reviews R19 and R24): div_rst held from time zero with the ring
# running, pfd_en raised on the second clk edge and divn released on the third, each output
# LOGIC_DELAY after its edge. The flops stand for the logic; kit inverters give the blocks real
# edges.
START = """
Astclk [clk] [sclk] start_in
Asthigh shigh start_high
Ast1 shigh sclk NULL NULL s1 s1b start_ff
Ast2 s1 sclk NULL NULL s2 s2b start_ff
Ast3 s2 sclk NULL NULL s3 s3b start_ff
Astout [s2 s3b] [en_a rst_a] start_out
Nen1p en_b en_a vdd vdd pmos_rvt l=20n nfin=1 $ minimum: drives one inverter
Nen1n en_b en_a 0 0 nmos_rvt l=20n nfin=1 $ minimum
Nen2p pfd_en en_b vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: a logic output into the pfd
Nen2n pfd_en en_b 0 0 nmos_rvt l=20n nfin=2 $ 2 fins
Nrs1p rst_b rst_a vdd vdd pmos_rvt l=20n nfin=1 $ minimum: drives one inverter
Nrs1n rst_b rst_a 0 0 nmos_rvt l=20n nfin=1 $ minimum
Nrs2p div_rst rst_b vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: a logic output into divn
Nrs2n div_rst rst_b 0 0 nmos_rvt l=20n nfin=2 $ 2 fins
Cw_en_b en_b 0 {cw}
Cw_rst_b rst_b 0 {cw}
.model start_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model start_high d_pullup
.model start_ff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=%(delay)g
+ fall_delay=%(delay)g ic=0)
.model start_out dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
* XSPICE sets trtol to 1 in a deck with A devices, and at 1 the chain run stopped at ff at the
* first reference edge: keep the default of 7 that the other runs have
.options xtrtol=7
""" % {"delay": LOGIC_DELAY}


LOGIC_NETS = ("clk", "fb", "lk")   # the logic's input pins the decks carry (sk: no deck here)


def with_logic_pins(text):
    """Deck TEXT with the logic's input pins on each of LOGIC_NETS that it does not load yet
    (clogic_<net> in a line that is not a comment, as a name or a parameter), so that pins that
    bench/loop.sp carries itself are never doubled."""
    lines = [x for x in text.splitlines() if not x.lstrip().startswith("*")]
    missing = [n for n in LOGIC_NETS
               if not any(re.search(r"clogic_%s\b" % n, x, re.I) for x in lines)]
    if not missing:
        return text
    return text.rstrip("\n") + "\n* the logic's input pins\n" + benchlib.logic_loads(missing) + "\n"


def chain_text():
    """bench/loop.sp with its pfd_en and div_rst sources taken out for START, and lo carrying
    step marks from just before each rising reference edge to CHAIN_MARK_TAIL after it. Without
    them the run stopped at ff at the clk edge on which the first start output changed. The
    logic's pins on clk, fb and lk are added where loop.sp has none."""
    text = with_logic_pins(open(os.path.join(HERE, "loop.sp")).read())
    rising = [T_FIRST + CHAIN_REF + k * TREF for k in range(int(CHAIN_STOP / TREF) + 1)]
    marks = step_marks([(r - MARK_BEFORE, r + CHAIN_MARK_TAIL) for r in rising], MARK_STEP,
                       CHAIN_STOP)
    pattern = re.compile(r"^Vlo\s+lo\s+0\s+0\s*$", re.M | re.I)
    text, n = pattern.subn(lambda m: "Vlo lo 0 %s" % marks_pwl(marks), text)
    if n != 1:
        raise spicerun.SimFailed("bench/loop.sp: %d sources on lo, expected one" % n)
    for net in ("pfd_en", "div_rst"):
        pattern = re.compile(r"^V\w+\s+%s\s+0\s+.*$" % net, re.M | re.I)
        text, n = pattern.subn("* %s from the sequencer's start" % net, text)
        if n != 1:
            raise spicerun.SimFailed("bench/loop.sp: %d sources on %s, expected one" % (n, net))
    return text


def chain_run(ctx, ratio, band):
    name = "chain_n%d" % ratio
    vmid = ctx.vdd / 2
    lines = [chain_text(), START,
             refin_source(ctx, CHAIN_REF, CHAIN_STOP),
             "Vhold vctl 0 %.6f" % vmid, ".ic v(p0)=0 v(xpll.p1)=%g" % ctx.vdd]
    deck = ctx.deck("chain run, N = %d, band %d, vctl held at vdd/2" % (ratio, band),
                    "\n".join(lines), tstop=CHAIN_STOP, tmax=TMAX, saves=CHAIN_SAVES, name=name,
                    params=loop_params(band, 8, ratio, 0.0, closed=False), tops=["pll.sp"])
    t0 = time.time()
    d = ctx.run(name, deck, CHAIN_STOP)
    benchlib.progress("chain run N = %d: %.0f s" % (ratio, time.time() - t0))
    return d


def last_before(edges, t, what):
    """The last of EDGES before T."""
    k = np.searchsorted(edges, t) - 1
    if k < 0:
        raise spicerun.SimFailed("no %s edge before %.4f ns" % (what, t * 1e9))
    return edges[k]


def start_order(clk, en_rise, rst_fall):
    """The start as a chain run drove it: release time, pfd_en's lead over it, and each output's
    delay after its clk edge (s). Fails unless pfd_en rose once and div_rst fell once, each within
    START_DELAY_MAX after a clk edge, the release on the clk edge after pfd_en's and at least two
    reference periods into the run."""
    clk = np.sort(np.asarray(clk, dtype=float))
    if len(en_rise) != 1 or len(rst_fall) != 1:
        raise spicerun.SimFailed("start: pfd_en rose %d times and div_rst fell %d times, expected"
                                 " once each" % (len(en_rise), len(rst_fall)))
    en, release = float(en_rise[0]), float(rst_fall[0])
    k_en = int(np.searchsorted(clk, en)) - 1
    k_rel = int(np.searchsorted(clk, release)) - 1
    if k_en < 0 or k_rel != k_en + 1:
        raise spicerun.SimFailed("start: pfd_en at %.4f ns and the release at %.4f ns are not on"
                                 " consecutive clk edges" % (en * 1e9, release * 1e9))
    out = {"release": release, "en_lead": release - en, "en_after_clk": en - clk[k_en],
           "release_after_clk": release - clk[k_rel], "release_clk": float(clk[k_rel])}
    if max(out["en_after_clk"], out["release_after_clk"]) >= START_DELAY_MAX:
        raise spicerun.SimFailed("start: an output %.0f ps after its clk edge"
                                 % (max(out["en_after_clk"], out["release_after_clk"]) * 1e12))
    if release < 2 * TREF:
        raise spicerun.SimFailed("start: divn released at %.4f ns, before two clk cycles"
                                 % (release * 1e9))
    return out


def chain_delays(d, vdd, ratio):
    """Stage delays (s) of one chain run, each the mean over the judged edges: fb's after divn's
    release, refd's from the release's clk edge on, with the helper enabled as in acquisition."""
    t = d["time"]
    half = vdd / 2
    start = start_order(spicerun.crossings(t, d["v(clk)"], half),
                        spicerun.crossings(t, d["v(pfd_en)"], half),
                        spicerun.crossings(t, d["v(div_rst)"], half, rising=False))

    def edges(vector, rising=True, level=half):
        c = spicerun.crossings(t, d[vector], level, rising)
        return c[c > CHAIN_FROM - 0.5e-9]
    p0 = edges("v(p0)")
    xb = edges("v(xpll.xdiv2.xb)", rising=False)
    q = edges("v(xpll.q)")
    fb = edges("v(fb)")
    fb = fb[fb > max(CHAIN_FROM, start["release"])]
    refin = edges("v(refin)")
    ck = edges("v(xpll.ck)")
    clk = edges("v(clk)")
    refd = edges("v(refd)")
    refd = refd[refd > max(CHAIN_FROM, start["release_clk"])]
    if fb.size < 1 or refd.size < 1:
        raise spicerun.SimFailed("chain run N = %d: %d fb and %d refd edges after the release"
                                 % (ratio, fb.size, refd.size))
    x0 = edges("v(xpll.xdivn.x0)")
    tap, div2, divn, stage = [], [], [], []
    for f in fb:
        stage.append(f - last_before(x0, f, "x0"))
        q_k = last_before(q, f, "q")
        xb_k = last_before(xb, q_k, "div2 tap")
        p0_k = last_before(p0, xb_k, "p0")
        divn.append(f - q_k)
        div2.append(q_k - xb_k)
        tap.append(xb_k - p0_k)
    replica, skew, ck_delay = [], [], []
    for r in refd:
        clk_k = last_before(clk, r, "clk")
        ck_k = ck[np.argmin(abs(ck - clk_k))]
        replica.append(r - clk_k)
        skew.append(clk_k - ck_k)
        ck_delay.append(ck_k - last_before(refin, ck_k, "refin"))
    # sampler's tap: p0 rising to x crossing the replica's mid-level, for comparison only
    m = t > CHAIN_FROM
    level = float(np.mean(d["v(xpll.xsspd.m)"][m]))
    x = spicerun.crossings(t, d["v(xpll.xsspd.x)"], level, rising=False)
    x = x[x > CHAIN_FROM]
    tap_sampler = [xk - last_before(p0, xk, "p0") for xk in x[:20]]
    f_ring = (len(p0) - 1) / (p0[-1] - p0[0]) if len(p0) > 2 else float("nan")
    return {"tap": float(np.mean(tap)), "div2": float(np.mean(div2)),
            "divn": float(np.mean(divn)), "clk_minus_ck": float(np.mean(skew)),
            "replica": float(np.mean(replica)), "ck_delay": float(np.mean(ck_delay)),
            "tap_sampler": float(np.mean(tap_sampler)) if tap_sampler else float("nan"),
            "f_ring": f_ring, "fb_edges": int(fb.size), "refd_edges": int(refd.size),
            "refd_after_source": float((refd[0] - T_FIRST - CHAIN_REF) % TREF),
            "fb_after_x0": float(np.mean(stage)),
            "release": start["release"], "en_lead": start["en_lead"],
            "en_after_clk": start["en_after_clk"],
            "release_after_clk": start["release_after_clk"]}


# --- 3. window runs ----------------------------------------------------------------------------

WINDOW_SAVES = ["v(refd)", "v(fb)", "v(lk)", "i(vhelp)"]
WINDOW_WIRES = ("refin", "lo", "ck", "ckb", "clk", "ib_sspd", "ib_cp", "ib_pfd", "ib_vco", "en",
                "help", "refd", "fb", "lk")


def window_deck(ctx, name, offsets, base):
    """The pfd (helper enabled, output held) and the lock detector, ref from refbuf's clk, fb from
    a copy of divn's output stage whose input steps OFFSETS (one a reference period, after
    LEAD_CYCLES at zero) from BASE after the reference source's edge, where fb is expected on
    refd."""
    vdd = ctx.vdd
    cycles = [0.0] * LEAD_CYCLES + list(offsets)
    tstop = T_FIRST + (len(cycles) + 0.5) * TREF
    # start fb high: with fb low at time zero the operating point did not converge
    pts = [(0.0, vdd), (0.2e-9, vdd), (0.2e-9 + FB_EDGE, 0.0)]
    for k, o in enumerate(cycles):
        t_rise = T_FIRST + k * TREF + base + o
        # the stage inverts twice: fb follows its input x0
        for t_edge, a, b in ((t_rise, 0.0, vdd), (t_rise + TREF / 2, vdd, 0.0)):
            pts += [(t_edge - FB_EDGE / 2, a), (t_edge + FB_EDGE / 2, b)]
    pwl = "PWL(" + " ".join("%.6e %.6g" % p for p in pts) + ")"
    # mark the start, fb's first fall, and each reference edge to its cycle's fb edge and tail
    spans = [(0.0, T_FIRST)]
    for k, o in enumerate(cycles + [0.0]):
        for edge in (T_FIRST + k * TREF, T_FIRST + (k + 0.5) * TREF):
            spans.append((edge - MARK_BEFORE, edge + base + abs(o) + MARK_TAIL + STAGE_TAIL))
    marks = step_marks(spans, MARK_STEP, tstop)
    nets = {"refin": "refin", "ck": "ck", "ckb": "ckb", "clk": "clk", "pd": "lo", "vss": "0"}
    body = "\n".join([
        "Vdd vdd 0 {vdd}",
        "* lo stays at 0 V. Its breakpoints hold the step under 2 ps from just before each edge",
        "* to MARK_TAIL after the last edge it brings. The step control alone let steps of 2 ps",
        "* or more through these edges, and such steps stopped the run at ff.",
        "Vlo lo 0 %s" % marks_pwl(marks),
        refin_source(ctx, 0.0, tstop),
        "Xbias lo ib_sspd ib_cp ib_pfd ib_vco vdd 0 bias",
        instance(ctx.netlist, "refbuf", "Xrefbuf", nets),
        "Ven en 0 {vdd}",
        "Xpfd clk fb en ib_pfd help refd vdd 0 pfd",
        "* helper output held, its current read",
        "Vhelp help hold 0",
        "Vhold hold 0 {%g*vdd}" % HELP_LEVEL,
        "Xlockdet refd fb lk vdd 0 lockdet",
        "* fb from a copy of divn's output stage (xo then fb), its input x0 a stepped source",
        "Vx0 x0 0 %s" % pwl,
        "Nb1p xo x0 vdd vdd pmos_rvt l=20n nfin=1 $ as divn Nb1p",
        "Nb1n xo x0 0 0 nmos_rvt l=20n nfin=1 $ as divn Nb1n",
        "Nb2p fb xo vdd vdd pmos_rvt l=20n nfin=4 $ as divn Nb2p",
        "Nb2n fb xo 0 0 nmos_rvt l=20n nfin=3 $ as divn Nb2n",
        "* divn's own wire loads on xo and fb",
        "Cw_divn_xo xo 0 {cw}",
        "Cw_divn_fb fb 0 {cw}",
        "* sampler and pump loads on ck and ckb left out: only clk reaches the pfd",
        "* wire loads on the nets between blocks (help and hold are one wire)",
        benchlib.wire_loads(WINDOW_WIRES),
        "* the logic's input pins",
        benchlib.logic_loads(LOGIC_NETS),
    ])
    return ctx.deck("window run %s, %d offsets" % (name, len(offsets)), body, tstop=tstop,
                    tmax=WINDOW_TMAX, saves=WINDOW_SAVES, name=name), tstop


def window_run(ctx, name, offsets, base):
    deck, tstop = window_deck(ctx, name, offsets, base)
    t0 = time.time()
    d = ctx.run(name, deck, tstop)
    benchlib.progress("window run %s: %d offsets, %.0f s" % (name, len(offsets), time.time() - t0))
    return window_measure(d, ctx.vdd, len(offsets), name)


def window_measure(d, vdd, count, name):
    """Each judged period's measured offset (fb minus refd), helper charge and lk."""
    t = d["time"]
    refd = spicerun.crossings(t, d["v(refd)"], vdd / 2)
    fb = spicerun.crossings(t, d["v(fb)"], vdd / 2)
    refd = refd[refd > T_FIRST]
    if refd.size < LEAD_CYCLES + count or fb.size < LEAD_CYCLES + count:
        raise spicerun.SimFailed("%s: %d refd and %d fb edges for %d periods"
                                 % (name, refd.size, fb.size, LEAD_CYCLES + count))
    rows = []
    for r in refd[LEAD_CYCLES:LEAD_CYCLES + count]:
        f = fb[np.argmin(abs(fb - r))]
        a, b = r - TREF / 2, r + TREF / 2
        w = (t >= a) & (t <= b)
        charge = float(np.trapezoid(d["i(vhelp)"][w], t[w]))
        lk = bool(np.interp(r + LK_READ, t, d["v(lk)"]) > vdd / 2)
        rows.append((float(f - r), charge, lk))
    return rows


def window_figures(rows):
    """(dead zone early, late; window early, late), s: early = fb before refd (DN side)."""
    threshold = HELPER_A * CHARGE_PS
    early = [r for r in rows if r[0] < 0]
    late = [r for r in rows if r[0] > 0]
    out = []
    for side in (early, late):
        out.append(charge_edge([r[0] for r in side], [r[1] for r in side], threshold))
    for side in (early, late):
        out.append(window_edge([r[0] for r in side], [r[2] for r in side]))
    return out


def bracket(rows, edge, pick, step):
    """Fine offsets (STEP apart) inside the coarse interval of one side that holds EDGE, its ends
    left out: the coarse pass measured them."""
    if edge is None:
        return []
    sign = -1 if pick == "early" else 1
    side = sorted(abs(r[0]) for r in rows if (r[0] < 0) == (pick == "early") and r[0] != 0)
    below = max([o for o in side if o <= edge], default=0.0)
    above = min([o for o in side if o > edge], default=edge + 10e-12)
    n = int(round((above - below) / step))
    return [sign * (below + k * step) for k in range(1, n)]


def step_marks(spans, spacing, tstop):
    """Breakpoint times SPACING apart over each (start, end) of SPANS, within (0, TSTOP), sorted
    and no two closer than SPACING."""
    if not spacing > 0 or any(not b >= a for a, b in spans):
        raise ValueError("step_marks: spacing %g s, spans %s" % (spacing, spans))
    marks = []
    for a, b in sorted(spans):
        t = max(a, spacing)
        if marks:
            t = max(t, marks[-1] + spacing)
        while t < min(b, tstop):
            marks.append(t)
            t += spacing
    return marks


def marks_pwl(marks):
    """A PWL at 0 V with a point at each of MARKS (s), eight points a line."""
    points = ["0 0"] + ["%.6e 0" % t for t in marks]
    return "PWL(" + "\n+ ".join(" ".join(points[k:k + 8]) for k in range(0, len(points), 8)) + ")"


def windows(ctx, guess):
    """Dead-zone half-widths and window, both sides, from a coarse and a fine pass. GUESS: x0's
    edge after the reference source's edge (s) that puts fb on refd, from the chain runs."""
    benchlib.progress("window run, coarse pass: %d offsets from %.0f to %.0f ps"
                      % (len(COARSE), COARSE[0] * 1e12, COARSE[-1] * 1e12))
    rows = window_run(ctx, "window_coarse", COARSE, guess)
    # place the fine pass on refd as the coarse pass measured it
    base = guess + float(np.mean([o - r[0] for r, o in zip(rows, COARSE)]))
    coarse = window_figures(rows)
    names = ("dead zone early", "dead zone late", "window early", "window late")
    for n, v in zip(names, coarse):
        benchlib.progress("coarse %s: %s" % (n, "not found" if v is None else "%.1f ps" % (v * 1e12)))
    if any(v is None for v in coarse):
        raise spicerun.SimFailed("coarse pass from %.0f to %.0f ps did not find every edge"
                                 % (COARSE[0] * 1e12, COARSE[-1] * 1e12))
    dz = bracket(rows, coarse[0], "early", FINE_DZ) + bracket(rows, coarse[1], "late", FINE_DZ)
    lw = bracket(rows, coarse[2], "early", FINE_W) + bracket(rows, coarse[3], "late", FINE_W)
    # run both fine passes in one deck: one operating point and one lead-in instead of two
    fine = window_run(ctx, "window_fine", dz + lw, base)
    # the fine passes' measured offsets join the coarse points inside their intervals
    all_rows = rows + fine
    return window_figures(all_rows), all_rows


# --- bench -------------------------------------------------------------------------------------

def main_delay(ctx):
    benchlib.progress("oscillator runs: band nearest N x 250 MHz for N = %s"
                      % " and ".join(str(r) for r in RATIOS))
    bands = bands_for(ctx, RATIOS)
    for ratio in RATIOS:
        print("band_n%d = %d" % (ratio, bands[ratio][0]))
        print("osc_f_n%d_ghz = %.4f" % (ratio, bands[ratio][1] / 1e9))
    benchlib.progress("chain runs: whole deck open-loop, %.1f ns each, N = %s side by side"
                      % (CHAIN_STOP * 1e9, " and ".join(str(r) for r in RATIOS)))
    runs = benchlib.run_all(lambda r: chain_run(ctx, r, bands[r][0]), list(RATIOS))
    deltas = {}
    for ratio, d in zip(RATIOS, runs):
        s = chain_delays(d, ctx.vdd, ratio)
        deltas[ratio] = offset_delta(s, ratio)
        tag = "n%d" % ratio
        print("chain_f_%s_ghz = %.4f" % (tag, s["f_ring"] / 1e9))
        print("tap_%s_ps = %.2f" % (tag, s["tap"] * 1e12))
        print("tap_sampler_%s_ps = %.2f" % (tag, s["tap_sampler"] * 1e12))
        print("div2_%s_ps = %.2f" % (tag, s["div2"] * 1e12))
        print("divn_%s_ps = %.2f" % (tag, s["divn"] * 1e12))
        print("p0_to_fb_%s_ps = %.2f" % (tag, (s["tap"] + s["div2"] + s["divn"]) * 1e12))
        print("refin_to_ck_%s_ps = %.2f" % (tag, s["ck_delay"] * 1e12))
        print("clk_minus_ck_%s_ps = %.2f" % (tag, s["clk_minus_ck"] * 1e12))
        print("replica_%s_ps = %.2f" % (tag, s["replica"] * 1e12))
        print("ring_period_%s_ps = %.2f" % (tag, 1e12 / (ratio * FREF)))
        print("delta_%s_ps = %.2f" % (tag, deltas[ratio] * 1e12))
        print("fb_after_x0_%s_ps = %.2f" % (tag, s["fb_after_x0"] * 1e12))
        print("release_%s_ns = %.3f" % (tag, s["release"] * 1e9))
        print("helper_lead_%s_ns = %.3f" % (tag, s["en_lead"] * 1e9))
        print("en_after_clk_%s_ps = %.1f" % (tag, s["en_after_clk"] * 1e12))
        print("release_after_clk_%s_ps = %.1f" % (tag, s["release_after_clk"] * 1e12))
    # place x0's edge one output stage (x0 to fb) before refd, so that fb lands on refd
    guess = float(np.mean([chain_delays(d, ctx.vdd, r)["refd_after_source"]
                           - chain_delays(d, ctx.vdd, r)["fb_after_x0"]
                           for r, d in zip(RATIOS, runs)]))
    (dz_early, dz_late, w_early, w_late), rows = windows(ctx, guess)
    print("dead_zone_early_ps = %.2f" % (dz_early * 1e12))
    print("dead_zone_late_ps = %.2f" % (dz_late * 1e12))
    print("lock_window_early_ps = %.2f" % (w_early * 1e12))
    print("lock_window_late_ps = %.2f" % (w_late * 1e12))
    dead_zone = min(dz_early, dz_late)
    window = min(w_early, w_late)
    worst, m_dz, m_w = margins(deltas, dead_zone, window)
    print("dead zone: the narrower side, where the helper's charge reaches %.2f fC a period"
          % (HELPER_A * CHARGE_PS * 1e15))
    print("dead_zone_ps = %.2f" % (dead_zone * 1e12))
    print("lock_window_ps = %.2f" % (window * 1e12))
    print("worst_delta_ps = %.2f" % (worst * 1e12))
    print("margin_dead_zone_ps = %.2f" % (m_dz * 1e12))
    print("margin_window_ps = %.2f" % (m_w * 1e12))
    if m_dz < MARGIN_WANTED:
        print("margin_dead_zone_ps is under the %.0f ps that design review R1 wants"
              % (MARGIN_WANTED * 1e12))
    np.savetxt(os.path.join(ctx.dir, "window.csv"), np.array(sorted(rows)), delimiter=",",
               header="fb_minus_refd_s,helper_charge_c,lk")


def main():
    try:
        ctx = benchlib.Context()
        # Take the acquisition run from PUTBACKPLL_ACQUIRE where make acquire sets it
        if "--acquire" in sys.argv[1:] or os.environ.get("PUTBACKPLL_ACQUIRE") == "1":
            acquire(ctx)
        else:
            main_delay(ctx)
    except spicerun.SimFailed as e:
        print("delay bench failed: %s" % e)
        return 1
    print("bench_wall_s = %.0f" % ctx.wall())
    return 0


# --- acquisition (--acquire) ---------------------------------------------------------------------

ACQ_RATIO = 28              # the ratio at which a ring period is shortest against the dead zone
ACQ_STOP = 240e-9           # closed run length (--stop NS overrides)
ACQ_REL = 3e-9              # divn's reset released and the helper enabled
ACQ_OPEN_STOP = 8e-9        # open-loop placement runs: two fb edges after the release
HELPER_LEAD = 0.2e-9        # helper enabled this long before the first fb or refd it compares
ACQ_JUDGED = 16             # reference periods judged at the end
ACQ_SAVES = ["v(p0)", "v(xpll.ck)", "v(clk)", "v(fb)", "v(refd)", "v(lk)", "v(vctl)",
             "v(pd_cp)", "i(v.xpll.vhelp)", "i(v.xpll.vcp)"]

# The sequencer's acquire rule: lk through the logic's two-flop synchroniser, read on clk; the
# pump is powered up once it has read 1 on 8 edges in a row and stays up. XSPICE gates default
# to 1 ns delays, so every delay is set.
SEQUENCER = """
Abr [clk lk] [dclk dlk] seq_in
As1 dlk dclk NULL NULL s1 s1b seq_ff
As2 s1 dclk NULL NULL h0 h0b seq_ff
Ah1 h0 dclk NULL NULL h1 h1b seq_ff
Ah2 h1 dclk NULL NULL h2 h2b seq_ff
Ah3 h2 dclk NULL NULL h3 h3b seq_ff
Ah4 h3 dclk NULL NULL h4 h4b seq_ff
Ah5 h4 dclk NULL NULL h5 h5b seq_ff
Ah6 h5 dclk NULL NULL h6 h6b seq_ff
Ah7 h6 dclk NULL NULL h7 h7b seq_ff
Aall [h0 h1 h2 h3 h4 h5 h6 h7] seen8 seq_and
Aor [seen8 pump] pump_next seq_or
Apump pump_next dclk NULL NULL pump pumpb seq_ff
Abo [pumpb] [pd_seq] seq_out
.model seq_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model seq_ff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12
+ fall_delay=1e-12 ic=0)
.model seq_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model seq_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model seq_out dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
"""


def loop_text(sequenced):
    """bench/loop.sp with the logic's pins, its pump power-down source driven by the sequencer
    when SEQUENCED."""
    text = with_logic_pins(open(os.path.join(HERE, "loop.sp")).read())
    if not sequenced:
        return text
    pattern = re.compile(r"^Vpdcp\s+pd_cp\s+0\s+.*$", re.M | re.I)
    text, n = pattern.subn("Vpdcp pd_cp pd_seq 0", text)
    if n != 1:
        raise spicerun.SimFailed("bench/loop.sp: %d pump power-down sources, expected one" % n)
    return text + SEQUENCER


def acquire_deck(ctx, name, band, code, vctl, delay, tstop, closed, saves, helper_at=None):
    lines = [loop_text(closed), refin_source(ctx, delay, tstop)]
    if closed:
        lines.append(".ic v(p0)=0 v(xpll.p1)=%g v(vctl)=%.6f v(xpll.xlf.c1n)=%.6f"
                     % (ctx.vdd, vctl, vctl))
    else:
        lines += ["Vhold vctl 0 %.6f" % vctl, ".ic v(p0)=0 v(xpll.p1)=%g" % ctx.vdd]
    title = "acquisition, N = %d, band %d, code %d, %s" % (
        ACQ_RATIO, band, code, "closed" if closed else "vctl held at %.5f V" % vctl)
    return ctx.deck(title, "\n".join(lines), tstop=tstop, tmax=TMAX, saves=saves, name=name,
                    params=loop_params(band, code, ACQ_RATIO, ACQ_REL, closed=closed,
                                       ten=helper_at),
                    tops=["pll.sp"])


def open_run(ctx, band, code, vctl):
    name = "acq_open_v%05d" % round(vctl * 1e5)
    deck = acquire_deck(ctx, name, band, code, vctl, 0.0, ACQ_OPEN_STOP, False,
                        ["v(p0)", "v(xpll.ck)", "v(fb)", "v(refd)"])
    t0 = time.time()
    d = ctx.run(name, deck, ACQ_OPEN_STOP)
    t = d["time"]
    half = ctx.vdd / 2
    p0 = spicerun.crossings(t, d["v(p0)"], half)
    p0 = p0[p0 > 1.5e-9]
    if p0.size < 20:
        raise spicerun.SimFailed("%s: the ring did not run" % name)
    f = (p0.size - 1) / (p0[-1] - p0[0])
    benchlib.progress("open-loop run %s: vctl %.5f V, %.5f GHz, %.0f s"
                      % (name, vctl, f / 1e9, time.time() - t0))
    return {"vctl": vctl, "f": f, "d": d, "p0": p0}


def placement(run, vdd, side):
    """Reference delay (s) that puts a p0 rising crossing on ck at the first refd after the
    release with fb one ring period SIDE (+1 late, -1 early) of the edge that aligns it with refd.
    Returns (delay, fb minus refd expected at the start, delta of the right edge, helper enable
    time)."""
    t = run["d"]["time"]
    half = vdd / 2
    ck = spicerun.crossings(t, run["d"]["v(xpll.ck)"], half)
    refd = spicerun.crossings(t, run["d"]["v(refd)"], half)
    fb = spicerun.crossings(t, run["d"]["v(fb)"], half)
    fb = fb[fb > ACQ_REL]
    ck, refd = ck[ck > 1.5e-9], refd[refd > 1.5e-9]
    if fb.size < 1 or ck.size < 1 or refd.size < 1:
        raise spicerun.SimFailed("placement: no fb, ck or refd edge in the open-loop run")
    period = 1 / (ACQ_RATIO * FREF)
    refd_after_ck = float(refd[0] - ck[ck < refd[0]][-1])
    p0_before = run["p0"][run["p0"] < fb[0]]
    p0_fb = p0_before[-1]
    # fb follows p0 edge p0_fb; the right edge for ck is the one that brings refd nearest fb
    delta = wrap(fb[0] - p0_fb - refd_after_ck, period)
    ck_right = fb[0] - delta - refd_after_ck
    ck_start = ck_right - side * period
    ck_base = ck[0] - np.floor((ck[0] - T_FIRST) / TREF) * TREF
    delay = (ck_start - ck_base) % TREF
    # enable the helper just before the first of fb and its refd, so that neither pulses alone
    helper_at = min(fb[0], ck_start + refd_after_ck) - HELPER_LEAD
    return delay, delta + side * period, delta, helper_at


def acquire(ctx):
    """Transistor acquisition at N = 28 from one ring period off: the whole deck closed, helper
    enabled at divn's release, pump powered up by the sequencer's rule, vctl starting at the
    value for N x 250 MHz."""
    import pll
    import vcosweep
    stop = ACQ_STOP
    side = -1 if "--early" in sys.argv[1:] else 1
    if "--stop" in sys.argv[1:]:
        stop = float(sys.argv[sys.argv.index("--stop") + 1]) * 1e-9
    target = ACQ_RATIO * FREF
    benchlib.progress("acquisition at N = %d: oscillator runs" % ACQ_RATIO)
    band = bands_for(ctx, [ACQ_RATIO])[ACQ_RATIO][0]
    v_lo, v_mid, v_hi = 0.30 * ctx.vdd, 0.5 * ctx.vdd, 0.70 * ctx.vdd
    f_lo, f_mid, f_hi = vcosweep.frequencies(ctx, [(band, v_lo), (band, v_mid), (band, v_hi)])
    low, high = vcosweep.usable(ctx.vdd)
    v0 = pll.vctl_for([(v_lo, f_lo), (v_mid, f_mid), (v_hi, f_hi)], target, low, high)
    try:
        trim = pll.model_module("trim")
        code = trim.code_for(ACQ_RATIO, int(round(trim.ideal_difference(f_lo, f_hi))))
    except (ImportError, ValueError) as e:
        raise spicerun.SimFailed("gain trim at N = %d: %s" % (ACQ_RATIO, e)) from None
    print("acq_band = %d" % band)
    print("acq_gain_code = %d" % code)
    curve = np.polyfit([v_lo, v_mid, v_hi], [f_lo, f_mid, f_hi], 2)
    kvco = float(np.polyval(np.polyder(curve), v0))
    # correct vctl once from the whole deck's own frequency
    benchlib.progress("open-loop runs of the whole deck for the start phase")
    first = open_run(ctx, band, code, v0)
    v1 = v0 + (target - first["f"]) / kvco
    run = open_run(ctx, band, code, v1)
    delay, start, delta, helper_at = placement(run, ctx.vdd, side)
    print("acq_vctl_start_v = %.5f" % v1)
    print("acq_open_f_ghz = %.5f" % (run["f"] / 1e9))
    print("acq_ref_delay_ps = %.2f" % (delay * 1e12))
    print("acq_right_delta_ps = %.2f" % (delta * 1e12))
    print("acq_start_fb_minus_refd_ps = %.2f" % (start * 1e12))
    print("acq_helper_on_ns = %.3f" % (helper_at * 1e9))
    name = "acquire"
    deck = acquire_deck(ctx, name, band, code, v1, delay, stop, True, ACQ_SAVES, helper_at)
    benchlib.progress("closed run: %.0f ns, fb starting %.0f ps from refd, progress every tenth"
                      % (stop * 1e9, start * 1e12))
    d, wall = pll.run_with_progress(ctx, name, deck, stop, "acquisition")
    print("acq_wall_s = %.0f" % wall)
    acquire_report(ctx, d, delta)


def acquire_report(ctx, d, delta):
    """Lock figures over the last ACQ_JUDGED reference periods of the closed run."""
    import loopmeasure as lm
    vdd = ctx.vdd
    t = d["time"]
    half = vdd / 2
    period = 1 / (ACQ_RATIO * FREF)
    refd = spicerun.crossings(t, d["v(refd)"], half)
    fb = spicerun.crossings(t, d["v(fb)"], half)
    refd = refd[refd > ACQ_REL + 1e-9]
    if refd.size < ACQ_JUDGED + 2 or fb.size < 2:
        raise spicerun.SimFailed("acquisition: %d refd and %d fb edges" % (refd.size, fb.size))
    offsets = np.array([fb[np.argmin(abs(fb - r))] - r for r in refd])
    for k in range(0, len(refd), max(1, len(refd) // 20)):
        print("acq period %3d at %7.2f ns: fb minus refd %8.2f ps" % (k, refd[k] * 1e9,
                                                                   offsets[k] * 1e12))
    pd = spicerun.crossings(t, d["v(pd_cp)"], half, rising=False)
    print("acq_pump_on_ns = %s" % ("%.2f" % (pd[0] * 1e9) if pd.size else "never"))
    judged = refd[-ACQ_JUDGED - 1:-1]
    t_a, t_b = judged[0], judged[-1] + TREF
    w = (t >= t_a) & (t <= t_b)
    q_help = np.trapezoid(d["i(v.xpll.vhelp)"][w], t[w]) / ACQ_JUDGED
    q_abs = np.trapezoid(abs(d["i(v.xpll.vhelp)"][w]), t[w]) / ACQ_JUDGED
    lk = np.interp(judged + LK_READ, t, d["v(lk)"]) > half
    end = offsets[-ACQ_JUDGED - 1:-1]
    p0 = spicerun.crossings(t, d["v(p0)"], half)
    ck = spicerun.crossings(t, d["v(xpll.ck)"], half)
    ck = ck[(ck >= t_a) & (ck < t_b)]
    e = lm.phase_to_clock(p0, ck)
    cycles = lm.cycles_per_period(p0, ck, ACQ_RATIO * FREF)
    right = int(bool(np.all(abs(end - delta) < period / 2)))
    print("acq_judged_from_ns = %.2f" % (t_a * 1e9))
    print("acq_fb_minus_refd_ps = %.2f" % (end.mean() * 1e12))
    print("acq_fb_minus_refd_spread_ps = %.2f" % (np.ptp(end) * 1e12))
    print("acq_helper_charge_fc = %.4f" % (q_help * 1e15))
    print("acq_helper_abs_charge_fc = %.4f" % (q_abs * 1e15))
    print("acq_lk_high_share = %.3f" % lk.mean())
    print("acq_phase_to_ck_ps = %.2f" % (e.mean() * 1e12))
    print("acq_phase_spread_ps = %.2f" % (np.ptp(e) * 1e12))
    print("acq_ring_cycles_min = %d" % cycles.min())
    print("acq_ring_cycles_max = %d" % cycles.max())
    print("acq_vctl_end_v = %.5f" % d["v(vctl)"][-1])
    print("acq_right_edge = %d" % right)


if __name__ == "__main__":
    sys.exit(main())

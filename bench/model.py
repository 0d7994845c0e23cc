#!/usr/bin/env python3
"""putbackpll model bench."""
import json
import os
import re
import sys
import time

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import least_squares

# Import the model package before benchlib puts bench/ (and this file, model.py) first on the path
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import corner, stepped, trim  # noqa: E402
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib  # noqa: E402
import spicerun  # noqa: E402

RATIOS = (20, 22, 24, 26, 28)
SAMPLER_RATIOS = (20, 24, 28)       # the sampler's characteristic is measured at these
# Read B at N = 24 only: its run holds a second reference half period, 2.5 times as long as A's
SAMPLER_B_RATIO = 24
F_REF = 250e6
BANDS = 16
PRESET_MID = 0.50                   # pre_mid, a share of vdd
BAND_WINDOW_CYCLES = 64             # clk cycles of a band-search count
SLOPE_STEP = 0.02                   # V either side of the lock point for the local Kvco
# Run the oscillator at 2.5 ps, 50 steps a cycle up to 8 GHz, rather than vcosweep's 1.6 ps: it
# reads every frequency a little low alike, and a run costs about a quarter less. vcosweep runs a
# faster point again at its default step.
OSCILLATOR_TMAX = 2.5e-12
FILTER_SWEEP = (1e5, 1e9, 10)       # filter's .ac sweep: Hz from, Hz to, points a decade
# Block measurements run side by side after the oscillator stage: at least this many at once,
# so that the bench's wall time stays short when it runs alone (a planted fault's rerun)
BLOCK_JOBS = 4
FILTER_FIT_LIMIT = 0.02             # largest rms misfit of R, C1 and C2 to the filter's admittance


def filter_design(path=os.path.join(benchlib.ROOT, "spice", "lf.sp")):
    """The filter's design values rf, c1, c2 from the .subckt line of spice/lf.sp."""
    text = open(path).read()
    m = re.search(r"^\.subckt\s+lf\s+(.*(?:\n\+.*)*)", text, re.M | re.I)
    if not m:
        raise spicerun.SimFailed("no .subckt lf in %s" % path)
    values = dict(w.split("=", 1) for w in m.group(1).replace("\n+", " ").split() if "=" in w)
    try:
        return {k: benchlib.spice_number(values[k]) for k in ("rf", "c1", "c2")}
    except (KeyError, ValueError) as e:
        raise spicerun.SimFailed("filter values in %s: %s" % (path, e))


def filter_fit(frequency, admittance):
    """R, C1 and C2 of a series R and C1 with C2 across them, from the admittance at FREQUENCY:
    Y = j w C2 + j w C1 / (1 + j w R C1), by least squares on the relative error. Returns
    ({'r_ohm', 'c1_f', 'c2_f'}, rms relative misfit). The sweep must reach below the zero, where
    Y is about j w (C1 + C2), and above it, where Y is about 1 / R + j w C2."""
    f = np.asarray(frequency, dtype=float)
    y = np.asarray(admittance, dtype=complex)
    if f.ndim != 1 or f.shape != y.shape or f.size < 6 or not np.all(np.isfinite(y)):
        raise ValueError("filter admittance missing, short or non-finite")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("filter sweep frequencies not rising and positive")
    w = 2 * np.pi * f
    total, c2 = y[0].imag / w[0], y[-1].imag / w[-1]
    r = 1 / y[-1].real if y[-1].real > 0 else -1.0
    if not (total > c2 > 0 and r > 0):
        raise ValueError("admittance is not that of a series RC with a shunt C "
                         "(C %.3g F low, %.3g F high, G %.3g S high)" % (total, c2, y[-1].real))

    def model(x):
        r, c1, c2 = np.exp(x)
        return 1j * w * c2 + 1j * w * c1 / (1 + 1j * w * r * c1)

    def error(x):
        e = (model(x) - y) / np.abs(y)
        return np.concatenate((e.real, e.imag))
    fit = least_squares(error, np.log([r, total - c2, c2]), x_scale=1.0, xtol=1e-12, ftol=1e-12)
    misfit = float(np.sqrt(np.mean(np.abs((model(fit.x) - y) / y) ** 2)))
    r, c1, c2 = np.exp(fit.x)
    return {"r_ohm": float(r), "c1_f": float(c1), "c2_f": float(c2)}, misfit


def measure_filter(ctx):
    """The filter's R, C1 and C2 as drawn in the cells' netlist, at the corner: its admittance at
    out from an .ac sweep, presets off and out held at vdd / 2, fitted by filter_fit."""
    import noise as noise_decks
    start, stop, per_decade = FILTER_SWEEP
    nets = {"out": "out", "pre_lo": "lo", "pre_mid": "lo", "pre_hi": "lo", "vdd": "vdd", "vss": "0"}
    body = "\n".join(["Vdd vdd 0 {vdd}", "Vlo lo 0 0", "Vdrive out 0 dc {vdd/2} ac 1",
                      noise_decks.instance(ctx, "Xlf", "lf", nets)])
    # Copy the sweep into a real plot whose scale is named time, as spicerun reads it
    analysis = "\n".join([
        ".ac dec %d %g %g" % (per_decade, start, stop),
        ".control", "set filetype=binary", "run",
        "let fr = real(frequency)", "let yr = -real(vdrive#branch)",
        "let yi = -imag(vdrive#branch)",
        "setplot new", "let time = ac1.fr", "let yr = ac1.yr", "let yi = ac1.yi",
        "write filter_ac.raw time yr yi", ".endc"])
    deck = "\n".join(["* loop filter admittance (%s)" % ctx.corner, ".include %s" % ctx.header,
                      ".include %s" % ctx.netlist, ".param cw=%s" % ctx.cw, body,
                      ".options {OPTIONS}", analysis, ".end", ""])
    benchlib.progress("filter: admittance from %.0e to %.0e Hz" % (start, stop))
    data = ctx.run("filter_ac", deck, stop)
    # The copies keep the branch current's type, which the raw file writes as i(name)
    try:
        values, misfit = filter_fit(data["time"], data["i(yr)"] + 1j * data["i(yi)"])
    except (KeyError, ValueError) as e:
        raise spicerun.SimFailed("filter admittance: %s" % e)
    if misfit > FILTER_FIT_LIMIT:
        raise spicerun.SimFailed("the filter is not a series RC with a shunt C: misfit %.1f %%"
                                 % (100 * misfit))
    benchlib.progress("filter: R %.4g kOhm, C1 %.4g pF, C2 %.4g pF, misfit %.2f %%"
                      % (values["r_ohm"] / 1e3, values["c1_f"] * 1e12, values["c2_f"] * 1e12,
                         100 * misfit))
    return values


# --- Band search and lock point ---------------------------------------------------------------

def band_count(frequency, phase):
    """fb edges in one 64-cycle window at frequency, fb = f / 20, start phase in [0, 1)."""
    return int(np.floor(frequency * BAND_WINDOW_CYCLES / F_REF / trim.DIVIDE + phase))


def band_search(frequency_of, n, seed):
    """Band the logic picks for N from the bands' frequencies at pre_mid (frequency_of(band)): a
    binary search for the fastest band whose count is at or below the target 64 N / 20, then the
    faster neighbour if its count is nearer. Band 15 is the slowest. Returns the band, or the next
    band whose frequency is still unknown (frequency_of raises KeyError)."""
    rng = np.random.default_rng(seed)
    target = BAND_WINDOW_CYCLES * n / trim.DIVIDE

    def count(b):
        return band_count(frequency_of(b), rng.random())
    low, high = 0, BANDS - 1
    while low < high:
        middle = (low + high) // 2
        if count(middle) > target:
            low = middle + 1
        else:
            high = middle
    band = low
    if band > 0 and abs(count(band - 1) - target) < abs(count(band) - target):
        band -= 1
    return band


def lock_point(vctl, freq, target):
    """Control voltage where the band's f(vctl) meets target, by monotonic interpolation."""
    order = np.argsort(vctl)
    v, f = np.asarray(vctl, dtype=float)[order], np.asarray(freq, dtype=float)[order]
    if np.any(np.diff(f) <= 0):
        raise spicerun.SimFailed("f(vctl) is not monotonic: %s GHz" % np.round(f / 1e9, 4))
    if not f[0] <= target <= f[-1]:
        raise spicerun.SimFailed("%.4f GHz lies outside %.4f to %.4f GHz over %.3f to %.3f V"
                                 % (target / 1e9, f[0] / 1e9, f[-1] / 1e9, v[0], v[-1]))
    return float(PchipInterpolator(f, v)(target))


# --- Block measurements -----------------------------------------------------------------------

def measure_oscillator(ctx):
    """The band search of every N at pre_mid, then each chosen band at pre_lo and pre_hi, the lock
    point, and the local slope from two runs SLOPE_STEP either side of it."""
    import vcosweep
    vdd = ctx.vdd
    usable = vcosweep.usable(vdd)
    known = {}                       # (band, vctl) -> Hz

    def run(points):
        points = sorted(set(p for p in points if p not in known))
        if points:
            benchlib.progress("oscillator: %d runs: %s" % (len(points), ", ".join(
                "band %d at %.4f V" % p for p in points)))
            for p, f in zip(points, vcosweep.frequencies(ctx, points, tmax=OSCILLATOR_TMAX)):
                known[p] = float(f)

    # Search the bands of every N in step
    mid = round(PRESET_MID * vdd, 6)
    bands = {}
    while len(bands) < len(RATIOS):
        wanted = []
        for n in RATIOS:
            if n in bands:
                continue
            try:
                bands[n] = band_search(lambda b: known[(b, mid)], n, seed=n)
            except KeyError as e:
                wanted.append(e.args[0])
        run(wanted)
    # Measure each chosen band at the presets
    low, high = round(trim.PRESET_LOW * vdd, 6), round(trim.PRESET_HIGH * vdd, 6)
    run([(b, v) for b in bands.values() for v in (low, high)])
    out = {}
    for n in RATIOS:
        b = bands[n]
        v = [low, mid, high]
        target = n * F_REF
        f = [known[(b, x)] for x in v]
        # Extend to the ends of the usable range when the lock lies beyond the presets
        if not f[0] <= target <= f[-1]:
            run([(b, usable[0]), (b, usable[1])])
            v = [usable[0]] + v + [usable[1]]
            f = [known[(b, x)] for x in v]
        try:
            v_lock = lock_point(v, f, target)
        except spicerun.SimFailed as e:
            raise spicerun.SimFailed("N = %d, band %d: %s" % (n, b, e))
        out[n] = {"band": b, "vctl_lock_v": v_lock, "f_low_hz": f[v.index(low)],
                  "f_high_hz": f[v.index(high)], "f_mid_hz": f[v.index(mid)]}
    # Measure the local slope about each lock point
    step = SLOPE_STEP
    sides = {n: (round(max(usable[0], p["vctl_lock_v"] - step), 6),
                 round(min(usable[1], p["vctl_lock_v"] + step), 6)) for n, p in out.items()}
    run([(out[n]["band"], v) for n in RATIOS for v in sides[n]])
    for n, p in out.items():
        below, above = sides[n]
        f_below, f_above = known[(p["band"], below)], known[(p["band"], above)]
        p["kvco_hz_per_v"] = (f_above - f_below) / (above - below)
        p["chord_hz_per_v"] = (p["f_high_hz"] - p["f_low_hz"]) / (high - low)
        p["slope_points"] = [[below, f_below], [above, f_above]]
        if p["kvco_hz_per_v"] <= 0:
            raise spicerun.SimFailed("N = %d: the ring does not tune about %.4f V" % (n, below))
    points = [[b, v, f] for (b, v), f in sorted(known.items())]
    return out, points


def measure_sampler(ctx, lock, ratios=SAMPLER_RATIOS):
    """Kpd and the characteristic at RATIOS (N = 20, 24 and 28), the ring at each N's lock point,
    and B's Kpd at SAMPLER_B_RATIO."""
    import sampler
    out = {}
    for n in ratios:
        benchlib.progress("sampler: characteristic at N = %d" % n)
        c = sampler.characteristic(ctx, n, band=lock[n]["band"], vctl=lock[n]["vctl_lock_v"],
                                   with_b=n == SAMPLER_B_RATIO)
        out[n] = {"kpd_v_per_rad": float(c["kpd_v_per_rad"]), "zero_ps": float(c["zero_ps"]),
                  "phase_rad": [float(x) for x in c["phase_rad"]],
                  "vdiff_v": [float(x) for x in c["vdiff_v"]],
                  "ring_hz": float(c.get("ring_hz", n * F_REF))}
        if "kpd_b_v_per_rad" in c:
            out[n]["kpd_b_v_per_rad"] = float(c["kpd_b_v_per_rad"])
        benchlib.progress("sampler: N = %d, Kpd %.4f V/rad, wall %.0f s"
                          % (n, out[n]["kpd_v_per_rad"], ctx.wall()))
    return out


def measure_pump(ctx):
    """Gm of every code with the output at vdd / 2."""
    import pump
    benchlib.progress("pump: Gm of %d codes at %.4f V" % (trim.CODES, ctx.vdd / 2))
    gm = [float(g) for g in pump.gm_per_code(ctx, ctx.vdd / 2)]
    if len(gm) != trim.CODES or min(gm) <= 0:
        raise spicerun.SimFailed("pump Gm per code not usable: %s" % gm)
    return gm


def measure_pump_curve(ctx, ib=None):
    """The pump's large-signal curve at code 8 with the output at vdd / 2, from static decks: its
    shape s = (I - I(0)) / Gm0 in V against the held difference (design review R35), which the
    stepped model scales by each code's Gm. IB is the bias current (the bias block's unless
    given)."""
    import pump
    benchlib.progress("pump: large-signal curve at code %d, %.4f V" % (pump.NOMINAL_CODE,
                                                                       ctx.vdd / 2))
    dv, current, _ = pump.pump_curve(ctx, ib=ib)
    try:
        shape = pump.pump_shape(dv, current)
    except ValueError as e:
        raise spicerun.SimFailed("pump curve not usable: %s" % e)
    source = ("bench/pump.py pump_curve at %s, static decks, out at %.4f V"
              % (ctx.corner, ctx.vdd / 2))
    return {"code": pump.NOMINAL_CODE, "vout_v": ctx.vdd / 2, "dv_v": shape["dv_v"],
            "shape_v": shape["shape_v"], "current_a": [float(i) for i in current],
            "gm0_s": shape["gm0_s"], "offset_v": shape["offset_v"],
            "asymmetry": shape["asymmetry"], "generated_by": source}


def measure_pump_lag(ctx, ib=None):
    """The pump's lag at code 8 with the output at vdd / 2: the mean delay and the 63 % time of
    its current after a step of the held difference (pump.pump_lag). The model takes the mean
    delay as the time constant of a first-order pole, the lag it adds well below the pole. IB is
    the bias current (the bias block's unless given)."""
    import pump
    benchlib.progress("pump: step response at code %d, %.4f V" % (pump.NOMINAL_CODE, ctx.vdd / 2))
    delay, t63 = pump.pump_lag(ctx, ib=ib)
    benchlib.progress("pump: lag %.3f ns, 63 %% time %.3f ns" % (delay * 1e9, t63 * 1e9))
    return delay, t63


def measure_pump_large_signal(ctx):
    """The pump's curve and its lag, on one reading of the bias current."""
    import pump
    ib = pump.bias_current(ctx)
    return measure_pump_curve(ctx, ib), measure_pump_lag(ctx, ib)


def print_pump_curve(curve, gm_s):
    """The curve's figures as name = number lines; its Gm at zero against the code's Gm from the
    transient decks where GM_S is given."""
    import pump
    print("pump_curve_gm0_us = %.4f" % (curve["gm0_s"] * 1e6))
    if gm_s is not None:
        print("pump_curve_gm0_over_gm = %.4f" % (curve["gm0_s"] / gm_s[curve["code"]]))
    print("pump_curve_offset_mv = %.3f" % (curve["offset_v"] * 1e3))
    print("pump_curve_asymmetry_pct = %.2f" % (curve["asymmetry"] * 100))
    for name, value in pump.curve_figures(curve["dv_v"], curve["shape_v"]):
        print("pump_curve_%s = %.4f" % (name, value))
    # Print the curve's points for the log
    for dv, i, s in zip(curve["dv_v"], curve["current_a"], curve["shape_v"]):
        benchlib.progress("pump curve: %+6.1f mV held, %+8.3f nA, shape %+7.2f mV"
                          % (dv * 1e3, i * 1e9, s * 1e3))


# --- pfd, helper and lock detector ---------------------------------------------------------------

DETECTOR_FIRST = 0.6e-9             # first reference edge: the pfd's flops re-arm after en rises
# Largest time step. Step marks as in the delay bench cost four times the steps, and at 10 ps the
# reference source's node stopped the run.
DETECTOR_TMAX = 5e-12
DETECTOR_LK_READ = 3e-9             # lk read this long after refd (after its retiming)
DETECTOR_PLACE = 1.5e-9             # fb after the source's edge in the run that finds refd
FB_EDGE = 15e-12                    # fb's source edges, into a copy of divn's output stage
# fb's offsets from refd on each side in the coarse run: the two outermost give the helper current
COARSE_OFFSETS = (10e-12, 22e-12, 34e-12, 46e-12, 58e-12, 70e-12, 150e-12, 300e-12)
FINE_STEP = 5e-12                   # fine run: offsets this far apart inside each edge's interval
THRESHOLD_PS = 1.0                  # dead zone ends where the charge a cycle is 1 ps of the current
DELTA_RATIOS = (20, 28)             # fb's offset from refd measured at the ends of N's range


def fb_source(rises, vdd):
    """fb's source: high from time zero, low at 0.2 ns, then rising at each of RISES for half a
    reference period. The detector's operating point does not converge with fb low at time zero."""
    points = [(0.0, vdd), (0.2e-9, vdd), (0.2e-9 + FB_EDGE, 0.0)]
    for rise in rises:
        for edge, low, high in ((rise, 0.0, vdd), (rise + 0.5 / F_REF, vdd, 0.0)):
            points += [(edge - FB_EDGE / 2, low), (edge + FB_EDGE / 2, high)]
    return "PWL(" + " ".join("%.6e %.6g" % p for p in points) + ")"


def detector_deck(ctx, name, offsets, base, tstop=None):
    """The pfd and the lock detector wired as in the loop, the helper enabled and its output
    held at vdd / 2, fb from a copy of divn's output stage. In reference cycle k, fb's stage input
    rises OFFSETS[k] after BASE from the reference source's edge, BASE putting fb on refd."""
    import delay
    vdd = ctx.vdd
    period = 1 / F_REF
    tstop = tstop or DETECTOR_FIRST + (len(offsets) - 1) * period + base + DETECTOR_LK_READ + 0.1e-9
    rises = [DETECTOR_FIRST + k * period + base + o for k, o in enumerate(offsets)]
    body = ["Vdd vdd 0 {vdd}",
            "Vlo lo 0 0",
            delay.refin_source(ctx, DETECTOR_FIRST - delay.T_FIRST, tstop),
            "Xrefbuf refin ck ckb clk lo vdd 0 refbuf",
            "Xbias lo ib_sspd ib_cp ib_pfd ib_vco vdd 0 bias",
            "* bias outputs other than the pfd's into their consumers' diodes",
            "Nd_sspd ib_sspd ib_sspd 0 0 nmos_rvt l=40n nfin=2",
            "Nd_vco ib_vco ib_vco 0 0 nmos_rvt l=40n nfin=2",
            "Nd_cp ib_cp ib_cp 0 0 nmos_rvt l=40n nfin=2",
            "* en rises after the operating point, which does not converge with en = 1",
            "Ven en 0 PWL(0 0 20p %.6g)" % vdd,
            "Xpfd clk fb en ib_pfd help refd vdd 0 pfd",
            "* helper output held, its current read",
            "Vhelp help hold 0",
            "Vhold hold 0 %.6g" % (vdd / 2),
            "Xlockdet refd fb lk vdd 0 lockdet",
            "* fb from a copy of divn's output stage, its input x0 a stepped source",
            "Vx0 x0 0 %s" % fb_source(rises, vdd),
            "Nb1p xo x0 vdd vdd pmos_rvt l=20n nfin=1 $ as divn Nb1p",
            "Nb1n xo x0 0 0 nmos_rvt l=20n nfin=1 $ as divn Nb1n",
            "Nb2p fb xo vdd vdd pmos_rvt l=20n nfin=4 $ as divn Nb2p",
            "Nb2n fb xo 0 0 nmos_rvt l=20n nfin=3 $ as divn Nb2n",
            benchlib.wire_loads(["ck", "ckb", "clk", "xo", "fb", "refd", "lk"]),
            benchlib.logic_loads(["clk", "fb", "lk"]),
            "* sampler and pump loads on ck and ckb left out: only clk reaches the pfd"]
    deck = ctx.deck("pfd and lock detector, %d offsets" % len(offsets), "\n".join(body),
                    tstop=tstop, tmax=DETECTOR_TMAX, saves=["v(refin)", "v(refd)", "v(fb)",
                                                            "v(lk)", "i(vhelp)"], name=name)
    return deck, tstop


def detector_rows(ctx, name, offsets, base, tstop=None):
    """Run detector_deck. Returns each cycle's (fb minus refd, the helper's charge over the
    cycle, lk) and refd's mean delay after refin's rising edge, in s and C."""
    import pump
    deck, tstop = detector_deck(ctx, name, offsets, base, tstop)
    benchlib.progress("detector run %s: %d cycles, fb from %+.0f to %+.0f ps about refd"
                      % (name, len(offsets), min(offsets) * 1e12, max(offsets) * 1e12))
    data = ctx.run(name, deck, tstop)
    t = data["time"]
    level = ctx.vdd / 2
    period = 1 / F_REF
    refin = spicerun.crossings(t, data["v(refin)"], level)
    refd_all = spicerun.crossings(t, data["v(refd)"], level)
    fb_all = spicerun.crossings(t, data["v(fb)"], level)
    rows, delays = [], []
    for k in range(len(offsets)):
        t0 = DETECTOR_FIRST + k * period - 0.2e-9
        t1 = min(t0 + period, t[-1])
        refd = refd_all[(refd_all > t0) & (refd_all < t1)]
        if refd.size != 1 or fb_all.size == 0 or not (refin < refd[0]).any():
            raise spicerun.SimFailed("%s, cycle %d: no single refd edge" % (name, k))
        f = fb_all[np.argmin(np.abs(fb_all - refd[0]))]
        charge = pump.mean_over(t, pump._vector(data, "vhelp"), t0, t1) * (t1 - t0)
        lk = bool(np.interp(refd[0] + DETECTOR_LK_READ, t, data["v(lk)"]) > level)
        rows.append((float(f - refd[0]), float(charge), lk))
        delays.append(float(refd[0] - refin[refin < refd[0]][-1]))
    return rows, float(np.mean(delays))


def detector_figures(rows):
    """Helper current, dead zone and lock window on each side (early: fb before refd, the DN
    side) from ROWS of (offset, charge, lk), in A and s. The current is the charge's slope over
    the two outermost offsets; the dead zone ends where the charge reaches THRESHOLD_PS of it."""
    import delay
    out = {}
    for side, sign in (("early", -1), ("late", 1)):
        mine = sorted((r for r in rows if r[0] * sign > 0), key=lambda r: abs(r[0]))
        if len(mine) < 3:
            raise spicerun.SimFailed("detector: %d offsets on the %s side" % (len(mine), side))
        (o1, q1, _), (o2, q2, _) = mine[-2], mine[-1]
        current = (q2 - q1) / (o2 - o1)
        if not current > 0:
            raise spicerun.SimFailed("detector: the helper's charge does not grow with fb %s"
                                     % side)
        offsets = [r[0] for r in mine]
        threshold = abs(current) * THRESHOLD_PS * 1e-12
        out[side] = {"helper_a": abs(current),
                     "dead_zone_s": delay.charge_edge(offsets, [r[1] for r in mine], threshold),
                     "window_s": delay.window_edge(offsets, [r[2] for r in mine])}
    return out


def measure_delta(ctx, lock, ratios=DELTA_RATIOS):
    """fb's offset from refd (delta) at RATIOS (DELTA_RATIOS) from delay.py's chain runs, each
    N's band from the band search with vctl held at vdd / 2."""
    import delay
    out = {}
    for n in ratios:
        band = lock[n]["band"]
        benchlib.progress("delta: chain run at N = %d, band %d" % (n, band))
        d = delay.chain_delays(delay.chain_run(ctx, n, band), ctx.vdd, n)
        out[n] = float(delay.offset_delta(d, n))
        benchlib.progress("delta: N = %d, fb - refd %.2f ps" % (n, out[n] * 1e12))
    return out


def measure_detector(ctx):
    """The pfd's dead zone and helper current and the lock detector's window on both sides: a
    cycle to find refd, then a coarse and a fine run of one offset a cycle about it."""
    import delay
    # Place fb on refd as the first run measures it, fb's stage delay included
    place, _ = detector_rows(ctx, "detector_place", [DETECTOR_PLACE], 0.0,
                             DETECTOR_FIRST + DETECTOR_PLACE + 0.1e-9)
    base = DETECTOR_PLACE - place[0][0]
    coarse = [-o for o in COARSE_OFFSETS[::-1]] + list(COARSE_OFFSETS)
    rows, refd_delay = detector_rows(ctx, "detector_coarse", coarse, base)
    # Place the fine run on refd as the coarse run measured it
    base += float(np.mean([o - r[0] for o, r in zip(coarse, rows)]))
    first = detector_figures(rows)
    fine = set()
    for side in ("early", "late"):
        for key in ("dead_zone_s", "window_s"):
            if first[side][key] is None:
                raise spicerun.SimFailed("detector: the coarse run found no %s edge of the %s "
                                         "from %.0f to %.0f ps" % (side, key[:-2].replace("_", " "),
                                                                   COARSE_OFFSETS[0] * 1e12,
                                                                   COARSE_OFFSETS[-3] * 1e12))
            fine.update(round(o, 15) for o in delay.bracket(rows, first[side][key], side,
                                                            FINE_STEP))
    fine_rows, _ = detector_rows(ctx, "detector_fine", sorted(fine), base)
    out = detector_figures(rows + fine_rows)
    for side in ("early", "late"):
        f = out[side]
        if f["dead_zone_s"] is None or f["window_s"] is None:
            raise spicerun.SimFailed("detector: no %s dead zone or window" % side)
        benchlib.progress("detector: fb %s, helper %.2f uA, dead zone %.2f ps, window %.2f ps"
                          % (side, f["helper_a"] * 1e6, f["dead_zone_s"] * 1e12,
                             f["window_s"] * 1e12))
    out["refd_after_refin_s"] = refd_delay
    out["rows"] = sorted(rows + fine_rows)
    return out


def side_by_side(tasks, jobs):
    """{name: result} of (name, function) TASKS run JOBS at a time, in the order given; each
    prints its wall time. The first error is raised once every task has ended."""
    def timed(task):
        name, function = task
        started = time.time()
        result = function()
        benchlib.progress("task %s: wall %.1f s" % (name, time.time() - started))
        return result
    results = benchlib.run_all(timed, tasks, jobs)
    return {name: r for (name, _), r in zip(tasks, results)}


class Stopwatch:
    """Wall and CPU time of the bench's stages, the simulator's runs included."""

    def __init__(self):
        self.start = self.last = self.now()
        self.stages = []

    @staticmethod
    def now():
        t = os.times()
        return t.elapsed, t.user + t.system + t.children_user + t.children_system

    def stage(self, name):
        now = self.now()
        wall, cpu = now[0] - self.last[0], now[1] - self.last[1]
        self.stages.append((name, wall, cpu))
        self.last = now
        benchlib.progress("stage %s: wall %.1f s, cpu %.1f s" % (name, wall, cpu))

    def total(self):
        now = self.now()
        return now[0] - self.start[0], now[1] - self.start[1]


def main():
    ctx = benchlib.Context()
    clock = Stopwatch()
    benchlib.progress("model bench at %s, %.3f V, %g C, R x %g, C x %g"
                      % (ctx.corner, ctx.vdd, ctx.temp, ctx.res_scale, ctx.cap_scale))
    blocks = {"corner": ctx.corner, "vdd": ctx.vdd, "temp": ctx.temp,
              "res_scale": ctx.res_scale, "cap_scale": ctx.cap_scale,
              "filter_design": filter_design()}

    # Measure the blocks
    blocks["filter"] = measure_filter(ctx)
    clock.stage("filter")
    blocks["lock"], blocks["oscillator_points"] = measure_oscillator(ctx)
    for n, p in blocks["lock"].items():
        benchlib.progress("N = %d: band %d, lock at %.4f V, Kvco %.3f GHz/V (chord %.3f)"
                          % (n, p["band"], p["vctl_lock_v"], p["kvco_hz_per_v"] / 1e9,
                             p["chord_hz_per_v"] / 1e9))
    clock.stage("oscillator")
    # Measure what needs only the lock points side by side, the longest first
    lock = blocks["lock"]
    tasks = []
    if os.environ.get("PUTBACKPLL_NOISE", "1") != "0":
        import noise as noise_decks
        tasks.append(("noise", lambda: noise_decks.measure(ctx, blocks)))
    tasks += [("pump", lambda: measure_pump(ctx)),
              ("pump_large_signal", lambda: measure_pump_large_signal(ctx)),
              ("detector", lambda: measure_detector(ctx))]
    tasks += [("sampler_n%d" % n, lambda n=n: measure_sampler(ctx, lock, (n,))[n])
              for n in SAMPLER_RATIOS]
    tasks += [("delta_n%d" % n, lambda n=n: measure_delta(ctx, lock, (n,))[n])
              for n in DELTA_RATIOS]
    done = side_by_side(tasks, max(BLOCK_JOBS, benchlib.workers()))
    blocks["gm_s"] = done["pump"]
    blocks["pump_curve"], (blocks["pump_lag_s"], blocks["pump_lag_t63_s"]) = \
        done["pump_large_signal"]
    blocks["detector"] = done["detector"]
    blocks["sampler"] = {n: done["sampler_n%d" % n] for n in SAMPLER_RATIOS}
    blocks["delta"] = {n: done["delta_n%d" % n] for n in DELTA_RATIOS}
    if "noise" in done:
        blocks["noise"] = done["noise"]
    clock.stage("blocks side by side")
    with open(os.path.join(ctx.dir, "blocks.json"), "w") as f:
        json.dump(blocks, f, indent=1, default=lambda x: x.tolist())
    benchlib.progress("blocks written to %s, wall %.0f s" % (os.path.join(ctx.dir, "blocks.json"),
                                                              ctx.wall()))

    # Print the blocks
    print("filter_r_kohm = %.4f" % (blocks["filter"]["r_ohm"] / 1e3))
    print("filter_c1_pf = %.4f" % (blocks["filter"]["c1_f"] * 1e12))
    print("filter_c2_pf = %.4f" % (blocks["filter"]["c2_f"] * 1e12))
    # Print Kpd at every N, interpolated between the measured ratios
    for n in RATIOS:
        print("kpd_n%d_v_per_rad = %.4f" % (n, trim.kpd_at(blocks["sampler"], n)))
    for n, delta in blocks["delta"].items():
        print("delta_n%d_ps = %.2f" % (n, delta * 1e12))
    detector = blocks["detector"]
    for side, pulse in (("late", "up"), ("early", "down")):
        print("helper_%s_ua = %.2f" % (pulse, detector[side]["helper_a"] * 1e6))
        print("dead_zone_%s_ps = %.2f" % (pulse, detector[side]["dead_zone_s"] * 1e12))
    for side in ("early", "late"):
        print("lock_window_%s_ps = %.2f" % (side, detector[side]["window_s"] * 1e12))
    for c, g in enumerate(blocks["gm_s"]):
        print("gm_code%02d_us = %.4f" % (c, g * 1e6))
    print_pump_curve(blocks["pump_curve"], blocks["gm_s"])
    print("pump_lag_ns = %.4f" % (blocks["pump_lag_s"] * 1e9))
    print("pump_lag_t63_ns = %.4f" % (blocks["pump_lag_t63_s"] * 1e9))
    for n, p in blocks["lock"].items():
        kpd = trim.kpd_at(blocks["sampler"], n)
        print("band_n%d = %d" % (n, p["band"]))
        print("vctl_lock_n%d_v = %.4f" % (n, p["vctl_lock_v"]))
        print("kvco_n%d_ghz_per_v = %.4f" % (n, p["kvco_hz_per_v"] / 1e9))
        print("kvco_chord_ratio_n%d = %.4f" % (n, p["kvco_hz_per_v"] / p["chord_hz_per_v"]))
        print("kpd_kvco_n%d_ghz_per_rad = %.4f" % (n, kpd * p["kvco_hz_per_v"] / 1e9))
    if "noise" in blocks:
        # Print the ring noise sum's check: Kvco from the impulse sensitivity over the measured Kvco
        print("ring_isf_kvco_ratio = %.4f" % blocks["noise"]["ring_noise"]["kvco_ratio"])

    # Run the model
    try:
        table = trim.read_table()
    except ValueError as e:
        raise spicerun.SimFailed("no trim table (%s): generate it with model/make_trim_table.py "
                                 "from this bench's blocks.json at tt, ss and ff" % e)
    benchlib.progress("model: trim replay, bandwidth, phase margin%s"
                      % (" and jitter" if "noise" in blocks else ""))
    corner.print_report(corner.report(blocks, table))
    clock.stage("model")
    benchlib.progress("model: reference-stepped cold start, relock after standby and acquisition")
    for name, value, form in stepped.figures(blocks):
        print(("%s = " + form) % (name, value), flush=True)
    clock.stage("stepped")
    wall, cpu = clock.total()
    print("bench_wall_s = %.0f" % wall)
    print("bench_cpu_s = %.0f" % cpu)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimFailed, ValueError) as e:
        print("error: %s" % e, file=sys.stderr)
        sys.exit(1)

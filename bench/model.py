#!/usr/bin/env python3
"""putbackpll model bench."""
import json
import os
import re
import sys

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


def measure_sampler(ctx, lock):
    """Kpd and the characteristic at N = 20, 24 and 28, the ring at each N's lock point, and B's
    Kpd at SAMPLER_B_RATIO."""
    import sampler
    out = {}
    for n in SAMPLER_RATIOS:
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
    blocks["gm_s"] = measure_pump(ctx)
    clock.stage("pump")
    if os.environ.get("PUTBACKPLL_NOISE", "1") != "0":
        import noise as noise_decks
        blocks["noise"] = noise_decks.measure(ctx, blocks, clock)
    blocks["sampler"] = measure_sampler(ctx, blocks["lock"])
    clock.stage("sampler")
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
    for c, g in enumerate(blocks["gm_s"]):
        print("gm_code%02d_us = %.4f" % (c, g * 1e6))
    for n, p in blocks["lock"].items():
        kpd = trim.kpd_at(blocks["sampler"], n)
        print("band_n%d = %d" % (n, p["band"]))
        print("vctl_lock_n%d_v = %.4f" % (n, p["vctl_lock_v"]))
        print("kvco_n%d_ghz_per_v = %.4f" % (n, p["kvco_hz_per_v"] / 1e9))
        print("kvco_chord_ratio_n%d = %.4f" % (n, p["kvco_hz_per_v"] / p["chord_hz_per_v"]))
        print("kpd_kvco_n%d_ghz_per_rad = %.4f" % (n, kpd * p["kvco_hz_per_v"] / 1e9))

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

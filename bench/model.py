#!/usr/bin/env python3
"""putbackpll model bench."""
import json
import os
import re
import sys

import numpy as np
from scipy.interpolate import PchipInterpolator

# Import the model package before benchlib puts bench/ (and this file, model.py) first on the path
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import corner, trim  # noqa: E402
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib  # noqa: E402
import spicerun  # noqa: E402

RATIOS = (20, 22, 24, 26, 28)
SAMPLER_RATIOS = (20, 24, 28)       # the sampler's characteristic is measured at these
F_REF = 250e6
BANDS = 16
PRESET_MID = 0.50                   # pre_mid, a share of vdd
BAND_WINDOW_CYCLES = 64             # clk cycles of a band-search count
SLOPE_STEP = 0.02                   # V either side of the lock point for the local Kvco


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
            for p, f in zip(points, vcosweep.frequencies(ctx, points)):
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
    """Kpd and the characteristic at N = 20, 24 and 28, the ring at each N's lock point."""
    import sampler
    out = {}
    for n in SAMPLER_RATIOS:
        benchlib.progress("sampler: characteristic at N = %d" % n)
        c = sampler.characteristic(ctx, n, band=lock[n]["band"], vctl=lock[n]["vctl_lock_v"],
                                   with_b=True)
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


def main():
    ctx = benchlib.Context()
    benchlib.progress("model bench at %s, %.3f V, %g C, R x %g, C x %g"
                      % (ctx.corner, ctx.vdd, ctx.temp, ctx.res_scale, ctx.cap_scale))
    design = filter_design()
    blocks = {"corner": ctx.corner, "vdd": ctx.vdd, "temp": ctx.temp,
              "res_scale": ctx.res_scale, "cap_scale": ctx.cap_scale,
              "filter_design": design,
              "filter": {"r_ohm": design["rf"] * ctx.res_scale, "c1_f": design["c1"] * ctx.cap_scale,
                         "c2_f": design["c2"] * ctx.cap_scale}}

    # Measure the blocks
    blocks["lock"], blocks["oscillator_points"] = measure_oscillator(ctx)
    for n, p in blocks["lock"].items():
        benchlib.progress("N = %d: band %d, lock at %.4f V, Kvco %.3f GHz/V (chord %.3f)"
                          % (n, p["band"], p["vctl_lock_v"], p["kvco_hz_per_v"] / 1e9,
                             p["chord_hz_per_v"] / 1e9))
    blocks["gm_s"] = measure_pump(ctx)
    if os.environ.get("PUTBACKPLL_NOISE", "1") != "0":
        import noise as noise_decks
        blocks["noise"] = noise_decks.measure(ctx, blocks)
    blocks["sampler"] = measure_sampler(ctx, blocks["lock"])
    with open(os.path.join(ctx.dir, "blocks.json"), "w") as f:
        json.dump(blocks, f, indent=1, default=lambda x: x.tolist())
    benchlib.progress("blocks written to %s, wall %.0f s" % (os.path.join(ctx.dir, "blocks.json"),
                                                              ctx.wall()))

    # Print the blocks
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
    print("bench_wall_s = %.0f" % ctx.wall())


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimFailed, ValueError) as e:
        print("error: %s" % e, file=sys.stderr)
        sys.exit(1)

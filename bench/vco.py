#!/usr/bin/env python3
"""Oscillator bench."""
import argparse
import os
import sys
import time
import tomllib

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib  # noqa: E402
import spicerun  # noqa: E402
import vcosweep  # noqa: E402
from vcosweep import Step  # noqa: E402

BANDS = 16                  # code 15 is the slowest band
F_LOW, F_MID, F_HIGH = 5.0e9, 6.0e9, 7.0e9
CHORD = (0.30, 0.70)        # chord ends, share of vdd (pre_lo, pre_hi)
SLOPE_GRID = (0.30, 0.40, 0.50, 0.60, 0.70)     # slope grid inside the range, share of vdd
DRIFT_TEMPS = (-40.0, 25.0, 125.0)
DRIFT_SUPPLY = (0.95, 1.00, 1.05)
FIRST_COARSE = 0.6e-9       # settling of a fresh run to 1e-3
FIRST_FINE = 1.5e-9         # settling of a fresh run to 1e-4 (0.9 ns read the band at 7 GHz 1e-4 low)
DRIFT_WINDOW = 0.6e-9       # three periods at 5 GHz
DRIFT_SETTLE = 1.2e-9       # a fresh run at ss settles more slowly than at tt
DRIFT_TMAX = 2.6e-12        # 50 steps a cycle up to 7.7 GHz, the same in every drift run


# --- figures from tables of frequencies (Hz) ----------------------------------------------------

def clean(*arrays, least=2):
    """The arrays as float arrays of one length, at least LEAST long, finite and positive."""
    out = [np.asarray(a, dtype=float) for a in arrays]
    n = {a.shape for a in out}
    if len(n) != 1 or out[0].ndim != 1:
        raise ValueError("tables of unequal or wrong shape: %s" % sorted(n))
    if len(out[0]) < least:
        raise ValueError("%d entries, need at least %d" % (len(out[0]), least))
    for a in out:
        if not np.all(np.isfinite(a)) or np.any(a <= 0):
            raise ValueError("missing or garbled frequency in %s" % a)
    return out


def reaching(f_lo, f_hi, low=F_LOW, high=F_HIGH):
    """Bands whose range over the usable control range meets LOW to HIGH."""
    f_lo, f_hi = clean(f_lo, f_hi, least=1)
    top, bottom = np.maximum(f_lo, f_hi), np.minimum(f_lo, f_hi)
    return (top >= low) & (bottom <= high)


def overlap_pct(f_lo, f_mid, f_hi, low=F_LOW, high=F_HIGH):
    """Least overlap of adjacent bands (codes k and k + 1) that both reach LOW to HIGH, in % of
    the step between their frequencies at mid-range. Code k + 1 must be the slower."""
    f_lo, f_mid, f_hi = clean(f_lo, f_mid, f_hi)
    reach = reaching(f_lo, f_hi, low, high)
    worst = None
    for k in range(len(f_mid) - 1):
        if not (reach[k] and reach[k + 1]):
            continue
        step = f_mid[k] - f_mid[k + 1]
        if step <= 0:
            raise ValueError("band %d is not slower than band %d" % (k + 1, k))
        share = 100 * (max(f_lo[k + 1], f_hi[k + 1]) - min(f_lo[k], f_hi[k])) / step
        worst = share if worst is None else min(worst, share)
    if worst is None:
        raise ValueError("fewer than two adjacent bands reach %.1f to %.1f GHz"
                         % (low / 1e9, high / 1e9))
    return worst


def tuning(f_lo, f_mid, f_hi):
    """Per band tuning about mid-range, in %: (down, up)."""
    f_lo, f_mid, f_hi = clean(f_lo, f_mid, f_hi, least=1)
    return 100 * (1 - f_lo / f_mid), 100 * (f_hi / f_mid - 1)


def tuning_pct(f_lo, f_mid, f_hi, low=F_LOW, high=F_HIGH):
    """Least tuning, the smaller of up and down, over the bands that reach LOW to HIGH."""
    down, up = tuning(f_lo, f_mid, f_hi)
    reach = reaching(f_lo, f_hi, low, high)
    if not reach.any():
        raise ValueError("no band reaches %.1f to %.1f GHz" % (low / 1e9, high / 1e9))
    return float(np.min(np.minimum(down, up)[reach]))


def band_steps_pct(f_mid):
    """Step from each band to the next faster one (code k + 1 to k), in % of the slower."""
    (f_mid,) = clean(f_mid)
    return 100 * (f_mid[:-1] / f_mid[1:] - 1)


def holding(f_mid, target):
    """The band whose mid-range frequency is nearest TARGET (the band search's choice)."""
    (f_mid,) = clean(f_mid, least=1)
    return int(np.argmin(abs(f_mid - target)))


def local_kvco(v, f):
    """Local slope df/dv (Hz/V) at each control voltage, second order on an uneven grid."""
    v, f = clean(v, f, least=3)
    if np.any(np.diff(v) <= 0):
        raise ValueError("control voltages not rising: %s" % v)
    return np.gradient(f, v, edge_order=2)


def chord_kvco(v, f, vdd, ends=CHORD):
    """Slope of the chord from ENDS[0] * vdd to ENDS[1] * vdd (grid points or interpolated)."""
    v, f = clean(v, f, least=2)
    a, b = ends[0] * vdd, ends[1] * vdd
    if a < v[0] - 1e-9 or b > v[-1] + 1e-9:
        raise ValueError("chord ends %.3f and %.3f V outside the grid" % (a, b))
    return (np.interp(b, v, f) - np.interp(a, v, f)) / (b - a)


def chord_error_pct(v, f, vdd, ends=CHORD):
    """Largest |local Kvco / chord - 1| over the grid, in %."""
    chord = chord_kvco(v, f, vdd, ends)
    if chord <= 0:
        raise ValueError("the frequency does not rise along the chord")
    return float(100 * np.max(abs(local_kvco(v, f) / chord - 1)))


def slope_at(v, f, target):
    """Local Kvco (Hz/V) where the band runs at TARGET, and that control voltage."""
    local = local_kvco(v, f)
    v, f = clean(v, f, least=3)
    if np.any(np.diff(f) <= 0):
        raise ValueError("the frequency does not rise with the control voltage")
    if not f[0] <= target <= f[-1]:
        raise ValueError("%.3f GHz outside the band's %.3f to %.3f GHz"
                         % (target / 1e9, f[0] / 1e9, f[-1] / 1e9))
    vt = float(np.interp(target, f, v))
    return float(np.interp(vt, v, local)), vt


def drift_pct(table, reference):
    """Largest deviation of a table of frequencies from REFERENCE, in %."""
    t = np.asarray(table, dtype=float).ravel()
    if t.size < 2 or not np.all(np.isfinite(t)) or np.any(t <= 0):
        raise ValueError("missing or garbled drift table %s" % t)
    if not np.isfinite(reference) or reference <= 0:
        raise ValueError("garbled reference %r" % reference)
    return float(100 * np.max(abs(t / reference - 1)))


# --- runs -----------------------------------------------------------------------------------

def period_guess(band):
    """A long guess of a band's period before any run: 114 ps at code 0, 6.5 % a code."""
    return 114e-12 * 1.065 ** band


def tmax_for(f_fast):
    """Largest step for a run whose fastest ring runs near F_FAST: 50 steps a cycle with 10 %
    to spare, at most 3.3 ps, rounded down to 0.05 ps so that like runs get like steps."""
    t = min(3.3e-12, 1 / (55 * f_fast))
    return np.floor(t / 0.05e-12) * 0.05e-12


# The ring settles after a band step with a time constant of about 105 ps (vco bias nodes); a
# 17 % jump is still 1.3 % off 0.35 ns after the step, a 5.5 % jump 0.02 %. A step that flips a
# high band bit (7 to 8 flips all four) disturbs the ring for a few more periods while the band
# lines slew, so each flipped bit above b0 adds 1.2 periods.
def band_settle(previous, band, period):
    """Extra settling for the band lines after a step from band PREVIOUS to BAND."""
    flipped = previous ^ band
    return 1.2 * period * (flipped.bit_length() - 1) if flipped else 0.0


def coarse(band, vctl, period, first, previous=None):
    """A step measured to about 1e-3 after a step of one band."""
    settle = FIRST_COARSE if first else (1.3 * period + 50e-12
                                        + band_settle(previous, band, period))
    return Step(band, vctl, settle, 3.3 * period, min_periods=2, tolerance=1e-3)


def fine(band, vctl, period, first, jump=0.06, previous=None):
    """A step measured to about 1e-4 after a frequency JUMP (relative): two periods counted."""
    if first:
        settle = FIRST_FINE
    else:
        settle = 0.35e-9 + 105e-12 * np.log(max(1.0, 0.075 * jump / 1e-4))
        settle = max(settle, 3 * period) + band_settle(previous, band, period)
    return Step(band, vctl, settle, 3.3 * period, min_periods=2, tolerance=1e-4)


def level_run(ctx, name, vctl, bands, periods, fine_bands=(), f_fast=None):
    """One run at VCTL through BANDS in turn; returns {band: Hz}. PERIODS are long guesses; a
    window they leave short or unsettled is run again once with longer steps."""
    tmax = vcosweep.TMAX if f_fast is None else tmax_for(f_fast)
    for scale in (1.0, 1.6):
        steps = []
        for k, b in enumerate(bands):
            p = scale * periods[b]
            prev = bands[k - 1] if k else None
            if b in fine_bands:
                jump = abs(periods[prev] / periods[b] - 1) if k else 0.0
                steps.append(fine(b, vctl, p, k == 0, jump, prev))
            else:
                steps.append(coarse(b, vctl, p, k == 0, prev))
        try:
            t0 = time.time()
            f = vcosweep.run_steps(ctx, steps, name=name, tmax=tmax)
            benchlib.progress("%s: %d bands at %.4f V, %.2f ns in steps of %.2f ps, %.0f s"
                              % (name, len(bands), vctl, 1e9 * sum(x.settle + x.window
                                                                   for x in steps),
                                 1e12 * tmax, time.time() - t0))
            return dict(zip(bands, f))
        except spicerun.SimFailed as e:
            if not any(k in str(e) for k in ("whole ring periods", "not settled")) or scale > 1:
                raise
            benchlib.progress("%s: %s; run again with longer steps" % (name, e))


def corner_own(ctx):
    """The corner's own temperature, from the locked limits, and whether this run is at the
    corner's own conditions (temperature, supply, resistor and capacitor scales)."""
    path = os.path.join(benchlib.ROOT, "signoff", "putbackpll.limits.toml")
    with open(path, "rb") as f:
        corners = tomllib.load(f)["corner"]
    for c in corners:
        if c["name"] == ctx.corner:
            params = c.get("params", {})
            own = (abs(ctx.temp - c["temp"]) < 1e-9 and abs(ctx.vdd - c["vdd"]) < 1e-9
                   and abs(ctx.res_scale - params.get("res_scale", 1.0)) < 1e-9
                   and abs(ctx.cap_scale - params.get("cap_scale", 1.0)) < 1e-9)
            return float(c["temp"]), own
    raise spicerun.SimFailed("corner %s not in %s" % (ctx.corner, path))


def arguments():
    """Options for the wireload bench; sign-off runs the defaults."""
    parser = argparse.ArgumentParser(description="putbackpll oscillator bench")
    parser.add_argument("--own-temperature", action="store_true",
                        help="skip the drift runs, which run at -40, 25 and 125 C, and print no "
                             "drift figures")
    return parser.parse_args()


def main():
    args = arguments()
    try:
        ctx = benchlib.Context()
        vdd, temp = ctx.vdd, ctx.temp
        lo, hi = vcosweep.usable(vdd)
        mid = 0.5 * vdd
        home, home_run = corner_own(ctx)
        print("temp_c = %g" % temp)
        print("vdd_v = %g" % vdd)
        print("res_scale = %g" % ctx.res_scale)
        print("cap_scale = %g" % ctx.cap_scale)
        bands = list(range(BANDS))

        # sweep every band at mid-range
        benchlib.progress("mid-range run, %d bands at %.4f V" % (BANDS, mid))
        guess = {b: period_guess(b) for b in bands}
        f_mid = level_run(ctx, "sweep_mid", mid, bands, guess)
        f_mid_a = np.array([f_mid[b] for b in bands])
        picks = {x: holding(f_mid_a, x) for x in (F_LOW, F_MID, F_HIGH)}
        chord_bands = sorted(set(picks.values()))
        benchlib.progress("bands at 5, 6 and 7 GHz: %d, %d, %d"
                          % (picks[F_LOW], picks[F_MID], picks[F_HIGH]))

        # sweep the range ends; run the chord bands over the slope grid with one step size, so
        # that the step's small bias in frequency is the same at every point of a curve
        period = {b: 1 / f_mid[b] for b in bands}
        slow = {b: p / 0.8 for b, p in period.items()}
        fast = max(f_mid.values())
        chord_fast = 1.2 * max(f_mid[b] for b in chord_bands)
        grid_v = np.array([lo] + [s * vdd for s in SLOPE_GRID] + [hi])
        runs = [("sweep_lo", lo, bands, slow, (), fast),
                ("sweep_hi", hi, bands, period, (), 1.2 * fast)]
        # Run the slope grid and the drift at the corner's own conditions only: the rows that
        # read them run there, and the other temperatures and the crossings need only the sweeps.
        for v in grid_v if home_run else ():
            runs.append(("chord_%03d" % round(1000 * v), v, chord_bands,
                         period if v >= mid else slow, chord_bands, chord_fast))
        benchlib.progress("%d runs: the range ends and the slope grid" % len(runs))
        got = benchlib.run_all(lambda r: level_run(ctx, *r), runs)
        f_lo = np.array([got[0][b] for b in bands])
        f_hi = np.array([got[1][b] for b in bands])
        curves = {b: np.array([g[b] for g in got[2:]]) for b in chord_bands}

        if not home_run:
            report_sweeps(vdd, lo, hi, mid, f_lo, f_mid_a, f_hi)
            print("note: the slope grid and the drift run at the corner's own conditions "
                  "(%g C, its supply, R and C)" % home)
            print("bench_wall_s = %.0f" % ctx.wall())
            return 0
        if args.own_temperature:
            report(vdd, lo, hi, mid, f_lo, f_mid_a, f_hi, grid_v, curves, picks)
            print("note: no drift runs (--own-temperature)")
            print("bench_wall_s = %.0f" % ctx.wall())
            return 0

        # drift of a fixed band and control voltage over temperature and supply
        drift_band, drift_vctl = drift_point(ctx, home, f_mid, mid)
        grid = [(t, s) for t in DRIFT_TEMPS for s in DRIFT_SUPPLY]
        benchlib.progress("drift: band %d at %.4f V, %d runs" % (drift_band, drift_vctl,
                                                                 len(grid)))
        drift_f = benchlib.run_all(
            lambda ts: vcosweep.frequencies(ctx, [(drift_band, drift_vctl)], temp=ts[0],
                                            vdd=ts[1] * vdd, settle=DRIFT_SETTLE,
                                            window=DRIFT_WINDOW, tmax=DRIFT_TMAX)[0], grid)
        if (home, 1.0) not in grid:
            raise spicerun.SimFailed("corner temperature %g C not in the drift grid" % home)
        reference = drift_f[grid.index((home, 1.0))]

        report(vdd, lo, hi, mid, f_lo, f_mid_a, f_hi, grid_v, curves, picks)
        report_drift(drift_band, drift_vctl, grid, drift_f, reference)
    except (spicerun.SimFailed, ValueError) as e:
        print("vco bench failed: %s" % e)
        return 1
    print("bench_wall_s = %.0f" % ctx.wall())
    return 0


def drift_point(ctx, home, f_mid, vmid):
    """The band nearest 6 GHz at mid-range at the corner's own temperature, and mid-range.
    Away from that temperature the nearest bands are run there first."""
    if abs(ctx.temp - home) < 1e-9:
        return holding(np.array([f_mid[b] for b in range(BANDS)]), F_MID), vmid
    near = sorted(range(BANDS), key=lambda b: abs(f_mid[b] - F_MID))[:5]
    near = sorted(near)
    benchlib.progress("drift band: %d bands at %g C" % (len(near), home))
    period = {b: 1 / f_mid[b] / 0.85 for b in near}
    for scale in (1.0, 1.6):
        steps = [coarse(b, vmid, scale * period[b], k == 0, near[k - 1] if k else None)
                 for k, b in enumerate(near)]
        try:
            f = vcosweep.run_steps(ctx, steps, temp=home, name="drift_band",
                                   tmax=tmax_for(max(f_mid[b] for b in near) / 0.85))
            break
        except spicerun.SimFailed as e:
            if not any(k in str(e) for k in ("whole ring periods", "not settled")) \
                    or scale > 1:
                raise
    best = near[int(np.argmin(abs(np.array(f) - F_MID)))]
    if best in (min(near), max(near)) and best not in (0, BANDS - 1):
        raise spicerun.SimFailed("drift band %d at the edge of the bands run at %g C"
                                 % (best, home))
    return best, vmid


def report_sweeps(vdd, lo, hi, mid, f_lo, f_mid, f_hi):
    """The band table and the figures of the three sweeps: range, overlap, tuning, steps."""
    g = 1e9
    down, up = tuning(f_lo, f_mid, f_hi)
    reach = reaching(f_lo, f_hi)
    steps = band_steps_pct(f_mid)
    print("band   f(%.3f V)  f(%.3f V)  f(%.3f V)   down %%    up %%   step %%  reaches 5-7"
          % (lo, mid, hi))
    for b in range(BANDS):
        print("%4d   %9.4f  %9.4f  %9.4f   %6.2f  %6.2f  %6s  %s"
              % (b, f_lo[b] / g, f_mid[b] / g, f_hi[b] / g, down[b], up[b],
                 "%.2f" % steps[b] if b < BANDS - 1 else "", "yes" if reach[b] else "no"))
    print("fmin_ghz = %.4f" % (min(f_lo.min(), f_mid.min(), f_hi.min()) / g))
    print("fmax_ghz = %.4f" % (max(f_lo.max(), f_mid.max(), f_hi.max()) / g))
    print("overlap_pct = %.2f" % overlap_pct(f_lo, f_mid, f_hi))
    print("tuning_pct = %.2f" % tuning_pct(f_lo, f_mid, f_hi))
    print("band_step_max_pct = %.2f" % steps.max())
    print("band_step_min_pct = %.2f" % steps.min())


def report(vdd, lo, hi, mid, f_lo, f_mid, f_hi, grid_v, curves, picks):
    g = 1e9
    report_sweeps(vdd, lo, hi, mid, f_lo, f_mid, f_hi)
    # local Kvco against the chord in the bands at 5, 6 and 7 GHz
    print("slope grid, V: %s" % " ".join("%.4f" % v for v in grid_v))
    worst = 0.0
    for b, f in sorted(curves.items()):
        err = chord_error_pct(grid_v, f, vdd)
        worst = max(worst, err)
        print("band %2d GHz: %s  local GHz/V: %s  chord %.3f GHz/V  error %.2f %%"
              % (b, " ".join("%.4f" % (x / g) for x in f),
                 " ".join("%.3f" % (x / g) for x in local_kvco(grid_v, f)),
                 chord_kvco(grid_v, f, vdd) / g, err))
    print("kvco_chord_err_pct = %.2f" % worst)
    for x, label in ((F_LOW, "5g"), (F_MID, "6g"), (F_HIGH, "7g")):
        b = picks[x]
        k, vt = slope_at(grid_v, curves[b], x)
        print("band_%s = %d" % (label, b))
        print("vctl_%s_v = %.4f" % (label, vt))
        print("kvco_%s_ghz_per_v = %.4f" % (label, k / g))


def report_drift(drift_band, drift_vctl, grid, drift_f, reference):
    g = 1e9
    print("drift_band = %d" % drift_band)
    print("drift_vctl_v = %.4f" % drift_vctl)
    for (t, s), f in zip(grid, drift_f):
        print("drift point %5.0f C  vdd x%.2f: %.5f GHz  %+.3f %%"
              % (t, s, f / g, 100 * (f / reference - 1)))
    print("drift_pct = %.3f" % drift_pct(drift_f, reference))


if __name__ == "__main__":
    sys.exit(main())

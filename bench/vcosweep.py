"""Oscillator runs on the loads in use."""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib  # noqa: E402
import spicerun  # noqa: E402

OSC = os.path.join(benchlib.ROOT, "bench", "osc.sp")

# Reference and dividers as in use
FREF = 250e6
TREF = 1 / FREF
T_FIRST = 0.5e-9            # first reference edge
REF_EDGE = 50e-12           # reference source edges, 0 to 100 %
REF_RS = 200                # reference source resistance, Ohm (an ideal R: spreads)
R_CODE = 2                  # divn divides by 10 + r: N = 24

# Step and run lengths
TMAX = 1.6e-12              # largest step: 50 steps a cycle up to 12.5 GHz
EDGE = 10e-12               # control and band steps inside a run
HEADROOM = 0.18             # usable control range ends, V from each rail
# A fresh run settles to 1e-4 in about 0.9 ns (the vco's bias nodes, time constant ~115 ps at
# tt); div2 loads p0 on alternate cycles, so a fine window counts an even number of periods.
SETTLE = 1.0e-9             # standalone run: settling before the window
WINDOW = 0.9e-9             # standalone run: at least two periods down to 3.3 GHz


def usable(vdd):
    """Usable control range at supply VDD (design review R3)."""
    return (HEADROOM, vdd - HEADROOM)


def window_frequency(crossings, start, stop, min_periods=2, tolerance=None):
    """Mean frequency over the rising crossings inside (start, stop): an even number of whole
    periods, at least MIN_PERIODS (one is taken alone). With a TOLERANCE (relative), the two
    halves of the counted periods must agree within three times it, so that a ring still
    settling fails rather than reads wrong."""
    c = np.asarray(crossings, dtype=float)
    inside = c[(c >= start) & (c <= stop)]
    n = len(inside) - 1
    if n < max(1, min_periods):
        raise spicerun.SimFailed("%d whole ring periods between %.3f and %.3f ns (need %d)"
                                 % (max(n, 0), start * 1e9, stop * 1e9, min_periods))
    if n >= 2:
        n -= n % 2
    f = n / (inside[n] - inside[0])
    if tolerance is not None and n >= 2:
        h = n // 2
        first, second = h / (inside[h] - inside[0]), h / (inside[n] - inside[h])
        if abs(first / second - 1) > 3 * tolerance:
            raise spicerun.SimFailed("not settled at %.3f ns: %.5f GHz, then %.5f GHz"
                                     % (start * 1e9, first / 1e9, second / 1e9))
    return f


def bit_pwl(values, times, edge=EDGE):
    """PWL text for a source that holds values[k] from times[k] on, with linear edges."""
    pts = [(0.0, values[0])]
    for t, a, b in zip(times[1:], values[:-1], values[1:]):
        if b != a:
            pts += [(t, a), (t + edge, b)]
    return "PWL(" + " ".join("%.6e %.6g" % p for p in pts) + ")"


def replace_source(text, name, value):
    """TEXT with the value of the independent source NAME replaced."""
    pattern = re.compile(r"^(%s\s+\S+\s+\S+)\s+.*$" % re.escape(name), re.M | re.I)
    out, n = pattern.subn(lambda m: "%s %s" % (m.group(1), value), text)
    if n != 1:
        raise spicerun.SimFailed("bench/osc.sp: %d sources named %s, expected one" % (n, name))
    return out


class Step:
    """One stretch of a run: BAND and VCTL held for SETTLE then WINDOW seconds."""

    def __init__(self, band, vctl, settle, window, min_periods=2, tolerance=1e-4):
        if not 0 <= band <= 15:
            raise ValueError("band %r out of range" % (band,))
        self.band, self.vctl = int(band), float(vctl)
        self.settle, self.window, self.min_periods = settle, window, min_periods
        self.tolerance = tolerance


def run_steps(ctx, steps, temp=None, vdd=None, name="osc", tmax=TMAX):
    """One oscillator run through STEPS (bands and control voltages held in turn) on the loads in
    use; TEMP and VDD override the corner's. Returns the ring frequency of each step in Hz."""
    supply = ctx.vdd if vdd is None else vdd
    starts = np.cumsum([0.0] + [s.settle + s.window for s in steps])
    tstop = float(starts[-1])
    # sources of bench/osc.sp held in turn
    osc = open(OSC).read()
    osc = replace_source(osc, "Vtune", bit_pwl([s.vctl for s in steps], starts))
    for k in range(4):
        levels = [supply * ((s.band >> k) & 1) for s in steps]
        osc = replace_source(osc, "Vb%d" % k, bit_pwl(levels, starts))
    # override after the header: the last .temp and .param vdd win, checked below
    extra = []
    if temp is not None:
        extra.append(".temp %g" % temp)
    if vdd is not None:
        extra.append(".param vdd=%g" % vdd)
    params = {"vtune": "%.6f" % steps[0].vctl}
    for k, b in enumerate(benchlib.bits(steps[0].band, 4)):
        params["bb%d" % k] = b
    for k, b in enumerate(benchlib.bits(R_CODE, 3)):
        params["rr%d" % k] = b
    body = "\n".join([
        osc,
        "* reference through its source resistance",
        "Vref refsrc 0 %s" % spicerun.pwl_clock(TREF, T_FIRST, tstop, supply, REF_EDGE),
        "Rref refsrc refin {%d*res_scale}" % REF_RS,
        "* temperature as simulated",
        "Btemp tsense 0 V=temper",
        ".ic v(p0)=0 v(p1)=%g" % supply])
    title = "oscillator run, %d steps from band %d at %.4f V" % (len(steps), steps[0].band,
                                                                steps[0].vctl)
    text = ctx.deck(title, body, tstop=tstop, tmax=tmax, saves=["v(p0)", "v(vdd)", "v(tsense)"],
                    name=name, params=params, header_extra="\n".join(extra))
    d = ctx.run(name, text, tstop)
    # check the temperature and supply the run was meant to have
    want_t = ctx.temp if temp is None else temp
    got_t, got_v = float(d["v(tsense)"][-1]), float(d["v(vdd)"][-1])
    if abs(got_t - want_t) > 1e-6 or abs(got_v - supply) > 1e-6:
        raise spicerun.SimFailed("%s ran at %.4g C and %.4g V, not %.4g C and %.4g V"
                                 % (name, got_t, got_v, want_t, supply))
    c = spicerun.crossings(d["time"], d["v(p0)"], supply / 2)
    out = []
    for s, t0 in zip(steps, starts):
        try:
            f = window_frequency(c, t0 + s.settle, t0 + s.settle + s.window, s.min_periods,
                                 s.tolerance)
        except spicerun.SimFailed as e:
            raise spicerun.SimFailed("%s, band %d at %.4f V: %s" % (name, s.band, s.vctl, e))
        if f * tmax > 1 / 50:
            raise TooFewSteps("%s: %.3f GHz has fewer than 50 steps a cycle" % (name, f / 1e9))
        out.append(f)
    return out


class TooFewSteps(spicerun.SimFailed):
    """A ring ran faster than the largest step allows for 50 steps a cycle."""


def point_name(band, vctl, temp, vdd):
    name = "osc_b%02d_v%04d" % (band, round(vctl * 1e4))
    if temp is not None:
        name += "_t%d" % round(temp)
    if vdd is not None:
        name += "_s%04d" % round(vdd * 1e4)
    return name.replace("-", "m")


def frequencies(ctx, points, temp=None, vdd=None, settle=SETTLE, window=WINDOW, tmax=TMAX):
    """Ring frequencies in Hz for POINTS [(band, vctl), ...], one oscillator run a point, a few
    side by side; TEMP and VDD override the corner's (drift runs). A run still settling at the
    window is run again once with 0.8 ns more settling. A TMAX coarser than the default that
    leaves a ring fewer than 50 steps a cycle runs that point again at the default."""
    def settled(point, step):
        band, vctl = point
        name = point_name(band, vctl, temp, vdd)
        for wait in (settle, settle + 0.8e-9):
            try:
                return run_steps(ctx, [Step(band, vctl, wait, window)], temp, vdd, name, step)[0]
            except spicerun.SimFailed as e:
                if "not settled" not in str(e) or wait > settle:
                    raise
                benchlib.progress("%s; run again with %.1f ns of settling"
                                  % (e, 1e9 * (settle + 0.8e-9)))

    def one(point):
        try:
            return settled(point, tmax)
        except TooFewSteps as e:
            if tmax <= TMAX:
                raise
            benchlib.progress("%s; run again at %.1f ps" % (e, TMAX * 1e12))
            return settled(point, TMAX)
    return benchlib.run_all(one, list(points))

#!/usr/bin/env python3
"""putbackpll pump bench: the transconductance pump and the helper's leakage, at one corner.

Run by signoff as a command bench (main: static decks and one step), or imported by the model bench
(gm_per_code, pump_curve). The static decks hold pump instances at their operating point, pair A
held on (ck high) or pair B, the held inputs from ideal sources about vdd/2, out held by a source,
and an ideal copy of the bias block's current into ib. The transient decks hold the bias block,
refbuf driven from a 250 MHz source through its source resistance with finite edges, and pump
instances, one a code; each p input tracks a 6 GHz wave while its clock is low, as the sampler's
tap does, and the figures are mean currents over whole reference periods.

    gm_per_code(ctx, vout)       16 Gm values in S, from held differences of both signs
    static_gm(ctx, code, vout, temp)  Gm at a code from static decks, at any temperature
    offset_current(ctx, vout)    current into out at zero held difference, code 8, in A
    helper_leak(ctx, vout)       current into out from the pfd with en = 0, in A
    helper_charges(ctx, vout)    the helper's charge a cycle against fb's offset from refd, en = 1
    mismatch_offsets(ctx, vout)  each seed's offset with A's pair on and with B's, static decks
    device_sensitivity(ctx, vout)  each device's share of the offset, one device at +1 sigma
    pump_curve(ctx)              the mean current against the held difference out to the rails
    step_response(ctx)           the lag of the output current after a step of the held difference

With --sensitivity it prints each device's share and the sigma that the shares predict, and with
--transient it runs every code, the offset, the power down and the helper in transient decks.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib  # noqa: E402
import spicerun  # noqa: E402

CODES = 16
NOMINAL_CODE = 8
FREF = 250e6
TREF = 1 / FREF
T_FIRST = 0.2e-9            # first reference edge
REF_EDGE = 50e-12           # reference source edges (0 to 100 %)
REF_RS = 200                # reference source resistance, Ohm (an ideal R: spreads)
REF_C = "5f"                # reference input's pad and trace; without it refin is stiff and trap fails
SETTLE = 0.3e-9             # from the first reference edge to the window (settled within 0.2 %)
MEAN_PERIODS = 1            # reference periods averaged
TMAX = 3e-12                # largest time step: the 200 Ohm source node rings at larger steps
VD = 0.02                   # held difference for Gm, each sign
TRACK_AMPLITUDE = 0.15      # tap wave on a p input while its clock is low (0.3 V peak to peak)
TRACK_FREQUENCY = 6e9
FILTER_R = 8e3              # loop filter R before spread
RSHUNT = "1e10"             # shunt from every node, in place of the solver sets' 1 GOhm (see _analysis)
PUMP_PORTS = "vap van vbp vbn ck ckb g0 g1 g2 g3 ib out pd vdd vss"


# --- fits: plain functions on arrays ---------------------------------------------------------------
def _finite(name, *arrays):
    for a in arrays:
        a = np.asarray(a, dtype=float)
        if a.size == 0 or not np.all(np.isfinite(a)):
            raise ValueError("%s: empty or non-finite input" % name)


def mean_over(t, i, t_start, t_stop):
    """Time average of i over [t_start, t_stop], trapezoidal on the simulator's own points."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    _finite("mean_over", t, i)
    if t.shape != i.shape or t.ndim != 1:
        raise ValueError("mean_over: time and current differ in shape")
    if np.any(np.diff(t) < 0):
        raise ValueError("mean_over: time is not monotonic")
    if not t[0] <= t_start < t_stop <= t[-1] * (1 + 1e-9):
        raise ValueError("mean_over: window %.4g..%.4g s outside the data" % (t_start, t_stop))
    grid = np.concatenate(([t_start], t[(t > t_start) & (t < t_stop)], [t_stop]))
    values = np.interp(grid, t, i)
    return float(np.trapezoid(values, grid) / (t_stop - t_start))


def gm_from_pair(i_plus, i_minus, vd):
    """Gm from the mean currents at held differences +vd and -vd; a common offset cancels."""
    i_plus = np.asarray(i_plus, dtype=float)
    i_minus = np.asarray(i_minus, dtype=float)
    _finite("gm_from_pair", i_plus, i_minus)
    if i_plus.shape != i_minus.shape:
        raise ValueError("gm_from_pair: the two signs differ in shape")
    if not np.isfinite(vd) or vd <= 0:
        raise ValueError("gm_from_pair: held difference must be positive")
    return (i_plus - i_minus) / (2 * vd)


def step_ratios(gm):
    """Ratios of adjacent codes' Gm; raises unless every Gm is positive."""
    gm = np.asarray(gm, dtype=float)
    _finite("step_ratios", gm)
    if gm.ndim != 1 or gm.size < 2:
        raise ValueError("step_ratios: need a list of at least two Gm values")
    if np.any(gm <= 0):
        raise ValueError("step_ratios: Gm not positive (sign swapped or pump dead)")
    return gm[1:] / gm[:-1]


def span(gm):
    """Ratio of the largest code's Gm to the smallest's."""
    gm = np.asarray(gm, dtype=float)
    step_ratios(gm)
    return float(gm[-1] / gm[0])


CURVE_DIP = 0.02            # largest fall of a curve between two held differences, of its largest
CURVE_RATIO_DV = 0.05       # held difference at which the curve's ratio to its slope is printed
CURVE_SHARE = 0.9           # share of the end current that counts as saturated


def _curve_input(name, dv, current):
    """DV and CURRENT as checked arrays, and the index of the zero held difference."""
    dv = np.asarray(dv, dtype=float)
    current = np.asarray(current, dtype=float)
    _finite(name, dv, current)
    if dv.ndim != 1 or dv.shape != current.shape:
        raise ValueError("%s: held differences and currents differ in shape" % name)
    if np.any(np.diff(dv) <= 0):
        raise ValueError("%s: held differences not rising" % name)
    zero = np.nonzero(dv == 0)[0]
    if zero.size != 1 or zero[0] < 2 or zero[0] > dv.size - 3:
        raise ValueError("%s: need a zero held difference and two of each sign" % name)
    return dv, current, int(zero[0])


def slope_at_zero(dv, current):
    """Gm at zero held difference in S: the slope between the two points either side of zero,
    which cancels the offset as gm_from_pair does."""
    dv, current, k = _curve_input("slope_at_zero", dv, current)
    return float((current[k + 1] - current[k - 1]) / (dv[k + 1] - dv[k - 1]))


def pump_shape(dv, current, dip=CURVE_DIP):
    """The pump's large-signal shape from its mean current CURRENT at held differences DV (rising,
    zero among them): s = (I - I(0)) / Gm0 in V, Gm0 the slope at zero, so that s has a slope of
    one there. The offset I(0) / Gm0 is taken out and returned beside it, and the asymmetry is the
    largest |s(x) + s(-x)| over the largest |s|. Raises unless the current rises with the held
    difference (a fall of up to DIP of its largest passes) and takes its sign.
    Returns {"dv_v", "shape_v", "gm0_s", "offset_v", "asymmetry"}."""
    dv, current, k = _curve_input("pump_shape", dv, current)
    gm0 = slope_at_zero(dv, current)
    if not gm0 > 0:
        raise ValueError("pump_shape: slope at zero %.3g S not positive (sign swapped or pump "
                         "dead)" % gm0)
    shape = (current - current[k]) / gm0
    largest = float(np.max(np.abs(shape)))
    # Check the curve rises, within DIP
    falls = shape[:-1] - shape[1:]
    j = int(np.argmax(falls))
    if falls[j] > dip * largest:
        raise ValueError("pump_shape: the current falls by %.1f %% of its largest from %+.1f to "
                         "%+.1f mV" % (100 * falls[j] / largest, dv[j] * 1e3, dv[j + 1] * 1e3))
    if np.any(shape[dv > 0] <= 0) or np.any(shape[dv < 0] >= 0):
        raise ValueError("pump_shape: current of the wrong sign for its held difference")
    # Compare each side with the other mirrored, where both are measured
    inside = (-dv >= dv[0]) & (-dv <= dv[-1])
    mirrored = np.interp(-dv[inside], dv, shape)
    asymmetry = float(np.max(np.abs(shape[inside] + mirrored)) / largest)
    return {"dv_v": dv.tolist(), "shape_v": shape.tolist(), "gm0_s": gm0,
            "offset_v": float(current[k] / gm0), "asymmetry": asymmetry}


def _saturation(x, s, share):
    """Held difference on one side (X rising from zero) where S first reaches SHARE of its end."""
    target = share * s[-1]
    j = int(np.nonzero(s >= target)[0][0])
    if j == 0:
        return float(x[0])
    return float(x[j - 1] + (target - s[j - 1]) * (x[j] - x[j - 1]) / (s[j] - s[j - 1]))


def curve_figures(dv, shape, at=CURVE_RATIO_DV, share=CURVE_SHARE):
    """Figures of a shape s(dv) in V with a slope of one at zero, each side and the worst, as
    [(name, value)]: the ratio s / dv at +-AT and at either end (1 for a linear pump, less where
    it saturates), the end in mV, and the held difference in mV where s reaches SHARE of its end
    value."""
    dv, shape, k = _curve_input("curve_figures", dv, shape)
    if not (dv[0] <= -at and at <= dv[-1] and 0 < share < 1):
        raise ValueError("curve_figures: %.0f mV lies outside the curve" % (at * 1e3))
    if np.any(shape[dv > 0] <= 0) or np.any(shape[dv < 0] >= 0):
        raise ValueError("curve_figures: shape of the wrong sign for its held difference")
    sides = {"plus": (dv[k:], shape[k:]), "minus": (-dv[k::-1], -shape[k::-1])}
    out, ratios, ends, saturations = [], [], [], []
    for side, (x, s) in sides.items():
        ratio = float(np.interp(at, x, s) / at)
        end = float(s[-1] / x[-1])
        saturation = _saturation(x, s, share)
        out += [("ratio_%.0fmv_%s" % (at * 1e3, side), ratio), ("ratio_end_%s" % side, end),
                ("end_%s_mv" % side, float(x[-1] * 1e3)),
                ("saturation_%s_mv" % side, saturation * 1e3)]
        ratios.append(ratio)
        ends.append(end)
        saturations.append(saturation)
    out += [("ratio_%.0fmv_min" % (at * 1e3), min(ratios)), ("ratio_end_min", min(ends)),
            ("saturation_max_mv", max(saturations) * 1e3)]
    return out


def step_delay(t, current, t_step):
    """Mean delay and 63 % time in s of a step response CURRENT(t) whose input stepped at T_STEP:
    the mean delay is the integral of (1 - f) after the step, f the response normalised from its
    mean before the step (0) to its last tenth (1), which is the lag that the response adds to a
    loop at frequencies well below its poles; the 63 % time is the last time f is below 0.632."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(current, dtype=float)
    _finite("step_delay", t, i)
    if t.shape != i.shape or t.ndim != 1 or np.any(np.diff(t) < 0):
        raise ValueError("step_delay: time and current differ in shape or time falls")
    before = (t < t_step) & (t >= t_step / 2)
    tail = t >= t[-1] - (t[-1] - t_step) / 10
    if not (t[0] < t_step < t[-1]) or before.sum() < 2 or tail.sum() < 2:
        raise ValueError("step_delay: the step lies outside the data")
    i0, i1 = float(np.mean(i[before])), float(np.mean(i[tail]))
    if i1 - i0 <= 0:
        raise ValueError("step_delay: the response does not rise (sign swapped or pump dead)")
    f = (i - i0) / (i1 - i0)
    after = t >= t_step
    mean = float(np.trapezoid(1 - f[after], t[after]))
    below = np.nonzero((f < 0.632) & after)[0]
    t63 = float(t[below[-1]] - t_step) if below.size else 0.0
    return mean, t63


# --- decks ---------------------------------------------------------------------------------------
def _window():
    t0 = T_FIRST + SETTLE
    return t0, t0 + MEAN_PERIODS * TREF


def _stop():
    return _window()[1]


def _common(ctx, tstop, first=T_FIRST):
    """Supply, reference source, refbuf and bias with its outputs into consumer diodes."""
    pwl = spicerun.pwl_clock(TREF, first, tstop, ctx.vdd, REF_EDGE)
    return "\n".join([
        "Vdd vdd 0 {vdd}",
        "Vlo lo 0 0",
        "Vhi hi 0 {vdd}",
        "Vref refsrc 0 %s" % pwl,
        "Rref refsrc refin {%d*res_scale}" % REF_RS,
        "Cref refin 0 {%s*cap_scale}" % REF_C,
        "Xrefbuf refin ck ckb clk lo vdd 0 refbuf",
        "Xbias lo ib_sspd ib_cp ib_pfd ib_vco vdd 0 bias",
        "* bias outputs into their consumers' diodes; the cp and pfd copies are read through sources",
        "Nd_sspd ib_sspd ib_sspd 0 0 nmos_rvt l=40n nfin=2",
        "Nd_vco ib_vco ib_vco 0 0 nmos_rvt l=40n nfin=2",
        "Vib_cp ib_cp ibd_cp 0",
        "Nd_cp ibd_cp ibd_cp 0 0 nmos_rvt l=40n nfin=2",
        "Vib_pfd ib_pfd ibd_pfd 0",
        "Nd_pfd ibd_pfd ibd_pfd 0 0 nmos_rvt l=40n nfin=2",
        "* clocks as copies, so every instance sees refbuf's edges into one pump",
        "Eck ckc 0 ck 0 1",
        "Eckb ckbc 0 ckb 0 1",
        "Eclk clkc 0 clk 0 1",
        "* wire loads on the nets between blocks",
        benchlib.wire_loads(["ck", "ckb", "clk", "ib_sspd", "ib_cp", "ib_pfd", "ib_vco"]),
        "* logic input pins",
        benchlib.logic_loads(["clk"]),
    ])


def _analysis(tstop):
    """The transient, after a shunt of 1 TOhm that replaces spicerun's 1 GOhm. At 1 GOhm the
    shunts on the pump's low-current internal nodes move its output by 2 to 5 nA, a third of a
    picosecond of static phase that the circuit does not have."""
    return ".options rshunt=%s\n.tran 1p %.6e 0 %.3e" % (RSHUNT, tstop, TMAX)


def _inputs(ctx, vd):
    """Held inputs at vdd/2 +- vd/2; each p input tracks the tap wave while its clock is low."""
    vcm = ctx.vdd / 2
    wave = "%g*sin(%.10g*time)" % (TRACK_AMPLITUDE, 2 * np.pi * TRACK_FREQUENCY)
    return "\n".join([
        "Bap vap 0 V = %.6g + %s*(1 - v(ckc)/%.6g)" % (vcm + vd / 2, wave, ctx.vdd),
        "Van van 0 %.6g" % (vcm - vd / 2),
        "Bbp vbp 0 V = %.6g + %s*(1 - v(ckbc)/%.6g)" % (vcm + vd / 2, wave, ctx.vdd),
        "Vbn vbn 0 %.6g" % (vcm - vd / 2),
    ])


def _copy(node, supply, sense):
    """The bias output's current copied into NODE from SUPPLY; like the bias's pmos output, it
    gives out as NODE comes within 50 mV of the supply (an ideal copy would drive the node above
    vdd once power down opens its path)."""
    return ("B%s %s %s I = i(%s) * max(0, min(1, (v(%s) - v(%s)) / 0.05))"
            % (node, supply, node, sense, supply, node))


def _pump(k, code, vout, pd=0, direct=False):
    """One pump instance at CODE, out held at VOUT, with its own supply and ib copy."""
    g = ["hi" if b else "lo" for b in benchlib.bits(code, 4)]
    ck, ckb = ("ck", "ckb") if direct else ("ckc", "ckbc")
    return "\n".join([
        "Vdp%d vdp%d 0 {vdd}" % (k, k),
        _copy("ib%d" % k, "vdp%d" % k, "vib_cp"),
        "Vo%d o%d 0 %.6g" % (k, k, vout),
        "Xcp%d vap van vbp vbn %s %s %s ib%d o%d %s vdp%d 0 cp"
        % (k, ck, ckb, " ".join(g), k, k, "hi" if pd else "lo", k),
    ])


def _run_pumps(ctx, name, cases, vd):
    """Mean current into out and from the supply of each (code, vout, pd) case at held VD."""
    tstop = _stop()
    body = [_common(ctx, tstop), _inputs(ctx, vd)]
    body += [_pump(k, c, v, pd, direct=(k == 0)) for k, (c, v, pd) in enumerate(cases)]
    saves = ["i(vo%d)" % k for k in range(len(cases))] + ["i(vdp%d)" % k for k in range(len(cases))]
    deck = ctx.deck("pump %s" % name, "\n".join(body), saves=saves, name=name,
                    analysis=_analysis(tstop))
    benchlib.progress("%s: %d pump instances, held difference %+.0f mV" % (name, len(cases), vd * 1e3))
    data = ctx.run(name, deck, tstop)
    t = data["time"]
    t0, t1 = _window()
    out, supply = [], []
    for k in range(len(cases)):
        # the source's branch current runs from its + node through it, so it is the current into out
        out.append(mean_over(t, _vector(data, "vo%d" % k), t0, t1))
        supply.append(-mean_over(t, _vector(data, "vdp%d" % k), t0, t1))
    return np.array(out), np.array(supply)


def _vector(data, source):
    for key in ("i(%s)" % source, "%s#branch" % source):
        if key in data:
            return data[key]
    raise spicerun.SimFailed("no current of %s in the results" % source)


def gm_of(ctx, cases, tag="gm"):
    """Gm of each (code, vout) case from two decks at +VD and -VD, run side by side."""
    cases = [(c, v, 0) for c, v in cases]
    plus, minus = benchlib.run_all(lambda s: _run_pumps(ctx, "%s_%s" % (tag, s[0]), cases, s[1]),
                                   [("plus", VD), ("minus", -VD)])
    return gm_from_pair(plus[0], minus[0], VD), plus, minus


def gm_per_code(ctx, vout):
    """16 Gm values in S, code 0 to 15, the pump in use with out held at VOUT."""
    gm, _, _ = gm_of(ctx, [(c, vout) for c in range(CODES)], tag="gm%03d" % round(vout * 1e3))
    return gm


def offset_current(ctx, vout, code=NOMINAL_CODE):
    """Mean current into out held at VOUT with zero held difference, in A."""
    out, _ = _run_pumps(ctx, "offset%03d" % round(vout * 1e3), [(code, vout, 0)], 0.0)
    return float(out[0])


def _helper_deck(ctx, name, vouts):
    tstop = _stop()
    fb = spicerun.pwl_clock(TREF, T_FIRST + 0.25e-9, tstop, ctx.vdd, 20e-12)
    body = [_common(ctx, tstop), "Vfb fb 0 %s" % fb]
    for k, v in enumerate(vouts):
        body.append(_copy("ih%d" % k, "vdd", "vib_pfd"))
        body.append("Vh%d h%d 0 %.6g" % (k, k, v))
        body.append("Xpfd%d clkc fb lo ih%d h%d refd%d vdd 0 pfd" % (k, k, k, k))
        body.append(benchlib.wire_loads(["refd%d" % k]))
    # fb is held by an ideal source, so its loads are there for the record only
    body += [benchlib.wire_loads(["fb"]), benchlib.logic_loads(["fb"])]
    saves = ["i(vh%d)" % k for k in range(len(vouts))]
    deck = ctx.deck("helper leak", "\n".join(body), saves=saves, name=name,
                    analysis=_analysis(tstop))
    benchlib.progress("%s: pfd with en = 0 at %s V" % (name, ", ".join("%.3f" % v for v in vouts)))
    data = ctx.run(name, deck, tstop)
    t0, t1 = _window()
    return [mean_over(data["time"], _vector(data, "vh%d" % k), t0, t1) for k in range(len(vouts))]


def helper_leaks(ctx, vouts):
    """Mean current into out from the pfd with en = 0, ref and fb clocked, at each of VOUTS."""
    return _helper_deck(ctx, "leak", list(vouts))


def helper_leak(ctx, vout):
    return helper_leaks(ctx, [vout])[0]


HELPER_OFFSETS = (-250e-12, -150e-12, -50e-12, -40e-12, -30e-12, -20e-12,
                  20e-12, 30e-12, 40e-12, 50e-12, 150e-12, 250e-12)
HELPER_THRESHOLD = 0.06e-15  # charge a cycle that ends the dead zone, about 1 ps of 60 uA
FB_EDGE = 20e-12            # divn's fb edges (0 to 100 %)
HELPER_FIRST = 0.6e-9       # first reference edge of the helper deck: the flops re-arm after en
REFD_GUESS = {"tt": 105e-12, "ss": 141e-12, "ff": 80e-12}   # refin to refd, to place fb


def deadzone(offsets, charges, threshold=HELPER_THRESHOLD):
    """Half-widths of the dead zone on each side (fb late: positive charge): the offset at which
    the helper's charge a cycle passes THRESHOLD, found from the first offset past it and the
    helper current, the slope between the two outermost offsets."""
    x = np.asarray(offsets, dtype=float)
    q = np.asarray(charges, dtype=float)
    _finite("deadzone", x, q)
    if x.shape != q.shape or x.ndim != 1 or np.any(np.diff(x) <= 0):
        raise ValueError("deadzone: offsets must rise and match the charges")
    if not (x[0] < 0 < x[-1]):
        raise ValueError("deadzone: offsets must take both signs")
    sides = []
    for sign, idx in ((1, np.nonzero(x > 0)[0]), (-1, np.nonzero(x < 0)[0][::-1])):
        xs, qs = np.abs(x[idx]), sign * q[idx]
        k = np.nonzero(qs > threshold)[0]
        if k.size == 0 or k[0] == 0:
            raise ValueError("deadzone: the %s side never or always passes the threshold"
                             % ("late" if sign > 0 else "early"))
        # step back from the first point past it along the slope of the two outermost points
        j = k[0]
        slope = (qs[-1] - qs[-2]) / (xs[-1] - xs[-2])
        if slope <= 0:
            raise ValueError("deadzone: the helper's charge does not grow with the offset")
        sides.append(float(max(xs[j - 1], xs[j] - (qs[j] - threshold) / slope)))
    return sides[0], sides[1]


def helper_charges(ctx, vout, offsets=HELPER_OFFSETS):
    """The helper's charge into out held at VOUT over one reference cycle, en = 1, for fb at each
    of OFFSETS from refd (positive: fb late); also refd's delay from the reference source."""
    tstop = HELPER_FIRST + 2 * TREF + 0.3e-9
    guess = REFD_GUESS.get(ctx.corner, REFD_GUESS["tt"])
    # raise en after the operating point (en = 1 there fails to converge), well before any edge
    en = "PWL(0 0 20p %.6g)" % ctx.vdd
    body = [_common(ctx, tstop, HELPER_FIRST), "Ven en 0 %s" % en]
    for k, off in enumerate(offsets):
        first = HELPER_FIRST + guess + off
        body.append("Vfb%d fb%d 0 %s" % (k, k, spicerun.pwl_clock(TREF, first, tstop, ctx.vdd,
                                                                   FB_EDGE)))
        body.append(_copy("ih%d" % k, "vdd", "vib_pfd"))
        body.append("Vh%d h%d 0 %.6g" % (k, k, vout))
        body.append("Xpfd%d clkc fb%d en ih%d h%d refd%d vdd 0 pfd" % (k, k, k, k, k))
        # fb is held by an ideal source, so its loads are there for the record only
        body.append(benchlib.wire_loads(["fb%d" % k, "refd%d" % k]))
        body.append(benchlib.logic_loads({"fb": "fb%d" % k}))
    saves = ["i(vh%d)" % k for k in range(len(offsets))] + ["v(refd0)", "v(refin)"]
    saves += ["v(fb%d)" % k for k in range(len(offsets))]
    name = "helper%03d" % round(vout * 1e3)
    # keep the solver sets' shunts here: with en rising the operating point needs them, and
    # their error is attocoulombs a cycle against the femtocoulombs measured
    deck = ctx.deck("helper charge", "\n".join(body), tstop=tstop, tmax=TMAX, saves=saves,
                    name=name)
    benchlib.progress("%s: pfd with en = 1, fb at %d offsets from refd" % (name, len(offsets)))
    data = ctx.run(name, deck, tstop)
    t = data["time"]
    t0, t1 = HELPER_FIRST + TREF - 0.2e-9, HELPER_FIRST + 2 * TREF - 0.2e-9
    level = ctx.vdd / 2
    refd = spicerun.crossings(t, data["v(refd0)"], level)
    refin = spicerun.crossings(t, data["v(refin)"], level)
    refd = refd[(refd > t0) & (refd < t1)]
    refin = refin[(refin > t0 - TREF / 2) & (refin < t1)]
    if refd.size != 1 or refin.size == 0:
        raise spicerun.SimFailed("%s: no single refd edge in the judged cycle" % name)
    delay = float(refd[0] - refin[refin < refd[0]][-1])
    actual, charge = [], []
    for k in range(len(offsets)):
        fb = spicerun.crossings(t, data["v(fb%d)" % k], level)
        fb = fb[np.argmin(np.abs(fb - refd[0]))]
        actual.append(float(fb - refd[0]))
        charge.append(mean_over(t, _vector(data, "vh%d" % k), t0, t1) * TREF)
    order = np.argsort(actual)
    return np.array(actual)[order], np.array(charge)[order], delay


# --- offset under mismatch -----------------------------------------------------------------------
# Each seed's pump gets the offset bench's draws (benchlib.seeded_cell: delvtrand = 15 mV /
# sqrt(nfin) x a normal draw, the same seeds and the same order of draws). Static
# decks hold ck high for A's pair and low for B's, with every input at vdd/2 and out at vout.
SEEDS = tuple(range(1, 21))
STATIC_STOP = 2e-12         # the static run: its operating point, held for two steps
PUMPS_PER_DECK = 10         # an operating point's cost grows faster than the instances


def mismatch_spread(values):
    """(mean, sigma) of per-seed values, sigma with n - 1."""
    v = np.asarray(values, dtype=float)
    _finite("mismatch_spread", v)
    if v.ndim != 1 or v.size < 2:
        raise ValueError("mismatch_spread: need at least two seeds")
    return float(np.mean(v)), float(np.std(v, ddof=1))


def _static_pump(k, cell, code, vout, pair, ib, vcm, vd=0.0):
    """A pump instance with pair A (PAIR 0) or B (1) held on, its inputs at VCM +- VD/2 from
    sources of its own (A's and B's alike), fed IB."""
    g = ["hi" if b else "lo" for b in benchlib.bits(code, 4)]
    ck, ckb = ("hi", "lo") if pair == 0 else ("lo", "hi")
    return "\n".join([
        "Vp%d p%d 0 %.6g" % (k, k, vcm + vd / 2),
        "Vn%d n%d 0 %.6g" % (k, k, vcm - vd / 2),
        "Vdp%d vdp%d 0 {vdd}" % (k, k),
        "Iib%d vdp%d ib%d %.6e" % (k, k, k, ib),
        "Vo%d o%d 0 %.6g" % (k, k, vout),
        "Xcp%d p%d n%d p%d n%d %s %s %s ib%d o%d lo vdp%d 0 %s"
        % (k, k, k, k, k, ck, ckb, " ".join(g), k, k, k, cell),
    ])


def _static_analysis():
    """The operating point, held for two steps, with the bench's 10 GOhm shunts."""
    return ".options rshunt=%s\n.tran 1p %.6e 0 1e-12" % (RSHUNT, STATIC_STOP)


def _temperature(ctx, data, temp):
    """Check that a deck ran at the temperature asked for (the corner's when TEMP is None)."""
    want = ctx.temp if temp is None else temp
    seen = float(data["v(tsense)"][-1])
    if abs(seen - want) > 0.01:
        raise spicerun.SimFailed("a static deck ran at %g C, not %g C" % (seen, want))


def _header_extra(temp):
    """A .temp line after the corner's header, so that the last .temp wins, or nothing."""
    return "" if temp is None else ".temp %g" % temp


def bias_current(ctx, temp=None):
    """The bias block's current into the pump's ib, from its own static deck, at the corner's
    temperature or at TEMP."""
    body = "\n".join(["Vdd vdd 0 {vdd}", "Vlo lo 0 0",
                      "Xbias lo ib_sspd ib_cp ib_pfd ib_vco vdd 0 bias",
                      "Nd_sspd ib_sspd ib_sspd 0 0 nmos_rvt l=40n nfin=2",
                      "Nd_vco ib_vco ib_vco 0 0 nmos_rvt l=40n nfin=2",
                      "Nd_pfd ib_pfd ib_pfd 0 0 nmos_rvt l=40n nfin=2",
                      "Vib_cp ib_cp ibd_cp 0",
                      "Nd_cp ibd_cp ibd_cp 0 0 nmos_rvt l=40n nfin=2",
                      "Btemp tsense 0 V=temper"])
    name = "mismatch_bias" if temp is None else "bias_%+04.0f" % temp
    deck = ctx.deck("pump bias current", body, saves=["i(vib_cp)", "v(tsense)"], name=name,
                    analysis=_static_analysis(), header_extra=_header_extra(temp))
    data = ctx.run(name, deck, STATIC_STOP)
    _temperature(ctx, data, temp)
    return float(_vector(data, "vib_cp")[-1])


def _static_deck(ctx, name, cells_file, members, vout, ib, temp=None):
    """Operating point of MEMBERS [(cell, code, pair, signed held difference)]: current into each
    out and from each supply, at the corner's temperature or at TEMP. Every pump takes an ideal
    copy IB of the bias current: with the bias block in each deck, its operating point moved from
    deck to deck and every pump's offset with it, by 3 nA."""
    body = ["Vdd vdd 0 {vdd}", "Vlo lo 0 0", "Vhi hi 0 {vdd}"]
    for k, (cell, code, pair, held) in enumerate(members):
        body.append(_static_pump(k, cell, code, vout, pair, ib, ctx.vdd / 2, held))
    body.append("Btemp tsense 0 V=temper")
    saves = ["i(vo%d)" % k for k in range(len(members))]
    saves += ["i(vdp%d)" % k for k in range(len(members))] + ["v(tsense)"]
    deck = ctx.deck("pump static %s" % name, "\n".join(body), saves=saves, name=name,
                    netlist=cells_file, analysis=_static_analysis(),
                    header_extra=_header_extra(temp))
    data = ctx.run(name, deck, STATIC_STOP)
    _temperature(ctx, data, temp)
    return (np.array([_vector(data, "vo%d" % k)[-1] for k in range(len(members))]),
            np.array([-_vector(data, "vdp%d" % k)[-1] for k in range(len(members))]))


def _static_split(ctx, name, cells_file, members, vout, ib, temp=None):
    """_static_deck, split in halves down to single pumps when an operating point fails: at ff
    and -40 C a deck of ten pumps found none on either option set."""
    try:
        return _static_deck(ctx, name, cells_file, members, vout, ib, temp)
    except spicerun.SimFailed:
        if len(members) == 1:
            raise
        half = len(members) // 2
        print("note: %s found no operating point; run again in two halves" % name, flush=True)
        first = _static_split(ctx, name + "a", cells_file, members[:half], vout, ib, temp)
        second = _static_split(ctx, name + "b", cells_file, members[half:], vout, ib, temp)
        return tuple(np.concatenate(pair) for pair in zip(first, second))


def mismatch_offsets(ctx, vout, code=NOMINAL_CODE, seeds=SEEDS, ib=None):
    """Each seed's current into out held at VOUT at zero held difference, pair A on and pair B
    on, and the nominal's static Gm (mean of A and B) at CODE, fed IB (the bias block's current
    unless given). Returns (a, b, gm) in A and S."""
    base = open(ctx.netlist).read()
    cells = benchlib.subcircuits(base)
    texts = [benchlib.seeded_cell(cells, s, "cp") for s in seeds]
    path = os.path.join(ctx.dir, "pump_mismatch_cells.spice")
    with open(path, "w") as f:
        f.write(base + "\n" + "".join(texts))
    tag = "%03d" % round(vout * 1e3)
    ib = bias_current(ctx) if ib is None else ib
    # nominal Gm from +-VD, both pairs
    members = [("cp", code, pair, sign * VD) for sign in (1, -1) for pair in (0, 1)]
    cur, _ = _static_split(ctx, "mismatch_gm%s" % tag, path, members, vout, ib)
    gm = float(np.mean(gm_from_pair(cur[:2], cur[2:], VD)))
    members = [("cp_s%d" % s, code, pair, 0.0) for s in seeds for pair in (0, 1)]
    currents = []
    for first in range(0, len(members), PUMPS_PER_DECK):
        part = members[first:first + PUMPS_PER_DECK]
        benchlib.progress("mismatch at %.3f V: seeds %s, both pairs"
                          % (vout, ", ".join(m[0][4:] for m in part[::2])))
        cur, _ = _static_split(ctx, "mismatch%s_%02d" % (tag, first // PUMPS_PER_DECK), path,
                               part, vout, ib)
        currents += list(cur)
    currents = np.array(currents).reshape(len(seeds), 2)
    return currents[:, 0], currents[:, 1], gm


def device_sensitivity(ctx, vout, code=NOMINAL_CODE):
    """Each device's share of the offset: the current into out held at VOUT, A's pair on and then
    B's, with that device alone at +1 sigma of delvtrand. Returns (names, a, b, gm) in A and S;
    the root sum of squares of (a + b) / 2 predicts the sigma of the mean over many seeds."""
    base = open(ctx.netlist).read()
    cells = benchlib.subcircuits(base)
    ports, _, body = cells["cp"]
    devices = [k for k, line in enumerate(body) if line[0].lower() == "n"]
    texts = []
    for k in devices:
        lines = []
        for j, line in enumerate(body):
            words = line.split()
            if j == k:
                m = benchlib.model_index(words)
                sigma = benchlib.SIGMA_ONE_FIN / np.sqrt(benchlib.nfin(words))
                words.insert(m + 1, "delvtrand=%.6e" % sigma)
            lines.append(" ".join(words))
        texts.append(".subckt cp_d%d %s\n%s\n.ends cp_d%d\n"
                     % (k, " ".join(ports), "\n".join(lines), k))
    path = os.path.join(ctx.dir, "pump_sensitivity_cells.spice")
    with open(path, "w") as f:
        f.write(base + "\n" + "".join(texts))
    ib = bias_current(ctx)
    members = [("cp", code, pair, sign * VD) for sign in (1, -1) for pair in (0, 1)]
    cur, _ = _static_split(ctx, "sensitivity_gm", path, members, vout, ib)
    gm = float(np.mean(gm_from_pair(cur[:2], cur[2:], VD)))
    shares = []
    for pair in (0, 1):
        members = [("cp", code, pair, 0.0)] + [("cp_d%d" % k, code, pair, 0.0) for k in devices]
        currents = []
        for first in range(0, len(members), PUMPS_PER_DECK):
            benchlib.progress("sensitivity, pair %s: pumps %d to %d of %d (the nominal and one a "
                              "device)" % ("AB"[pair], first + 1,
                                           min(first + PUMPS_PER_DECK, len(members)), len(members)))
            cur, _ = _static_split(ctx, "sensitivity%d_%02d" % (pair, first // PUMPS_PER_DECK),
                                   path, members[first:first + PUMPS_PER_DECK], vout, ib)
            currents += list(cur)
        shares.append(np.array(currents[1:]) - currents[0])
    names = [body[k].split()[0] for k in devices]
    return names, shares[0], shares[1], gm


def print_sensitivity(ctx):
    """Each device's share at vdd/2 and code 8, largest first, and the predicted sigmas."""
    names, a, b, gm = device_sensitivity(ctx, ctx.vdd / 2)
    mean = (a + b) / 2
    for k in np.argsort(-np.abs(mean)):
        print("share_%s_mv = %.3f" % (names[k].lower(), mean[k] / gm * 1e3))
    for tag, values in (("a", a), ("b", b), ("ab", mean)):
        print("predicted_%s_sigma_mv = %.3f" % (tag, np.sqrt(np.sum(values ** 2)) / gm * 1e3))


# --- large-signal curve --------------------------------------------------------------------------
# The mean current into out against the held difference out to vdd/2 either way (design review
# R35), from static decks as the mismatch decks have them: A's pair on and then B's, averaged,
# every pump with held sources of its own and an ideal copy of the bias current.
CURVE_STEPS = (0.005, 0.01, 0.02, 0.035, 0.05, 0.08, 0.12, 0.18, 0.25)  # V, each sign, below vdd/2


def curve_grid(vdd):
    """Held differences of the curve, rising: zero, and CURVE_STEPS below vdd/2 and vdd/2 of
    each sign."""
    steps = [s for s in CURVE_STEPS if s < vdd / 2 - 0.01] + [vdd / 2]
    return np.array([-s for s in steps[::-1]] + [0.0] + steps)


def pump_curve(ctx, vout=None, code=NOMINAL_CODE, ib=None):
    """The mean current into out held at VOUT (vdd/2 unless given) against the held difference at
    CODE, the mean of A's pair on and B's, PUMPS_PER_DECK pumps a static deck, fed IB (the bias
    block's current unless given). Returns (held differences, currents, Gm at zero) in V, A and S."""
    vout = ctx.vdd / 2 if vout is None else vout
    dv = curve_grid(ctx.vdd)
    ib = bias_current(ctx) if ib is None else ib
    members = [("cp", code, pair, v) for v in dv for pair in (0, 1)]
    currents = []
    for first in range(0, len(members), PUMPS_PER_DECK):
        part = members[first:first + PUMPS_PER_DECK]
        benchlib.progress("pump curve at %.3f V, code %d: held %+.0f to %+.0f mV, both pairs"
                          % (vout, code, part[0][3] * 1e3, part[-1][3] * 1e3))
        name = "curve%03d_%02d" % (round(vout * 1e3), first // PUMPS_PER_DECK)
        cur, _ = _static_split(ctx, name, ctx.netlist, part, vout, ib)
        currents += list(cur)
    current = np.array(currents).reshape(dv.size, 2).mean(axis=1)
    return dv, current, slope_at_zero(dv, current)


# --- step response --------------------------------------------------------------------------------
STEP_AT = 1e-9              # the held difference steps here
STEP_STOP = 16e-9           # long enough for the slowest candidate pump to settle within 1 %
STEP_VD = 0.005             # held difference before (-) and after (+) the step


def step_response(ctx, code=NOMINAL_CODE, vout=None, ib=None):
    """The pump's current into out held at VOUT (vdd/2 unless given) after its held difference
    steps from -STEP_VD to +STEP_VD, pair A held on and an ideal copy IB of the bias current in
    ib (the bias block's unless given). Returns (mean delay, 63 % time) in s (step_delay)."""
    vout = ctx.vdd / 2 if vout is None else vout
    ib = bias_current(ctx) if ib is None else ib
    g = ["hi" if b else "lo" for b in benchlib.bits(code, 4)]
    low, high = ctx.vdd / 2 - STEP_VD / 2, ctx.vdd / 2 + STEP_VD / 2
    body = "\n".join([
        "Vdd vdd 0 {vdd}", "Vlo lo 0 0", "Vhi hi 0 {vdd}",
        "Vip ip 0 PWL(0 %.6g %.6e %.6g %.6e %.6g)" % (low, STEP_AT, low, STEP_AT + 1e-12, high),
        "Vin in 0 %.6g" % (ctx.vdd / 2 - STEP_VD / 2),
        "Iib vdd ib %.6e" % ib, "Vo o 0 %.6g" % vout,
        "Xcp ip in ip in hi lo %s ib o lo vdd 0 cp" % " ".join(g)])
    name = "step%02d" % code
    deck = ctx.deck("pump step", body, saves=["i(vo)"], name=name,
                    analysis=".options rshunt=%s\n.tran 2p %.6e 0 5e-12" % (RSHUNT, STEP_STOP))
    benchlib.progress("%s: held difference stepped by %.0f mV at code %d" % (name, STEP_VD * 2e3, code))
    data = ctx.run(name, deck, STEP_STOP)
    return step_delay(data["time"], _vector(data, "vo"), STEP_AT)


def pump_lag(ctx, code=NOMINAL_CODE, ib=None):
    """step_response at CODE as (mean delay, 63 % time) in s, refused unless it is a first-order
    lag: a response that step_delay cannot read, or a negative or non-finite delay (an overshoot
    large enough gives a negative mean delay, which no pole does), fails the bench."""
    try:
        delay, t63 = step_response(ctx, code, ib=ib)
    except ValueError as e:
        raise spicerun.SimFailed("pump step response at code %d: %s" % (code, e)) from None
    if not (np.isfinite(delay) and delay >= 0 and np.isfinite(t63)):
        raise spicerun.SimFailed("pump lag %r s (63 %% time %r s) at code %d is not a first-order "
                                 "lag" % (delay, t63, code))
    return float(delay), float(t63)


# --- the transient characterisation, by hand ------------------------------------------------------
def characterise():
    ctx = benchlib.Context()
    lo, hi, mid = 0.18, ctx.vdd - 0.18, ctx.vdd / 2
    rfilter = FILTER_R * ctx.res_scale
    benchlib.progress("pump bench at %s, %.3f V, %g C" % (ctx.corner, ctx.vdd, ctx.temp))
    cases = [(c, mid) for c in range(CODES)] + [(NOMINAL_CODE, lo), (NOMINAL_CODE, hi)]
    gm, plus, minus = gm_of(ctx, cases)
    codes = gm[:CODES]
    ratios = step_ratios(codes)
    for c in range(CODES):
        print("gm_code%02d_us = %.4f" % (c, codes[c] * 1e6))
    for c, r in enumerate(ratios):
        print("step_%02d_%02d = %.4f" % (c, c + 1, r))
    print("step_min = %.4f" % ratios.min())
    print("step_max = %.4f" % ratios.max())
    print("monotonic = %d" % int(np.all(ratios > 1)))
    print("span = %.3f" % span(codes))
    print("gm_nominal_us = %.4f" % (codes[NOMINAL_CODE] * 1e6))
    print("gm_r_nominal = %.5f" % (codes[NOMINAL_CODE] * rfilter))
    gm_lo, gm_hi = gm[CODES], gm[CODES + 1]
    spread = max(gm_lo, codes[NOMINAL_CODE], gm_hi) / min(gm_lo, codes[NOMINAL_CODE], gm_hi) - 1
    print("gm_nominal_lo_us = %.4f" % (gm_lo * 1e6))
    print("gm_nominal_hi_us = %.4f" % (gm_hi * 1e6))
    print("gm_range_spread_pct = %.2f" % (spread * 100))

    benchlib.progress("offset and power down at %.3f, %.3f, %.3f V" % (lo, mid, hi))
    held = [(NOMINAL_CODE, lo, 0), (NOMINAL_CODE, mid, 0), (NOMINAL_CODE, hi, 0),
            (NOMINAL_CODE, lo, 1), (NOMINAL_CODE, hi, 1)]
    out, supply = _run_pumps(ctx, "offset", held, 0.0)
    for tag, value in zip(("lo", "mid", "hi"), out[:3]):
        print("offset_%s_na = %.3f" % (tag, value * 1e9))
    print("offset_worst_na = %.3f" % (np.max(np.abs(out[:3])) * 1e9))
    print("pd_leak_na = %.4f" % (np.max(np.abs(out[3:])) * 1e9))
    # the pump's supply and its ib copy both come from its own source
    print("power_uw = %.2f" % (supply[1] * ctx.vdd * 1e6))

    # offset under mismatch, each pair and their mean (the pump in use), at vdd/2
    a, b, gm_static = mismatch_offsets(ctx, mid, ib=ib)
    print("mismatch_seeds = %d" % len(a))
    print("mismatch_gm_static_us = %.4f" % (gm_static * 1e6))
    for tag, values in (("a", a), ("b", b), ("ab", (a + b) / 2)):
        mean, sigma = mismatch_spread(values)
        print("mismatch_%s_mean_na = %.3f" % (tag, mean * 1e9))
        print("mismatch_%s_sigma_na = %.3f" % (tag, sigma * 1e9))
        print("mismatch_%s_mean_mv = %.3f" % (tag, mean / gm_static * 1e3))
        print("mismatch_%s_sigma_mv = %.3f" % (tag, sigma / gm_static * 1e3))

    leaks = helper_leaks(ctx, [lo, mid, hi])
    for tag, value in zip(("lo", "mid", "hi"), leaks):
        print("helper_leak_%s_na = %.4f" % (tag, value * 1e9))
    print("helper_leak_worst_na = %.4f" % (max(abs(v) for v in leaks) * 1e9))

    offsets, charges, delay = helper_charges(ctx, mid)
    for off, q in zip(offsets, charges):
        print("helper_charge_%+04.0fps_fc = %.3f" % (off * 1e12, q * 1e15))
    early, late = offsets[:2], offsets[-2:]
    print("helper_up_ua = %.2f" % (np.diff(charges[-2:])[0] / np.diff(late)[0] * 1e6))
    print("helper_dn_ua = %.2f" % (np.diff(charges[:2])[0] / np.diff(early)[0] * 1e6))
    # bracket the dead zone's ends on the offset grid; deadzone() estimates them more finely
    for tag, side in (("late", offsets > 0), ("early", offsets < 0)):
        x, q = np.abs(offsets[side]), np.abs(charges[side])
        order = np.argsort(x)
        x, q = x[order], q[order]
        past = np.nonzero(q > HELPER_THRESHOLD)[0]
        if past.size == 0 or past[0] == 0:
            raise spicerun.SimFailed("helper: the %s side's dead zone is off the offset grid" % tag)
        print("deadzone_%s_above_ps = %.1f" % (tag, x[past[0] - 1] * 1e12))
        print("deadzone_%s_below_ps = %.1f" % (tag, x[past[0]] * 1e12))
    print("refd_delay_ps = %.2f" % (delay * 1e12))
    print("wall_s = %.0f" % ctx.wall())


# --- the bench -----------------------------------------------------------------------------------
GM_R_PLAN = 8.4e-3          # Gm x R at code 8: 1.05 uS x 8 kOhm, where the trim table centres
TEMPERATURE_ENDS = (-40.0, 125.0)


def gm_r_error(values, plan=GM_R_PLAN):
    """Largest departure of the Gm x R VALUES from PLAN, in per cent."""
    v = np.asarray(values, dtype=float)
    _finite("gm_r_error", v)
    if v.ndim != 1 or v.size == 0 or np.any(v <= 0):
        raise ValueError("gm_r_error: need Gm x R values above zero (sign swapped or pump dead)")
    return float(np.max(np.abs(v / plan - 1)) * 100)


def static_gm(ctx, code=NOMINAL_CODE, vout=None, temp=None, ib=None):
    """Gm at CODE from static decks, the mean of A's pair on and B's, at +-VD, out at VOUT
    (vdd/2 unless given), at the corner's temperature or at TEMP, the bias current IB (the bias
    block's at that temperature unless given)."""
    vout = ctx.vdd / 2 if vout is None else vout
    ib = bias_current(ctx, temp) if ib is None else ib
    members = [("cp", code, pair, sign * VD) for sign in (1, -1) for pair in (0, 1)]
    tag = "corner" if temp is None else "%+04.0f" % temp
    cur, _ = _static_split(ctx, "gm%02d_%03d_%s" % (code, round(vout * 1e3), tag), ctx.netlist,
                           members, vout, ib, temp)
    return float(np.mean(gm_from_pair(cur[:2], cur[2:], VD)))


def main():
    """The pump bench of the sign-off: Gm x R at code 8 at the corner's temperature and at both
    ends of the range, the lag after a step of the held difference, the nominal's offset at the
    three output levels, the offset of seeds 1 to 20 and the large-signal curve. Every deck but
    the step's is static."""
    ctx = benchlib.Context()
    lo, hi, mid = 0.18, ctx.vdd - 0.18, ctx.vdd / 2
    rfilter = FILTER_R * ctx.res_scale
    benchlib.progress("pump bench at %s, %.3f V, %g C" % (ctx.corner, ctx.vdd, ctx.temp))

    # Gm x R at the corner's temperature and both ends, the filter's R at the corner
    ib = bias_current(ctx)
    values = []
    for temp in sorted(set((ctx.temp,) + TEMPERATURE_ENDS)):
        own = abs(temp - ctx.temp) < 1e-9
        benchlib.progress("Gm at code %d, %g C" % (NOMINAL_CODE, temp))
        gm = static_gm(ctx, temp=None if own else temp, ib=ib if own else None)
        tags = ["corner"] if own else []
        tags += [("m%.0f" if temp < 0 else "p%.0f") % abs(temp)] if temp in TEMPERATURE_ENDS else []
        for tag in tags:
            print("gm_code08_%s_us = %.4f" % (tag, gm * 1e6))
            print("gm_r_code08_%s = %.5f" % (tag, gm * rfilter))
        values.append(gm * rfilter)
    print("gm_r_error_pct = %.2f" % gm_r_error(values))

    # the lag of the pump's output current after a step of the held difference
    delay, t63 = pump_lag(ctx, ib=ib)
    print("step_delay_ns = %.3f" % (delay * 1e9))
    print("step_t63_ns = %.3f" % (t63 * 1e9))

    # offset of the nominal at the three output levels
    benchlib.progress("offset at %.3f, %.3f, %.3f V, both pairs" % (lo, mid, hi))
    for tag, vout in (("lo", lo), ("mid", mid), ("hi", hi)):
        members = [("cp", NOMINAL_CODE, pair, 0.0) for pair in (0, 1)]
        cur, _ = _static_split(ctx, "offset_%s" % tag, ctx.netlist, members, vout, ib)
        print("offset_%s_na = %.3f" % (tag, np.mean(cur) * 1e9))

    # offset under mismatch, each pair and their mean (the pump in use), at vdd/2
    a, b, gm_static = mismatch_offsets(ctx, mid, ib=ib)
    print("mismatch_seeds = %d" % len(a))
    print("mismatch_gm_static_us = %.4f" % (gm_static * 1e6))
    for tag, v in (("a", a), ("b", b), ("ab", (a + b) / 2)):
        mean, sigma = mismatch_spread(v)
        print("mismatch_%s_mean_mv = %.3f" % (tag, mean / gm_static * 1e3))
        print("mismatch_%s_sigma_mv = %.3f" % (tag, sigma / gm_static * 1e3))

    # the large-signal curve, for the model
    dv, current, gm0 = pump_curve(ctx, ib=ib)
    shape = pump_shape(dv, current)
    print("curve_gm0_us = %.4f" % (gm0 * 1e6))
    print("curve_asymmetry_pct = %.2f" % (shape["asymmetry"] * 100))
    for name, value in curve_figures(shape["dv_v"], shape["shape_v"]):
        print("curve_%s = %.4f" % (name, value))
    print("bench_wall_s = %.0f" % ctx.wall())


if __name__ == "__main__":
    try:
        # by hand: python3 bench/pump.py --sensitivity prints each device's share of the offset
        # python3 bench/pump.py --transient runs the pump in use at every code and the helper
        if sys.argv[1:] == ["--sensitivity"]:
            print_sensitivity(benchlib.Context())
        elif sys.argv[1:] == ["--transient"]:
            characterise()
        elif sys.argv[1:]:
            raise ValueError("usage: python3 bench/pump.py [--sensitivity | --transient]")
        else:
            main()
    except (spicerun.SimFailed, ValueError) as e:
        print("error: %s" % e, file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""putbackpll sampler bench: the sub-sampling phase detector's characteristic on the ring in use.

Run by signoff as a command bench, or imported by the model bench (characteristic).

A free transistor ring can only slide its phase past the clock at one sample a reference period,
and the whole transistor deck costs about 10 s a simulated ns, so the bench takes the ring's edge
and the sampler's clock from their own decks and brings them together in a third:

 1. The oscillator run (bench/osc.sp: the transistor vco with its loads as in use,
    div2 and divn on p0, outbuf into 50 fF on p1, the bias, refbuf clocked from a 250 MHz source
    through its source resistance with finite edges, the sampler on p0) finds the band and control
    voltage for N x 250 MHz, and its last run records p0.
 2. p0's waveform is fitted by a Fourier series of HARMONICS harmonics of the run's own frequency.
 3. The bank run holds refbuf, clocked as above, the bias, and several samplers. The first sampler
    takes ck, ckb and ib straight from refbuf and the bias, and its pump takes ck, ckb and ib_cp,
    so refbuf sees its load as in use. The others take copies of ck, ckb and ib. Every sampler
    drives a pump of its own (out held at vdd/2), whose gates load its holds as in use, and the
    nets between blocks carry the wire load {cw}, clk the logic's clock pins. Each sampler
    reads the recorded ring waveform, played back at exactly N x 250 MHz with its own delay, so one
    reference period gives one sample of the characteristic a sampler. COARSE samplers cover the
    ring period and FINE more lie about the falling zero; a second bank follows only when the zero
    lies outside them.

After ck's first rising edge the bench reads T/H A's held difference vap - van, averaged over
HOLD_READ of the hold from HOLD_START after the edge (over the whole hold in the bench's own run
at N = 24), against the phase of the input's last rising mid-supply crossing before that edge,
positive when the crossing leads the edge. B is read in the same way after ckb's first rising
edge.

    characteristic(ctx, n)      dict: phase_rad, vdiff_v, kpd_v_per_rad, zero_ps, and B's
    locking_zero(phase, v)      falling zero and slope of a sampled characteristic
    mismatch_offsets(ctx, n)    each seed's held offset (A and B) at the nominal's zero

Kpd is the magnitude of the slope at the zero where the loop locks, the falling zero (p0 rising at
the sample edge). zero_ps is the time from p0's rising crossing to the clock edge at that zero.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib  # noqa: E402
import spicerun  # noqa: E402

FREF = benchlib.FREF
TREF = benchlib.TREF
T_FIRST = benchlib.RING_T_FIRST     # first reference edge, as in the ring's oscillator run
REF_EDGE = benchlib.RING_REF_EDGE
REF_RS = benchlib.RING_REF_RS
HARMONICS = benchlib.RING_HARMONICS
WAVE_RMS_LIMIT = benchlib.WAVE_RMS_LIMIT
COARSE = 10                 # samplers spread over the ring period
FINE = 7                    # samplers about the falling zero
FINE_HALFWIDTH = 0.5        # rad either side of the expected zero for the fine samplers
BANK_TMAX = 2.5e-12         # bank run: largest step, 57 a cycle at 7 GHz
HOLD_START = benchlib.HOLD_START
HOLD_END = benchlib.HOLD_END
HOLD_READ = 0.6e-9          # length of the averaged part of the hold (the whole hold: None)
FIT_HALFWIDTH = 0.6         # rad about the zero used for the slope
PUMP_CODE = benchlib.SAMPLER_PUMP_CODE


# --- fits: plain functions on arrays ---------------------------------------------------------------
def _wrap(phase):
    """Phase folded into [-pi, pi)."""
    return (np.asarray(phase, dtype=float) + np.pi) % (2 * np.pi) - np.pi


def _checked(phase, v):
    phase = np.asarray(phase, dtype=float)
    v = np.asarray(v, dtype=float)
    if phase.ndim != 1 or phase.shape != v.shape:
        raise ValueError("phase and value arrays differ in shape: %s, %s" % (phase.shape, v.shape))
    if phase.size < 6:
        raise ValueError("too few samples for a characteristic (%d)" % phase.size)
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(v))):
        raise ValueError("non-finite sample in the characteristic")
    return phase, v


def negative_zeros(phase, v):
    """Phases (rad, in [-pi, pi)) where the periodic characteristic v(phase) falls through zero,
    by linear interpolation between neighbouring samples."""
    phase, v = _checked(phase, v)
    order = np.argsort(_wrap(phase))
    p = _wrap(phase)[order]
    w = v[order]
    p_next = np.append(p[1:], p[0] + 2 * np.pi)
    w_next = np.append(w[1:], w[0])
    k = np.nonzero((w > 0) & (w_next <= 0))[0]
    return _wrap(p[k] + w[k] * (p_next[k] - p[k]) / (w[k] - w_next[k]))


def locking_zero(phase, v, halfwidth=FIT_HALFWIDTH):
    """The zero of negative slope of a sampled periodic characteristic, and the slope there.

    Each falling zero is fitted by a polynomial (cubic with 6 or more samples within HALFWIDTH rad,
    else a line) and the steepest is taken. Returns (zero in rad in [-pi, pi), slope in units of v
    per rad, negative). Raises ValueError on garbled input: mismatched or non-finite arrays, no
    falling zero, too few samples about it, or a fit whose zero or slope is not a falling one."""
    phase, v = _checked(phase, v)
    zeros = negative_zeros(phase, v)
    if zeros.size == 0:
        raise ValueError("the characteristic has no falling zero crossing")
    best = None
    for z in zeros:
        x = _wrap(phase - z)
        near = np.abs(x) <= halfwidth
        if np.count_nonzero(near) < 3:
            continue
        deg = 3 if np.count_nonzero(near) >= 6 else 1
        poly = np.polynomial.Polynomial.fit(x[near], v[near], deg).convert()
        roots = [r.real for r in poly.roots() if abs(r.imag) < 1e-12 and abs(r.real) <= halfwidth]
        if not roots:
            continue
        r = min(roots, key=abs)
        slope = poly.deriv()(r)
        if slope < 0 and (best is None or slope < best[1]):
            best = (float(_wrap(z + r)), float(slope))
    if best is None:
        raise ValueError("no falling zero with enough samples about it for a fit")
    return best


def phases_at_edges(t_edges, t_ring):
    """Phase (rad, [-pi, pi)) of the last ring crossing at or before each edge, positive when the
    crossing leads the edge, and the local ring period there. Raises ValueError when an edge has
    no ring crossing on both sides."""
    t_edges = np.asarray(t_edges, dtype=float)
    t_ring = np.asarray(t_ring, dtype=float)
    if t_ring.size < 3 or not np.all(np.diff(t_ring) > 0):
        raise ValueError("ring crossings missing or out of order")
    k = np.searchsorted(t_ring, t_edges, side="right") - 1
    if np.any(k < 0) or np.any(k + 1 >= t_ring.size):
        raise ValueError("a clock edge lies outside the ring's crossings")
    period = t_ring[k + 1] - t_ring[k]
    return _wrap(2 * np.pi * (t_edges - t_ring[k]) / period), period


# --- bank run --------------------------------------------------------------------------------------
def _pump_line(ctx, k, code, nets):
    """Pump instance K at CODE on the nets NETS names (the cp ports not named are its code)."""
    nets = dict(nets)
    for j, bit in enumerate(benchlib.bits(code, 4)):
        nets["g%d" % j] = "hi" if bit else "lo"
    ports = benchlib.ports(ctx.netlist, "cp")
    missing = [p for p in ports if p not in nets]
    if missing:
        raise spicerun.SimFailed("pump port(s) %s unknown to the sampler bench" % " ".join(missing))
    return "Xcp%d %s cp" % (k, " ".join(nets[p] for p in ports))


def _pumps(ctx, count, code, bare=()):
    """Deck lines of a pump at CODE on the holds of samplers 0 to COUNT - 1, out held at vdd/2,
    except on those in BARE. The first takes refbuf's clocks and the bias's ib_cp, as in use, and
    the others take copies."""
    lines = ["Vibcp ib_cp ibcp0 0"]
    for k in range(count):
        if k in bare:
            continue
        nets = {"vap": "vap%d" % k, "van": "van%d" % k, "vbp": "vbp%d" % k, "vbn": "vbn%d" % k,
                "ck": "ck" if k == 0 else "ckc", "ckb": "ckb" if k == 0 else "ckbc",
                "ib": "ibcp%d" % k, "out": "cpout%d" % k, "pd": "lo", "ben": "hi",
                "vdd": "vdd", "vss": "0"}
        if k > 0:
            lines.append("Fibcp%d vdd ibcp%d Vibcp 1" % (k, k))
        lines += ["Vcpout%d cpout%d 0 {vdd/2}" % (k, k), _pump_line(ctx, k, code, nets)]
    return lines


def _source(name, node, c, a, b, omega, delay):
    """B source playing the series back at OMEGA, delayed by DELAY."""
    arg = "%.12g*(time-%.9e)" % (omega, delay)
    terms = ["%.7g" % c]
    for h in range(len(a)):
        terms.append("%+.7g*cos(%d*%s)%+.7g*sin(%d*%s)" % (a[h], h + 1, arg, b[h], h + 1, arg))
    return "B%s %s 0 V = %s" % (name, node, "".join(terms))


def _bank(ctx, n, wave, delays, name, with_b, hold, netlist=None, probes=(), cells=None,
          pump_code=PUMP_CODE, bare=()):
    """Bank run: sampler k reads the wave delayed by delays[k], as subcircuit cells[k] when
    CELLS is given (k >= 1), with a pump at PUMP_CODE on its holds unless k is in BARE. Returns
    the data and its stop."""
    c, a, b = wave
    omega = 2 * np.pi * n * FREF
    last = T_FIRST + (TREF / 2 if with_b else 0.0) + 0.1e-9       # the last clock edge read
    tstop = last + HOLD_START + (TREF / 2 if hold is None else hold)
    pwl = spicerun.pwl_clock(TREF, T_FIRST, tstop, ctx.vdd, REF_EDGE)
    count = len(delays)
    body = ["Vdd vdd 0 {vdd}",
            "Vlo lo 0 0",
            "Vhi hi 0 {vdd}",
            "Vref refsrc 0 %s" % pwl,
            "Rref refsrc refin {%d*res_scale}" % REF_RS,
            "Xrefbuf refin ck ckb clk lo vdd 0 refbuf",
            "Xbias lo ib_sspd ib_cp ib_pfd ib_vco vdd 0 bias",
            "* bias outputs of other blocks into their consumers' diodes",
            "Nd_pfd ib_pfd ib_pfd 0 0 nmos_rvt l=40n nfin=2",
            "Nd_vco ib_vco ib_vco 0 0 nmos_rvt l=40n nfin=2",
            "* first sampler as in use: refbuf's clocks and the bias",
            "Vib0 ib_sspd ib0 0",
            "Vdd0 vdd0 0 {vdd}",
            "Xs0 in0 ck ckb ib0 vap0 van0 vbp0 vbn0 lo vdd0 0 sspd",
            _source("in0", "in0", c, a, b, omega, delays[0]),
            "* further samplers on copies of the clocks and of ib",
            "Eck ckc 0 ck 0 1",
            "Eckb ckbc 0 ckb 0 1"]
    for k in range(1, count):
        body += ["Fib%d vdd ib%d Vib0 1" % (k, k),
                 "Xs%d in%d ckc ckbc ib%d vap%d van%d vbp%d vbn%d lo vdd 0 %s"
                 % (k, k, k, k, k, k, k, cells[k] if cells else "sspd"),
                 _source("in%d" % k, "in%d" % k, c, a, b, omega, delays[k])]
    # load the holds as in use: a pump on every sampler
    body.append("* a pump on each sampler's holds, out held at vdd/2")
    body += _pumps(ctx, count, pump_code, bare)
    # load the nets between blocks
    between = ["ck", "ckb", "ckc", "ckbc", "ib_sspd", "ib_cp"]
    for k in range(count):
        between += ["in%d" % k, "ib%d" % k, "vap%d" % k, "van%d" % k, "vbp%d" % k, "vbn%d" % k]
        if k not in bare:
            between += ["ibcp%d" % k, "cpout%d" % k]
    body += ["* wire loads and the logic's clock pins",
             benchlib.wire_loads(between), "Clogic_clk clk 0 {clogic_clk}"]
    saves = ["v(ck)", "v(ckb)", "i(vdd0)", "i(vib0)", "i(bin0)"] + list(probes)
    for k in range(count):
        saves += ["v(vap%d)" % k, "v(van%d)" % k, "v(vbp%d)" % k, "v(vbn%d)" % k]
    text = ctx.deck("sampler bank, N = %d, %d samplers, pumps at code %d"
                    % (n, count, pump_code), "\n".join(body),
                    tstop=tstop, tmax=BANK_TMAX, saves=saves, name=name, netlist=netlist)
    return ctx.run(name, text, tstop), tstop


def _edges(t, v, level):
    return (spicerun.crossings(t, v, level), spicerun.crossings(t, v, level, rising=False))


def _read(ctx, data, delays, omega, phi_c, clock, p, m, hold):
    """Phase and held difference of each sampler after the first rising edge of CLOCK."""
    t = data["time"]
    rises, falls = _edges(t, data["v(%s)" % clock], ctx.vdd / 2)
    rises = rises[rises > T_FIRST / 2]
    if rises.size == 0:
        raise ValueError("no rising edge of %s" % clock)
    edge = rises[:1]
    if hold is not None:
        falls = np.append(falls, t[-1] + TREF)      # the run may stop inside the hold
    phase = np.array([float(_wrap(omega * (edge[0] - d) - phi_c)) for d in delays])
    held = np.array([benchlib.hold_means(t, data["v(%s%d)" % (p, k)] - data["v(%s%d)" % (m, k)],
                                         edge, falls, length=hold)[0] for k in range(len(delays))])
    return edge[0], phase, held


# --- characteristic --------------------------------------------------------------------------------
def characteristic(ctx, n, band=None, vctl=None, with_b=False, hold=HOLD_READ, scan=None,
                   centre=0.0, netlist=None, probes=(), pump_code=PUMP_CODE):
    """The sampler's characteristic with the ring at N x 250 MHz.

    Returns a dict: phase_rad and vdiff_v (T/H A, sorted by phase), kpd_v_per_rad and zero_ps
    (A's falling zero), the same for B with the suffix _b when WITH_B, droop_v (largest change of
    A's held difference over the part of its hold that is read), sampler_supply_a (the first
    sampler's supply current over the run, ib included), band, vctl_v and ring_hz (the oscillator
    run's frequency).

    HOLD is the length of the hold averaged after HOLD_START (None: the whole hold, which makes
    the run longer). BAND and VCTL are tried first when given, and SCAN is a dict that carries band
    frequencies from one call to the next. The fine samplers lie about CENTRE (rad), and a second
    bank lies about the zero when it falls outside them. NETLIST replaces the cells' netlist in the
    bank runs (a sampler under development); PROBES are further vectors saved there, returned with
    the run under 'bank'. Every sampler of the bank carries a pump at PUMP_CODE on its holds."""
    target = n * FREF
    omega = 2 * np.pi * target
    benchlib.progress("sampler N = %d: band and control voltage" % n)
    band, vctl, f_ring, t, v, t_ck = benchlib.ring_tuning(ctx, n, band, vctl, scan)
    try:
        c, a, b, rms = benchlib.fourier_fit(t, v, f_ring, HARMONICS)
        if rms > WAVE_RMS_LIMIT:
            raise ValueError("the ring waveform is not periodic (rms misfit %.1f mV)" % (rms * 1e3))
        wave = (c, a, b)
        phi_c = benchlib.rising_phase(c, a, b, ctx.vdd / 2)
        benchlib.progress("sampler N = %d: band %d, vctl %.4f V, ring %.4f GHz; bank of %d"
                          % (n, band, vctl, f_ring / 1e9, COARSE + FINE))
        # one bank: phases spread over the period, and dense about CENTRE
        phases = np.concatenate([2 * np.pi * np.arange(COARSE) / COARSE,
                                 centre + np.linspace(-FINE_HALFWIDTH, FINE_HALFWIDTH, FINE)])
        delays = [t_ck - (th + phi_c) / omega for th in phases]
        data, _ = _bank(ctx, n, wave, delays, "sampler_n%d" % n, with_b, hold, netlist, probes,
                        pump_code=pump_code)
        _, phase, held = _read(ctx, data, delays, omega, phi_c, "ck", "vap", "van", hold)
        zero, slope = locking_zero(phase, held)
        if abs(_wrap(zero - centre)) > FINE_HALFWIDTH - 0.2:
            # a second fine bank about the zero found, the first sampler kept as it was
            benchlib.progress("sampler N = %d: zero at %.3f rad, outside the fine samplers; again"
                              % (n, zero))
            more = zero + np.linspace(-FINE_HALFWIDTH, FINE_HALFWIDTH, FINE)
            delays2 = [delays[0]] + [t_ck - (th + phi_c) / omega for th in more]
            data2, _ = _bank(ctx, n, wave, delays2, "sampler_n%d_again" % n, False, hold, netlist,
                             pump_code=pump_code)
            _, phase2, held2 = _read(ctx, data2, delays2, omega, phi_c, "ck", "vap", "van", hold)
            phase = np.concatenate([phase, phase2[1:]])
            held = np.concatenate([held, held2[1:]])
            zero, slope = locking_zero(phase, held)
        order = np.argsort(phase)
        out = {"phase_rad": phase[order], "vdiff_v": held[order],
               "kpd_v_per_rad": -slope, "zero_ps": zero / omega * 1e12,
               "band": band, "vctl_v": vctl, "ring_hz": f_ring, "bank": data, "wave": wave,
               "t_ck": t_ck, "phi_c": phi_c}
        # droop of A over the part of its hold that is read
        t2 = data["time"]
        rises, falls = _edges(t2, data["v(ck)"], ctx.vdd / 2)
        r0 = rises[rises > T_FIRST / 2][0]
        falls = falls[falls > r0]
        f0 = falls[0] - HOLD_END if falls.size else t2[-1]
        if hold is not None:
            f0 = min(f0, r0 + HOLD_START + hold)
        droop = [np.interp(f0, t2, data["v(vap%d)" % k] - data["v(van%d)" % k])
                 - np.interp(r0 + HOLD_START, t2, data["v(vap%d)" % k] - data["v(van%d)" % k])
                 for k in range(len(delays))]
        out["droop_v"] = float(np.max(np.abs(droop)))
        if with_b:
            _, phase_b, held_b = _read(ctx, data, delays, omega, phi_c, "ckb", "vbp", "vbn", hold)
            order = np.argsort(phase_b)
            zero_b, slope_b = locking_zero(phase_b, held_b)
            out.update({"phase_b_rad": phase_b[order], "vdiff_b_v": held_b[order],
                        "kpd_b_v_per_rad": -slope_b, "zero_b_ps": zero_b / omega * 1e12})
        # supply of the first sampler (its own vdd and ib) over the run
        supply = -data["i(vdd0)"] + data["i(vib0)"]
        out["sampler_supply_a"] = float(np.trapezoid(supply, t2) / (t2[-1] - t2[0]))
    except ValueError as e:
        raise spicerun.SimFailed("sampler N = %d: %s" % (n, e))
    return out


# --- offset under mismatch -------------------------------------------------------------------------
# Each seed's sampler gets the offset bench's draws (benchlib.seeded_cell: delvtrand = 15 mV /
# sqrt(nfin) x a normal draw, the same seeds and order of draws). One bank puts
# every seed's sampler, and an unloaded nominal beside them, on the ring at the nominal's zero.
SEEDS = tuple(range(1, 21))
MISMATCH_N = 24


def held_offsets(held, nominal, kpd, omega):
    """Per-seed offsets of the held difference from the nominal's, in V, and the phase that
    moves the zero by as much, in s (positive: at the zero the ring's crossing leads the edge by
    more)."""
    held = np.asarray(held, dtype=float)
    if not np.all(np.isfinite(held)) or not np.isfinite(nominal):
        raise ValueError("held_offsets: a held difference is not a number")
    if not kpd > 0 or not omega > 0:
        raise ValueError("held_offsets: Kpd and the ring's frequency must be positive")
    volts = held - nominal
    return volts, volts / kpd / omega


def mismatch_offsets(ctx, n=MISMATCH_N, seeds=SEEDS, scan=None, nominal=None):
    """Each seed's held offset at the nominal's falling zero, A and B, and the nominal's
    characteristic. Returns a dict: a_v, b_v, a_s, b_s (arrays) and the nominal's dict."""
    if nominal is None:
        nominal = characteristic(ctx, n, with_b=True, scan=scan)
    base = open(ctx.netlist).read()
    cells = benchlib.subcircuits(base)
    texts = [benchlib.seeded_cell(cells, s, "sspd") for s in seeds]
    path = os.path.join(ctx.dir, "sampler_mismatch_cells.spice")
    with open(path, "w") as f:
        f.write(base + "\n" + "".join(texts))
    omega = 2 * np.pi * n * FREF
    zero = nominal["zero_ps"] * 1e-12 * omega
    delay = nominal["t_ck"] - (zero + nominal["phi_c"]) / omega
    # sampler 1 is the nominal as in use, sampler 2 the nominal without its pump
    names = ["sspd", "sspd", "sspd"] + ["sspd_s%d" % s for s in seeds]
    delays = [delay] * len(names)
    benchlib.progress("sampler mismatch N = %d: %d seeds at the nominal's zero, %.3f rad"
                      % (n, len(seeds), zero))
    data, _ = _bank(ctx, n, nominal["wave"], delays, "sampler_mismatch_n%d" % n, True,
                    HOLD_READ, path, cells=names, bare=(2,))
    try:
        out = {"nominal": nominal}
        for side, clock, p, m, kpd in (("a", "ck", "vap", "van", nominal["kpd_v_per_rad"]),
                                       ("b", "ckb", "vbp", "vbn", nominal["kpd_b_v_per_rad"])):
            _, _, held = _read(ctx, data, delays, omega, nominal["phi_c"], clock, p, m, HOLD_READ)
            volts, seconds = held_offsets(held[3:], held[1], kpd, omega)
            out[side + "_v"], out[side + "_s"] = volts, seconds
            out[side + "_nominal_v"] = float(held[2])
            out[side + "_loaded_v"] = float(held[1])
    except ValueError as e:
        raise spicerun.SimFailed("sampler mismatch: %s" % e)
    return out


def main():
    ctx = benchlib.Context()
    scan = {}
    kpd = {}
    for n in (20, 24, 28):
        # B and the whole hold at N = 24 only: they make the run about three times as long
        full = n == 24
        c = characteristic(ctx, n, with_b=full, hold=None if full else HOLD_READ, scan=scan)
        kpd[n] = c["kpd_v_per_rad"]
        print("kpd_n%d_v_per_rad = %.4f" % (n, c["kpd_v_per_rad"]))
        print("zero_n%d_ps = %.3f" % (n, c["zero_ps"]))
        print("vdiff_max_n%d_v = %.4f" % (n, c["vdiff_v"].max()))
        print("vdiff_min_n%d_v = %.4f" % (n, c["vdiff_v"].min()))
        print("power_n%d_uw = %.2f" % (n, c["sampler_supply_a"] * ctx.vdd * 1e6))
        if full:
            nominal = c
            print("kpd_b_n%d_v_per_rad = %.4f" % (n, c["kpd_b_v_per_rad"]))
            print("zero_b_n%d_ps = %.3f" % (n, c["zero_b_ps"]))
            print("droop_n%d_mv = %.3f" % (n, c["droop_v"] * 1e3))
        benchlib.progress("N = %d done: band %d, vctl %.4f V, ring %.4f GHz, wall %.0f s"
                          % (n, c["band"], c["vctl_v"], c["ring_hz"] / 1e9, ctx.wall()))
        for p, v in zip(c["phase_rad"], c["vdiff_v"]):
            benchlib.progress("N = %d  A  phase %+.3f rad  held %+.4f V" % (n, p, v))
    # offset under the sampler's own mismatch at N = 24, A and B
    m = mismatch_offsets(ctx, MISMATCH_N, scan=scan, nominal=nominal)
    print("mismatch_seeds = %d" % len(m["a_v"]))
    for side in ("a", "b"):
        volts, seconds = m[side + "_v"], m[side + "_s"]
        print("mismatch_%s_mean_mv = %.3f" % (side, np.mean(volts) * 1e3))
        print("mismatch_%s_sigma_mv = %.3f" % (side, np.std(volts, ddof=1) * 1e3))
        print("mismatch_%s_mean_ps = %.3f" % (side, np.mean(seconds) * 1e12))
        print("mismatch_%s_sigma_ps = %.3f" % (side, np.std(seconds, ddof=1) * 1e12))
    both = (m["a_s"] + m["b_s"]) / 2
    print("mismatch_ab_mean_ps = %.3f" % (np.mean(both) * 1e12))
    print("mismatch_ab_sigma_ps = %.3f" % (np.std(both, ddof=1) * 1e12))
    # the pump's gates on a nominal sampler's hold nodes, against one without them
    print("pump_load_a_mv = %.3f" % ((m["a_loaded_v"] - m["a_nominal_v"]) * 1e3))
    print("pump_load_b_mv = %.3f" % ((m["b_loaded_v"] - m["b_nominal_v"]) * 1e3))
    # Kvco grows about as f, so Kpd x N stands for Kpd x Kvco over N
    product = np.array([kpd[n] * n for n in kpd])
    print("kpd_times_n_spread_pct = %.2f" % (100 * (product.max() / product.min() - 1)))


if __name__ == "__main__":
    try:
        main()
    except spicerun.SimFailed as e:
        print("error: %s" % e, file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""putbackpll loop bench: the whole transistor loop at N = 24, at one corner.

Run by signoff as the command bench `loop` (and by `make loop CORNER=...` through `signoff sim`).
It reads the corner's model header and the cells' netlist that signoff hands over
($SIGNOFF_HEADER, $SIGNOFF_NETLIST) and simulates, in $SIGNOFF_DIR:

 1. the oscillator run (bench/osc.sp, loads as in use, design review R6): finds the band whose
    frequency at vdd/2 is nearest N x 250 MHz, then the control voltage for exactly that frequency;
 2. the free run: the whole loop deck (bench/loop.sp) with the pump powered down and the helper
    disabled, at that band and control voltage: its frequency against the oscillator run's (R6 test),
    and the timing of fb against refd that places the reference for the closed-loop start;
 3. the loop run: the same deck closed, at the pump's nominal code 8 (the gain trim that sets it
    in the product is stage 2), started with the ring about 20 ps early against the reference, the
    reference stepped 10 ps later at 250 ns, 600 ns of trap with a step of at most 3.3 ps
    (50.5 steps a 6 GHz ring cycle).

From the last 32 reference periods it prints: locked, spur250_dbc, spur500_dbc, power_mw, the
helper's charge per cycle and lk (design review R1 test), and the run's time points. It exits
non-zero when a simulation fails or a figure cannot be measured.
"""
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
N = 24                      # the loop bench's ratio
R_CODE = N // 2 - 10        # divn divides by 10 + r
FREF = 250e6
TREF = 1 / FREF
F_TARGET = N * FREF
T_STOP = 600e-9             # loop run length
T_STEP = 250e-9             # reference step time
D_STEP = 10e-12             # reference step (later)
PHI0 = 20e-12               # initial ring lead against the reference
TMAX = 3.3e-12              # largest time step: 50.5 steps a 6 GHz ring cycle
T_FIRST = 0.5e-9            # first reference edge before any shift
T_REL = 3e-9                # divn reset release
REF_EDGE = 50e-12           # reference source edges (0 to 100 %)
REF_RS = 200                # reference source resistance, Ohm (an ideal R: spreads)
N_LAST = 32                 # reference periods judged at the end
CW = "0.15f"                # wire load on every local net
GAIN_CODE = 8               # pump finger code of Gm's nominal (1.05 uS); the gain trim is stage 2
OSC_STOP = 5.5e-9           # oscillator run: settle 1.5 ns, then one reference period
OSC_WIN = (1.5e-9, 5.5e-9)
FREE_STOP = 14e-9


def bits(value, n):
    return [(value >> k) & 1 for k in range(n)]


class Bench:
    def __init__(self):
        need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
        miss = [k for k in need if not os.environ.get(k)]
        if miss:
            raise spicerun.SimFailed("not run by signoff: %s unset" % ", ".join(miss))
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.dir = os.environ["SIGNOFF_DIR"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ["SIGNOFF_CORNER"]
        spicerun.spiceinit(self.dir)

    # --- decks -------------------------------------------------------------------------------
    def deck(self, title, body, params, extra, tstop, saves, name, tops=()):
        p = " ".join("%s=%s" % kv for kv in params.items())
        return "\n".join([
            "* %s (%s)" % (title, self.corner),
            ".include %s" % self.header,
            ".include %s" % self.netlist,
            "".join(".include %s\n" % os.path.join(ROOT, "spice", f) for f in tops),
            ".param cw=%s" % CW,
            ".param %s" % p,
            ".include %s" % os.path.join(ROOT, "bench", body),
            extra,
            ".options {OPTIONS}",       # solver options from spicerun.OPTION_SETS
            ".save %s" % " ".join(saves),
            ".tran 1p %.6e 0 %.3e" % (tstop, TMAX),
            ".control",
            "set filetype=binary",
            "run",
            "write %s.raw" % name,
            ".endc",
            ".end", ""])

    def refin(self, delay, tstop, step=False):
        pwl = spicerun.pwl_clock(TREF, T_FIRST + delay, tstop, self.vdd, REF_EDGE,
                                 shift_at=T_STEP + T_FIRST + delay if step else None,
                                 shift=D_STEP)
        return "Vref refsrc 0 %s\nRref refsrc refin {%d*res_scale}" % (pwl, REF_RS)

    # --- 1. oscillator run ---------------------------------------------------------------------
    def osc(self, band, vtune, tag):
        params = {"vtune": "%.6f" % vtune}
        for k, b in enumerate(bits(band, 4)):
            params["bb%d" % k] = b
        for k, b in enumerate(bits(R_CODE, 3)):
            params["rr%d" % k] = b
        name = "osc_%s" % tag
        deck = self.deck("oscillator run, band %d, vctl %.4f V" % (band, vtune), "osc.sp", params,
                         self.refin(0.0, OSC_STOP) + "\n.ic v(p0)=0 v(p1)=%g" % self.vdd,
                         OSC_STOP, ["v(p0)"], name)
        d = spicerun.run(self.dir, name, deck, OSC_STOP)
        return ring_frequency(d["time"], d["v(p0)"], self.vdd / 2, OSC_WIN)

    def find_band_and_vctl(self):
        vmid = self.vdd / 2
        seen = {}

        def f_at(band):
            if band not in seen:
                seen[band] = self.osc(band, vmid, "b%02d" % band)
            return seen[band]
        lo, hi = 0, 15                       # code 15 is the slowest band
        while hi - lo > 1:
            mid = (lo + hi) // 2
            if f_at(mid) > F_TARGET:
                lo = mid
            else:
                hi = mid
        band = min((lo, hi), key=lambda b: abs(f_at(b) - F_TARGET))
        # control voltage for F_TARGET in that band: secant steps from vdd/2
        v0, f0 = vmid, f_at(band)
        v1 = vmid + (0.05 if f0 < F_TARGET else -0.05)
        f1 = self.osc(band, v1, "v1")
        v, f = v1, f1
        for k in range(3):
            if f1 == f0:
                raise spicerun.SimFailed("oscillator run: frequency does not move with vctl")
            v = v1 + (F_TARGET - f1) * (v1 - v0) / (f1 - f0)
            v = min(max(v, 0.05), self.vdd - 0.05)
            f = self.osc(band, v, "v%d" % (k + 2))
            if abs(f / F_TARGET - 1) < 2e-4:
                break
            v0, f0, v1, f1 = v1, f1, v, f
        kvco = (f1 - f0) / (v1 - v0) if v1 != v0 else float("nan")
        return band, v, f, kvco, seen

    # --- 2./3. the loop deck -------------------------------------------------------------------
    def loop_deck(self, name, band, vctl, delay, tstop, closed, step, code=GAIN_CODE):
        params = {"pdcp": 0 if closed else 1, "pfden": 1 if closed else 0,
                  "trel": "%.4e" % T_REL}
        for k, b in enumerate(bits(band, 4)):
            params["bb%d" % k] = b
        for k, b in enumerate(bits(code, 4)):
            params["gg%d" % k] = b
        for k, b in enumerate(bits(R_CODE, 3)):
            params["rr%d" % k] = b
        ic = ".ic v(p0)=0 v(xpll.p1)=%g v(vctl)=%.6f v(xpll.xlf.c1n)=%.6f" % (self.vdd, vctl, vctl)
        saves = ["v(p0)", "v(out)", "v(xpll.ck)", "v(fb)", "v(refd)", "v(lk)", "v(vctl)",
                 "i(vdd)", "i(v.xpll.vhelp)", "i(v.xpll.vcp)"]
        deck = self.deck("loop deck, band %d, %s" % (band, "closed" if closed else "free run"),
                         "loop.sp", params, self.refin(delay, tstop, step) + "\n" + ic,
                         tstop, saves, name, tops=["pll.sp"])
        return spicerun.run(self.dir, name, deck, tstop)


def ring_frequency(t, v, level, win):
    c = spicerun.crossings(t, v, level)
    c = c[(c >= win[0]) & (c <= win[1])]
    if len(c) < 10:
        raise spicerun.SimFailed("the ring did not oscillate (%d edges in the window)" % len(c))
    return (len(c) - 1) / (c[-1] - c[0])


def nearest(edges, t):
    return edges[np.argmin(abs(edges - t))]


def pm_spurs(edges, fm_list):
    """Sideband levels (dBc) of the phase modulation seen on a clock's rising edges.

    The edge times are fitted with a straight line (mean period); the residuals, as phase in
    radians of the carrier, are the phase modulation sampled once a cycle. For phase modulation
    beta cos(2 pi fm t) each sideband is 20 log10(beta / 2) dBc.
    """
    k = np.arange(len(edges))
    a, b = np.polyfit(k, edges, 1)
    phase = 2 * np.pi * (edges - (a * k + b)) / a
    out = []
    for fm in fm_list:
        beta = 2 * abs(np.sum(phase * np.exp(-2j * np.pi * fm * edges))) / len(edges)
        out.append(20 * np.log10(max(beta, 1e-12) / 2))
    return out, 1 / a


def main():
    t_start = time.time()
    try:
        b = Bench()
        vdd = b.vdd
        # 1. oscillator run
        band, vctl, f_osc, kvco, table = b.find_band_and_vctl()
        print("band = %d" % band)
        print("vctl_start_v = %.4f" % vctl)
        print("fosc_ghz = %.5f" % (f_osc / 1e9))
        print("kvco_ghz_per_v = %.3f" % (kvco / 1e9))
        code = GAIN_CODE
        print("gain_code = %d" % code)
        for bc in sorted(table):
            print("osc band %2d at vdd/2: %.4f GHz" % (bc, table[bc] / 1e9))
        # 2. free run of the whole deck (pump off, helper off)
        fr = b.loop_deck("free", band, vctl, 0.0, FREE_STOP, closed=False, step=False)
        t = fr["time"]
        f_free = ring_frequency(t, fr["v(p0)"], vdd / 2, (T_REL, FREE_STOP))
        print("ffree_ghz = %.5f" % (f_free / 1e9))
        print("r6_error_pct = %.3f" % abs(100 * (f_free / f_osc - 1)))
        fb = spicerun.crossings(t, fr["v(fb)"], vdd / 2)
        fb = fb[fb > T_REL]
        refd = spicerun.crossings(t, fr["v(refd)"], vdd / 2)
        if len(fb) < 1 or len(refd) < 1:
            raise spicerun.SimFailed("free run: no fb or refd edge (fb %d, refd %d)"
                                     % (len(fb), len(refd)))
        # place the reference so that refd lags fb by PHI0: the ring starts PHI0 early
        delay = (fb[0] - refd[0] + PHI0) % TREF
        print("ref_delay_ns = %.4f" % (delay * 1e9))
        # 3. closed loop
        t0 = time.time()
        lp = b.loop_deck("loop", band, vctl, delay, T_STOP, closed=True, step=True, code=code)
        print("loop_wall_s = %.0f" % (time.time() - t0))
        report(lp, vdd, delay)
    except spicerun.SimFailed as e:
        print("loop bench failed: %s" % e)
        return 1
    print("bench_wall_s = %.0f" % (time.time() - t_start))
    return 0


def phase_report(t, p0v, ckv, vdd, delay, folder):
    """Lock and step-response figures from the ring node and the sampling clock of a loop run.

    Prints them, writes step.csv in FOLDER, and returns the ring edges, the judged window
    (the last N_LAST reference periods) and `locked`.
    """
    print("timepoints = %d" % len(t))
    p0 = spicerun.crossings(t, p0v, vdd / 2)
    ck = spicerun.crossings(t, ckv, vdd / 2)
    ck = ck[ck > 5e-9]
    # ring edge against each sampling edge (ck rising), and the number of ring cycles a period,
    # counted in windows half a ring period early so that a ring edge sitting on ck counts once
    e = np.array([nearest(p0, c) - c for c in ck])
    h = 0.5 / F_TARGET
    cycles = np.array([np.sum((p0 >= ck[i] - h) & (p0 < ck[i + 1] - h)) for i in range(len(ck) - 1)])
    last = slice(len(ck) - N_LAST - 1, len(ck) - 1)
    t_a, t_b = ck[last][0], ck[last][-1] + TREF
    print("judged_from_ns = %.2f" % (t_a * 1e9))
    el = e[last]
    drift = abs(el[-8:].mean() - el[:8].mean())
    spread = el.max() - el.min()
    locked = int(bool(np.all(cycles[last] == N)) and drift < 1e-12 and spread < 3e-12)
    print("ring_cycles_per_period_min = %d" % cycles[last].min())
    print("ring_cycles_per_period_max = %d" % cycles[last].max())
    print("phase_to_ck_ps = %.3f" % (el.mean() * 1e12))
    print("phase_drift_ps = %.3f" % (drift * 1e12))
    print("phase_spread_ps = %.3f" % (spread * 1e12))
    print("initial_phase_to_ck_ps = %.3f" % (e[0] * 1e12))
    # response to the reference step: ring edge against the unstepped reference grid
    t_step = T_STEP + T_FIRST + delay
    stepped = ck > t_step
    r = e + np.where(stepped, D_STEP, 0.0)
    before = r[(~stepped) & (ck > T_STEP - 40e-9)].mean()
    resp = (r[stepped] - before) / D_STEP
    print("step_peak_pct = %.1f" % (100 * resp.max()))
    bad = np.nonzero(abs(resp - 1) > 0.1)[0]
    print("step_settle10_ns = %.1f" % ((ck[stepped][bad[-1]] - t_step) * 1e9 if len(bad) else 0))
    np.savetxt(os.path.join(folder, "step.csv"), np.column_stack([ck, e, r]), delimiter=",",
               header="ck_rise_s,ring_minus_ck_s,ring_vs_unstepped_grid_s")
    return p0, t_a, t_b, locked


def report(d, vdd, delay):
    t = d["time"]
    _, t_a, t_b, locked = phase_report(t, d["v(p0)"], d["v(xpll.ck)"], vdd, delay,
                                       os.environ["SIGNOFF_DIR"])
    # spurs on the converter clock
    out = spicerun.crossings(t, d["v(out)"], vdd / 2)
    out = out[(out >= t_a) & (out < t_b)]
    (s250, s500), f_out = pm_spurs(out, [FREF, 2 * FREF])
    print("fout_ghz = %.5f" % (f_out / 1e9))
    print("spur250_dbc = %.2f" % s250)
    print("spur500_dbc = %.2f" % s500)
    # power over the judged periods
    w = (t >= t_a) & (t <= t_b)
    i_avg = np.trapezoid(-d["i(vdd)"][w], t[w]) / (t[w][-1] - t[w][0])
    print("power_mw = %.3f" % (1e3 * vdd * i_avg))
    # helper (design review R1): charge a reference cycle, and lk sampled at refd
    q_help = np.trapezoid(d["i(v.xpll.vhelp)"][w], t[w]) / N_LAST
    q_abs = np.trapezoid(abs(d["i(v.xpll.vhelp)"][w]), t[w]) / N_LAST
    print("helper_charge_fc = %.4f" % (q_help * 1e15))
    print("helper_abs_charge_fc = %.4f" % (q_abs * 1e15))
    refd = spicerun.crossings(t, d["v(refd)"], vdd / 2)
    refd = refd[(refd >= t_a) & (refd < t_b)]
    lk = np.interp(refd, t, d["v(lk)"]) > vdd / 2
    print("lk_high_share = %.3f" % (lk.mean() if len(lk) else float("nan")))
    fbe = spicerun.crossings(t, d["v(fb)"], vdd / 2)
    dl = np.array([nearest(fbe, x) - x for x in refd]) if len(refd) and len(fbe) else [np.nan]
    print("fb_minus_refd_ps = %.2f" % (1e12 * np.mean(dl)))
    print("locked = %d" % locked)


if __name__ == "__main__":
    sys.exit(main())

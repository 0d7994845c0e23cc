#!/usr/bin/env python3
"""putbackpll core loop, behavioural blocks swapped one at a time for transistors.

    python3 bench/behavioural/run.py [--swap sspd,cp,...] [--corner tt] [--out DIR]

Builds the core loop (bench/behavioural/core.sp) from the behavioural blocks in this folder,
with the blocks named in --swap taken from spice/ instead; finds the reference delay that puts
the ring PHI0 early from a free run with the pump off, then runs 600 ns closed with the
reference stepped 10 ps later at 250 ns, and prints the lock figures and the step response of the
ring phase. Used to set the loop filter and the Gm target and to swap blocks in one by one.
"""
import argparse
import os
import sys
import time
import tomllib


HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
import spicerun  # noqa: E402
from pll import (FREF, TREF, T_STOP, T_STEP, D_STEP, PHI0, TMAX, T_FIRST, REF_EDGE, REF_RS,  # noqa: E402
                 GAIN_CODE, bits, phase_report, pm_spurs, ring_frequency)

ROOT = os.path.dirname(os.path.dirname(HERE))
BLOCKS = ["bias", "refbuf", "sspd", "cp", "lf", "vco", "div2"]


def corner(name):
    with open(os.path.join(ROOT, "signoff", "putbackpll.limits.toml"), "rb") as f:
        lim = tomllib.load(f)
    c = [c for c in lim["corner"] if c["name"] == name][0]
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "asap7/models/ngspice",
                          "7nm_%s.pm" % c["process"].upper())
    p = c.get("params", {})
    return c["vdd"], "\n".join([
        ".include %s" % models, ".temp %g" % c["temp"], ".param vdd=%g" % c["vdd"],
        ".param res_scale=%g cap_scale=%g" % (p.get("res_scale", 1), p.get("cap_scale", 1))])


def deck(title, header, files, params, extra, tstop, name):
    return "\n".join(["* " + title, header] + [".include %s" % f for f in files] + [
        ".param cw=0.15f",
        ".param " + " ".join("%s=%s" % kv for kv in params.items()),
        ".include %s" % os.path.join(HERE, "core.sp"), extra,
        ".options {OPTIONS}",
        ".save v(p0) v(ck) v(vctl)",
        ".tran 1p %.6e 0 %.3e" % (tstop, TMAX),
        ".control", "set filetype=binary", "run", "write %s.raw" % name, ".endc", ".end", ""])


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--swap", default="")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--band", type=int, default=7)
    ap.add_argument("--vctl", type=float, default=0.35)
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "behavioural"))
    a = ap.parse_args()
    swap = [s for s in a.swap.split(",") if s]
    for s in swap:
        if s not in BLOCKS:
            sys.exit("unknown block %s" % s)
    folder = os.path.join(a.out, a.corner + ("_" + "_".join(swap) if swap else "_behavioural"))
    os.makedirs(folder, exist_ok=True)
    vdd, header = corner(a.corner)
    spicerun.spiceinit(folder, osdi=True)
    files = [os.path.join(ROOT, "spice", b + ".sp") if b in swap else os.path.join(HERE, b + ".sp")
             for b in BLOCKS]
    params = {"pdcp": 1}
    for k, v in enumerate(bits(a.band, 4)):
        params["bb%d" % k] = v
    for k, v in enumerate(bits(GAIN_CODE, 4)):
        params["gg%d" % k] = v
    ic = ".ic v(p0)=0 v(p1)=%g v(vctl)=%.5f v(xlf.c1n)=%.5f" % (vdd, a.vctl, a.vctl)
    if "vco" not in swap:
        ic = ".ic v(vctl)=%.5f v(xlf.c1n)=%.5f v(xvco.psi)=0" % (a.vctl, a.vctl)

    def refin(delay, tstop, step):
        pwl = spicerun.pwl_clock(TREF, T_FIRST + delay, tstop, vdd, REF_EDGE,
                                 shift_at=T_STEP + T_FIRST + delay if step else None, shift=D_STEP)
        return "Vref refsrc 0 %s\nRref refsrc refin {%d*res_scale}" % (pwl, REF_RS)
    try:
        free_stop = 8e-9
        d = spicerun.run(folder, "free", deck("core free run", header, files, params,
                                              refin(0, free_stop, False) + "\n" + ic, free_stop,
                                              "free"), free_stop)
        t = d["time"]
        f_free = ring_frequency(t, d["v(p0)"], vdd / 2, (2e-9, free_stop))
        p0 = spicerun.crossings(t, d["v(p0)"], vdd / 2)
        ck = spicerun.crossings(t, d["v(ck)"], vdd / 2)
        # first sampling edge PHI0 after a ring rising edge
        delay = (p0[p0 > ck[0]][0] - ck[0] + PHI0) % (1 / f_free)
        print("free_run_ghz = %.5f" % (f_free / 1e9))
        params["pdcp"] = 0
        t0 = time.time()
        d = spicerun.run(folder, "loop", deck("core loop", header, files, params,
                                              refin(delay, T_STOP, True) + "\n" + ic, T_STOP,
                                              "loop"), T_STOP)
        print("loop_wall_s = %.0f" % (time.time() - t0))
    except spicerun.SimFailed as e:
        print("core loop failed: %s" % e)
        return 1
    p0, t_a, t_b, locked = phase_report(d["time"], d["v(p0)"], d["v(ck)"], vdd, delay, folder)
    print("locked = %d" % locked)
    pe = p0[(p0 >= t_a) & (p0 < t_b)]
    (s250, s500), f_out = pm_spurs(pe, [FREF, 2 * FREF])
    print("spur250_p0_dbc = %.2f" % s250)
    print("spur500_p0_dbc = %.2f" % s500)
    print("vctl_end_v = %.4f" % d["v(vctl)"][-1])
    print("data: %s" % folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Noise decks of the model bench."""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib  # noqa: E402
import spicerun  # noqa: E402

NOISE_SWEEP = "dec 8 1e3 1e12"      # .noise sweep: flicker to well past the hold's bandwidth
FREF = 250e6
TREF = 1 / FREF
KICKS = 20                          # charge kicks of the impulse sensitivity run
KICK_SPACING = 5                    # ring cycles from one kick to the next: 3 to settle, 2 to fit
KICK_CHARGE = 1e-15                 # C a kick: a few % of the node's charge swing
KICK_WIDTH = 2e-12                  # triangle base of a kick's current
SETTLE = 1.5e-9                     # bias and ring settling before the first kick
ISF_STEPS = 200                     # least steps a ring cycle, as a jitter figure needs
BIAS_POINTS = 12                    # bias points of the ring's cycle for .noise, a multiple of 3
SHARED_RATIO = 2.0                  # noise into p1 and p0 this close: a device of the bias path
REF_EDGE = 50e-12                   # reference source edges, 0 to 100 %
REF_RS = 200                        # reference source resistance, Ohm (an ideal R: spreads)


def ports(netlist, name):
    """Port names of subcircuit NAME in the cells' netlist."""
    text = open(netlist).read()
    m = re.search(r"^\.subckt\s+%s\s+(.*(?:\n\+.*)*)" % name, text, re.M | re.I)
    if not m:
        raise spicerun.SimFailed("no subcircuit %s in %s" % (name, netlist))
    return [w for w in m.group(1).replace("\n+", " ").split() if "=" not in w]


def instance(ctx, name, cell, nets):
    """An instance line of CELL with NETS {port: net}; every port must be named."""
    p = ports(ctx.netlist, cell)
    missing = [x for x in p if x not in nets]
    if missing:
        raise spicerun.SimFailed("%s port(s) %s unknown to the noise bench" % (cell, " ".join(missing)))
    return "%s %s %s" % (name, " ".join(nets[x] for x in p), cell)


def noise_deck(ctx, title, body, outputs, source, name):
    """A deck that runs .noise once for each output node and writes NAME.raw (the first) and
    NAME_k.raw, each with every device's spectrum. spicerun.run checks that the data reach the
    stop 'time'; a noise plot's scale is frequency, so it is copied as time."""
    lines = ["* %s (%s)" % (title, ctx.corner), ".include %s" % ctx.header,
             ".include %s" % ctx.netlist, ".param cw=%s" % ctx.cw, body,
             ".options {OPTIONS}", "* KLU breaks .noise", ".option sparse",
             ".control", "set filetype=binary"]
    for k, out in enumerate(outputs):
        raw = name if k == 0 else "%s_%d" % (name, k)
        lines += ["noise v(%s) %s %s 1" % (out, source, NOISE_SWEEP),
                  "setplot noise%d" % (2 * k + 1),
                  "let time = frequency",
                  "write %s.raw all" % raw]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_noise(ctx, title, body, outputs, source, name):
    """Noise spectra: for each output, {'frequency', 'total' (unit^2/Hz), 'devices': {name: S}}."""
    text = noise_deck(ctx, title, body, outputs, source, name)
    f_stop = float(NOISE_SWEEP.split()[-1])
    first = ctx.run(name, text, f_stop)
    results = []
    for k in range(len(outputs)):
        data = first if k == 0 else spicerun.read_raw(os.path.join(ctx.dir, "%s_%d.raw" % (name, k)))
        devices = {}
        for key, v in data.items():
            # Keep each device's total, not its thermal and flicker parts
            if key.startswith("onoise_") and key != "onoise_spectrum" and not re.search(
                    r"_(1overf|thermal|id|rd|rs|rg|ig|shot|flicker|igs|igd|igb)$", key):
                devices[key[len("onoise_"):]] = v ** 2
        results.append({"frequency": data["frequency"], "total": data["onoise_spectrum"] ** 2,
                        "devices": devices})
    return results


# --- Sampler and pump ---------------------------------------------------------------------------

def sampler_variance(ctx):
    """Variance in V^2 of A's sampled difference vap - van: the track-mode noise at the hold
    capacitors, integrated over the whole sweep (kT/C and the tap's noise), with the tap's input
    held at the replica's level m (read back from a short settling run)."""
    nets = {"vin": "vin", "ck": "lo", "ckb": "lo", "ib": "ib_sspd", "vap": "vap", "van": "van",
            "vbp": "vbp", "vbn": "vbn", "pd": "lo", "vdd": "vdd", "vss": "0"}
    common = "\n".join(["Vdd vdd 0 {vdd}", "Vlo lo 0 0",
                        "Xbias lo ib_sspd ib_cp ib_pfd ib_vco vdd 0 bias",
                        instance(ctx, "Xsspd", "sspd", nets)])
    # Read the replica's level while tracking
    settle = 200e-12
    deck = ctx.deck("sampler level", common + "\nVin vin 0 {vdd/2}", tstop=settle, tmax=2e-12,
                    saves=["v(van)"], name="noise_sampler_level")
    level = float(ctx.run("noise_sampler_level", deck, settle)["v(van)"][-1])
    body = common + "\nVin vin 0 dc %.6f ac 1" % level
    out = run_noise(ctx, "sampler track noise", body, ["vap,van"], "Vin", "noise_sampler")[0]
    variance = float(np.trapezoid(out["total"], out["frequency"]))
    benchlib.progress("noise: sampler held difference %.3f mV rms (tap input at %.4f V)"
                      % (np.sqrt(variance) * 1e3, level))
    return {"variance_v2": variance, "level_v": level}


def pump_current_noise(ctx, code, vout):
    """Current noise in A^2/Hz into the pump's output held at VOUT, pair A on (ck high), its
    inputs at vdd / 2 as the pump bench holds them."""
    nets = {"vap": "vcm", "van": "vcm", "vbp": "vcm", "vbn": "vcm", "ck": "hi", "ckb": "lo",
            "ben": "hi", "ib": "ib_cp", "out": "out", "pd": "lo", "vdd": "vdd", "vss": "0"}
    for k, b in enumerate(benchlib.bits(code, 4)):
        nets["g%d" % k] = "hi" if b else "lo"
    body = "\n".join([
        "Vdd vdd 0 {vdd}", "Vlo lo 0 0", "Vhi hi 0 {vdd}", "Vcm vcm 0 dc {vdd/2} ac 1",
        "Xbias lo ib_sspd ib_cp ib_pfd ib_vco vdd 0 bias",
        instance(ctx, "Xcp", "cp", nets),
        "* output held; the current through the holding source read as a voltage",
        "Vhold held 0 %.6f" % vout, "Vsense out held 0", "Hsense sense 0 Vsense 1"])
    out = run_noise(ctx, "pump output noise, code %d" % code, body, ["sense"], "Vcm",
                    "noise_pump")[0]
    benchlib.progress("noise: pump current noise %.3g A/rtHz at 1 MHz"
                      % np.sqrt(np.interp(1e6, out["frequency"], out["total"])))
    return {"frequency_hz": out["frequency"], "psd_a2_per_hz": out["total"]}


# --- Ring ---------------------------------------------------------------------------------------

def _ring_body(ctx, band, vctl, tstop, extra=""):
    params = {"vtune": "%.6f" % vctl}
    for k, b in enumerate(benchlib.bits(band, 4)):
        params["bb%d" % k] = b
    for k, b in enumerate(benchlib.bits(2, 3)):
        params["rr%d" % k] = b
    pwl = spicerun.pwl_clock(TREF, 0.5e-9, tstop, ctx.vdd, REF_EDGE)
    body = "\n".join([
        ".include %s" % os.path.join(benchlib.ROOT, "bench", "osc.sp"),
        "Vref refsrc 0 %s" % pwl,
        "Rref refsrc refin {%d*res_scale}" % REF_RS,
        extra,
        ".ic v(p0)=0 v(p1)=%g" % ctx.vdd])
    return body, params


def kick_times(f_ring):
    """Kick instants: KICK_SPACING cycles apart plus 1 / KICKS of a cycle, so the kicks walk once
    through the cycle."""
    period = 1 / f_ring
    return SETTLE + 2 * period + np.arange(KICKS) * (KICK_SPACING + 1.0 / KICKS) * period


def ring_isf(ctx, band, vctl, f_ring):
    """Impulse sensitivity of p0 from one transient of the ring on its loads as in use, with
    KICKS charge kicks into p0. Returns the kick phases, h in rad/C, the period and p0, p1, p2 at
    BIAS_POINTS phases of a settled cycle before the first kick."""
    from model import noise as model_noise
    kicks = kick_times(f_ring)
    tstop = kicks[-1] + (KICK_SPACING + 1) / f_ring
    pts = ["0 0"]
    height = 2 * KICK_CHARGE / KICK_WIDTH
    for t in kicks:
        pts += ["%.6e 0" % t, "%.6e %.6g" % (t + KICK_WIDTH / 2, height), "%.6e 0" % (t + KICK_WIDTH)]
    kick = "* charge kicks into p0\nIkick 0 p0 PWL(%s)" % " ".join(pts)
    body, params = _ring_body(ctx, band, vctl, tstop, kick)
    deck = ctx.deck("ring impulse sensitivity, band %d, vctl %.4f V" % (band, vctl), body,
                    tstop=tstop, tmax=1 / (ISF_STEPS * f_ring),
                    saves=["v(p0)", "v(p1)", "v(p2)"],
                    name="noise_isf", params=params)
    benchlib.progress("noise: ring impulse sensitivity, %d kicks of %.2g C over %.1f ns"
                      % (KICKS, KICK_CHARGE, tstop * 1e9))
    d = ctx.run("noise_isf", deck, tstop)
    t = d["time"]
    half = ctx.vdd / 2
    rising = spicerun.crossings(t, d["v(p0)"], half)
    try:
        phase, h, period = model_noise.isf_from_crossings(rising, kicks, KICK_CHARGE)
    except ValueError as e:
        raise spicerun.SimFailed("impulse sensitivity: %s" % e)
    # Read the bias points from the last whole cycle before the first kick
    before = rising[rising < kicks[0] - 0.2 * period]
    if before.size < 2:
        raise spicerun.SimFailed("impulse sensitivity: no settled cycle before the first kick")
    start = before[-2]
    x = np.arange(BIAS_POINTS) * 2 * np.pi / BIAS_POINTS
    times = start + x / (2 * np.pi) * (before[-1] - before[-2])
    nodes = {k: np.interp(times, t, d["v(%s)" % k]).tolist() for k in ("p0", "p1", "p2")}
    return {"phase_rad": phase, "isf_rad_per_c": h, "period_s": period, "bias_phase_rad": x,
            "bias_nodes_v": nodes}


def ring_node_noise(ctx, band, vctl, nodes):
    """Current noise of every device into p0, and into p1, at each bias point, the ring held there
    by sources on p0, p1 and p2. A device is shared by every stage (the bias path) when the noise it
    puts into p1 a third of a cycle later, where stage 0 stands as stage 2 stood, is that into p0
    within a factor of SHARED_RATIO, at 1 MHz."""
    def one(k):
        body = "\n".join([
            "Vdd vdd 0 {vdd}", "Vlo lo 0 0",
            "Vtune vctl 0 dc %.6f ac 1" % vctl,
            "\n".join("Vb%d b%d 0 %s" % (i, i, "{vdd}" if b else "0")
                      for i, b in enumerate(benchlib.bits(band, 4))),
            "Xbias lo ib_sspd ib_cp ib_pfd ib_vco vdd 0 bias",
            "Xvco vctl ib_vco b0 b1 b2 b3 lo p0 p1 p2 vdd 0 vco",
            "* ring held at the bias point; the currents into p0 and p1 read as voltages",
            "Vh0 h0 0 %.6f" % nodes["p0"][k], "Vs0 p0 h0 0", "Hs0 s0 0 Vs0 1",
            "Vh1 h1 0 %.6f" % nodes["p1"][k], "Vs1 p1 h1 0", "Hs1 s1 0 Vs1 1",
            "Vh2 p2 0 %.6f" % nodes["p2"][k]])
        return run_noise(ctx, "ring bias point %d" % k, body, ["s0", "s1"], "Vtune",
                         "noise_ring_%02d" % k)
    points = len(nodes["p0"])
    if points % 3:
        raise spicerun.SimFailed("the ring's bias points must be a multiple of 3")
    runs = benchlib.run_all(one, list(range(points)))
    f = runs[0][0]["frequency"]
    names = sorted(runs[0][0]["devices"])

    def psd(k, out, d):
        return runs[k][out]["devices"].get(d, np.zeros_like(f))
    device_psd = {d: np.array([psd(k, 0, d) for k in range(points)]) for d in names}
    # Compare each device's noise into p0 with its noise into p1 a third of a cycle later
    at = int(np.argmin(abs(np.log(f / 1e6))))
    later = [(k + 2 * points // 3) % points for k in range(points)]
    shared = []
    for d in names:
        into_p0 = sum(psd(k, 0, d)[at] for k in range(points))
        into_p1 = sum(psd(later[k], 1, d)[at] for k in range(points))
        if into_p0 > 0 and 1 / SHARED_RATIO < into_p1 / into_p0 < SHARED_RATIO:
            shared.append(d)
    # Drop devices that put no noise into p0
    peak = max(np.max(v) for v in device_psd.values())
    device_psd = {d: v for d, v in device_psd.items() if np.max(v) > 1e-9 * peak}
    shared = [d for d in shared if d in device_psd]
    benchlib.progress("noise: ring, %d noisy devices at p0, %d shared by every stage"
                      % (len(device_psd), len(shared)))
    return {"frequency_hz": f, "device_psd": device_psd, "shared": shared}


def measure(ctx, blocks, clock=None, n=24):
    """Every noise measurement the jitter estimate uses, at the lock point of N. CLOCK, when
    given, times each part (its stage(name) is called after it)."""
    def stage(name):
        if clock is not None:
            clock.stage(name)
    point = blocks["lock"][n]
    out = {"ratio": n, "sampler": sampler_variance(ctx)}
    stage("noise sampler")
    code = trim_code(blocks, n)
    out["pump"] = pump_current_noise(ctx, code, point["vctl_lock_v"])
    out["pump"]["code"] = code
    stage("noise pump")
    isf = ring_isf(ctx, point["band"], point["vctl_lock_v"], n * FREF)
    out["ring_isf"] = isf
    stage("noise ring isf")
    out["ring_noise"] = ring_node_noise(ctx, point["band"], point["vctl_lock_v"],
                                        isf["bias_nodes_v"])
    stage("noise ring devices")
    return out


def trim_code(blocks, n):
    """The pump code the trim table gives at N with the ideal count difference (code 8 when there
    is no table yet)."""
    from model import trim
    point = blocks["lock"][n]
    try:
        return trim.code_for(n, int(round(trim.ideal_difference(point["f_low_hz"],
                                                                  point["f_high_hz"]))))
    except ValueError:
        return 8

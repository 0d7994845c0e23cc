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
KVCO_TOLERANCE = 0.10               # Kvco from the impulse sensitivity against the measured one
REF_EDGE = 50e-12                   # reference source edges, 0 to 100 %
REF_RS = 200                        # reference source resistance, Ohm (an ideal R: spreads)
REF_CYCLES = 3                      # reference cycles of the edge run; the last rising edge is read
REF_TMAX = 0.5e-12                  # edge run step: a few hundred steps an edge
REF_WINDOW_LEVEL = 0.1              # a node slews from 10 % of its swing to its crossing
WHITE_FREQUENCY = 10e9              # current noise read as white here, far above flicker
CHOKE = 1e9                         # H: holds a stack's inner node at DC, open from 1 kHz up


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


def noise_deck(ctx, title, body, outputs, source, name, cells=""):
    """A deck that runs .noise once for each output node and writes NAME.raw (the first) and
    NAME_k.raw, each with every device's spectrum and, as the vector 'level', the output's value
    at the operating point. spicerun.run checks that the data reach the stop 'time'; a noise
    plot's scale is frequency, so it is copied as time. CELLS are extra subcircuits."""
    lines = ["* %s (%s)" % (title, ctx.corner), ".include %s" % ctx.header,
             ".include %s" % ctx.netlist, cells, ".param cw=%s" % ctx.cw, body,
             ".options {OPTIONS}", "* KLU breaks .noise", ".option sparse",
             ".control", "set filetype=binary", "op"]
    lines += ["let level%d = v(%s)" % (k, out) for k, out in enumerate(outputs)]
    for k, out in enumerate(outputs):
        raw = name if k == 0 else "%s_%d" % (name, k)
        lines += ["noise v(%s) %s %s 1" % (out, source, NOISE_SWEEP),
                  "setplot noise%d" % (2 * k + 1),
                  "let time = frequency",
                  "let level = 0 * frequency + op1.level%d" % k,
                  "write %s.raw all" % raw]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_noise(ctx, title, body, outputs, source, name, cells=""):
    """Noise spectra: for each output, {'frequency', 'total' (unit^2/Hz), 'devices': {name: S},
    'level': the output at the operating point}."""
    text = noise_deck(ctx, title, body, outputs, source, name, cells)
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
                        "devices": devices, "level": float(data["level"][0])})
    return results


def run_transfers(ctx, title, body, output, sources, name, cells=""):
    """DC transfers into the node OUTPUT from each of SOURCES at the operating point, in order.
    Each tf solves the operating point again, so a deck takes only the sources it needs."""
    lines = ["* %s (%s)" % (title, ctx.corner), ".include %s" % ctx.header,
             ".include %s" % ctx.netlist, cells, ".param cw=%s" % ctx.cw, body,
             ".options {OPTIONS}", ".control", "set filetype=binary", "op",
             "let time = 1", "write %s.raw time" % name]
    for j, s in enumerate(sources):
        lines += ["tf v(%s) %s" % (output, s),
                  "print transfer_function %s %s.tf" % (">>" if j else ">", name)]
    lines += [".endc", ".end", ""]
    path = os.path.join(ctx.dir, name + ".tf")
    if os.path.exists(path):
        os.remove(path)
    ctx.run(name, "\n".join(lines), 1.0)
    return read_transfers(path, len(sources))


def read_transfers(path, count):
    """COUNT values from the lines 'transfer_function = x' that the deck printed to PATH."""
    try:
        lines = [ln for ln in open(path).read().splitlines() if ln.strip()]
    except OSError:
        raise spicerun.SimFailed("no DC transfers written to %s" % path)
    values = []
    for ln in lines:
        m = re.match(r"^\s*transfer_function\s*=\s*(\S+)\s*$", ln)
        if not m:
            raise spicerun.SimFailed("%s: unparsed line %r" % (path, ln))
        values.append(float(m.group(1)))
    if len(values) != count or not np.all(np.isfinite(values)):
        raise spicerun.SimFailed("%s: %d finite transfers of %d" % (path, len(values), count))
    return values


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


def probed_subcircuit(text, name):
    """The subcircuit NAME of the netlist TEXT again as NAME_probe with a source of 0 A across
    every transistor's channel and every resistor, named Ip and the device's name, through which
    a DC transfer reads the device's own noise path. Returns (the text, the device names)."""
    cells = benchlib.subcircuits(text)
    if name not in cells:
        raise spicerun.SimFailed("no subcircuit %s in the cells' netlist" % name)
    ports, params, body = cells[name]
    probes, names = [], []
    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "n":
            benchlib.model_index(words)
            drain, source = words[1], words[3]
        elif kind == "r":
            drain, source = words[1], words[2]
        elif kind == "c":
            continue
        else:
            raise spicerun.SimFailed("%s: element %s unknown to the noise bench" % (name, words[0]))
        names.append(words[0].lower())
        probes.append("Ip%s %s %s dc 0" % (words[0], drain, source))
    head = ".subckt %s_probe %s %s" % (name, " ".join(ports), params)
    return "\n".join([head.rstrip()] + body + probes + [".ends %s_probe" % name]), names


def ring_node_noise(ctx, band, vctl, nodes):
    """Current noise of every device into p0, and into p1, at each bias point, the ring held there
    by sources on p0, p1 and p2, with the signed DC transfer into p0 of vctl and of a current
    across each device. A device is shared by every stage (the bias path) when the noise it puts
    into p1 a third of a cycle later, where stage 0 stands as stage 2 stood, is that into p0
    within a factor of SHARED_RATIO, at 1 MHz."""
    def body(k, suffix):
        return "\n".join([
            "Vdd vdd 0 {vdd}", "Vlo lo 0 0",
            "Vtune vctl 0 dc %.6f ac 1" % vctl,
            "\n".join("Vb%d b%d 0 %s" % (i, i, "{vdd}" if b else "0")
                      for i, b in enumerate(benchlib.bits(band, 4))),
            "Xbias lo ib_sspd ib_cp ib_pfd ib_vco vdd 0 bias%s" % suffix,
            "Xvco vctl ib_vco b0 b1 b2 b3 lo p0 p1 p2 vdd 0 vco%s" % suffix,
            "* ring held at the bias point; the currents into p0 and p1 read as voltages",
            "Vh0 h0 0 %.6f" % nodes["p0"][k], "Vs0 p0 h0 0", "Hs0 s0 0 Vs0 1",
            "Vh1 h1 0 %.6f" % nodes["p1"][k], "Vs1 p1 h1 0", "Hs1 s1 0 Vs1 1",
            "Vh2 p2 0 %.6f" % nodes["p2"][k]])

    def one(k):
        return run_noise(ctx, "ring bias point %d" % k, body(k, ""), ["s0", "s1"], "Vtune",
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
    # Read the signed transfer into p0 of vctl and of a current across each noisy device, through
    # probes named as ngspice names the device, i.xvco.ipnvbn beside n.xvco.nvbn
    text = open(ctx.netlist).read()
    cells, probe = [], {}
    for instance_name, cell in (("xbias", "bias"), ("xvco", "vco")):
        probed, devices = probed_subcircuit(text, cell)
        cells.append(probed)
        probe.update({"%s.%s.%s" % (d[0], instance_name, d): "i.%s.ip%s" % (instance_name, d)
                      for d in devices})
    missing = [d for d in device_psd if d not in probe]
    if missing:
        raise spicerun.SimFailed("ring noise: no probe across %s" % " ".join(missing))
    noisy = sorted(device_psd)
    sources = ["Vtune"] + [probe[d] for d in noisy]

    def two(k):
        return run_transfers(ctx, "ring bias point %d, transfers into p0" % k, body(k, "_probe"),
                             "s0", sources, "transfer_ring_%02d" % k, "\n".join(cells))
    gains = np.array(benchlib.run_all(two, list(range(points))))
    benchlib.progress("noise: ring, %d noisy devices at p0, %d shared by every stage"
                      % (len(device_psd), len(shared)))
    return {"frequency_hz": f, "device_psd": device_psd, "shared": shared,
            "device_transfer": {d: gains[:, j + 1] for j, d in enumerate(noisy)},
            "vctl_transfer_a_per_v": gains[:, 0]}


# --- Reference path ------------------------------------------------------------------------------
# ck's rising edge gets its timing noise from every node it passes, refin's source included. At the
# moment node k crosses vdd / 2 the block's nodes are held at their levels from the edge run,
# and .noise gives the current noise S_k into node k and the operating point its charging current
# I_k. White current noise that node k integrates over its slewing time w_k moves its crossing by
#     sigma_k^2 = (S_k / 2) w_k / I_k^2
# (S one-sided, so S / 2 is the two-sided density), and the noise below 1 / w_k that rises above
# the white floor moves it by S(f) w_k^2 / I_k^2 per Hz.

def open_subcircuit(text, name):
    """The subcircuit NAME of the netlist TEXT again as NAME_open with every internal node as a
    port after its own ports. Returns (the subcircuit's text, its ports, its internal nodes, its
    devices as (node list, gate node or None))."""
    cells = benchlib.subcircuits(text)
    if name not in cells:
        raise spicerun.SimFailed("no subcircuit %s in the cells' netlist" % name)
    ports, params, body = cells[name]
    internal, devices = [], []
    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "n":
            nodes = [w.lower() for w in words[1:benchlib.model_index(words)]]
            gate = nodes[1]
        elif kind in "cr":
            nodes, gate = [w.lower() for w in words[1:3]], None
        else:
            raise spicerun.SimFailed("%s: element %s unknown to the noise bench" % (name, words[0]))
        devices.append((nodes, gate))
        internal += [x for x in nodes if x not in ports and x not in internal and x != "0"]
    head = ".subckt %s_open %s %s" % (name, " ".join(ports + internal), params)
    return "\n".join([head.rstrip()] + body + [".ends %s_open" % name]), ports, internal, devices


def gate_chain(devices, start, end, rails):
    """Nodes from START to END through the fewest transistors, each step from a device's gate to
    its other nodes (not the RAILS): the path an edge takes."""
    parent = {start: None}
    queue = [start]
    while queue:
        node = queue.pop(0)
        for nodes, gate in devices:
            if gate != node:
                continue
            for x in nodes:
                if x not in parent and x not in rails and x != gate:
                    parent[x] = node
                    queue.append(x)
    if end not in parent:
        raise spicerun.SimFailed("no path through gates from %s to %s" % (start, end))
    chain = [end]
    while parent[chain[-1]] is not None:
        chain.append(parent[chain[-1]])
    return chain[::-1]


def edge_point(t, v, level, after, swing, window_level=REF_WINDOW_LEVEL):
    """The first crossing of LEVEL after AFTER in either direction: (time, slope in V/s, slewing
    window in s). The window runs from the last time the node was within WINDOW_LEVEL of SWING
    of the rail it left to the crossing."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    a = v - level
    k = np.nonzero((t[:-1] >= after) & (np.sign(a[:-1]) != np.sign(a[1:])) & (a[1:] != 0))[0]
    if k.size == 0:
        raise ValueError("no crossing of %.3f V after %.4g s" % (level, after))
    k = k[0]
    slope = (v[k + 1] - v[k]) / (t[k + 1] - t[k])
    crossing = t[k] - a[k] / slope
    if slope > 0:
        away = np.nonzero(v[:k + 1] <= window_level * swing)[0]
    else:
        away = np.nonzero(v[:k + 1] >= (1 - window_level) * swing)[0]
    if away.size == 0:
        raise ValueError("the node never sat at its rail before the crossing at %.4g s" % crossing)
    start = t[away[-1]]
    return float(crossing), float(slope), float(crossing - start)


def edge_jitter(white, window, current):
    """RMS shift in s of a crossing from white current noise WHITE (A^2/Hz, one-sided) integrated
    for WINDOW s onto a node charged by CURRENT A."""
    if not (white >= 0 and window > 0 and abs(current) > 0):
        raise ValueError("edge jitter of %r A^2/Hz over %r s at %r A" % (white, window, current))
    return float(np.sqrt(white / 2 * window) / abs(current))


def reference_noise(ctx, cell="refbuf"):
    """Timing noise of ck's rising edge from refbuf and from refin's source (200 Ohm, 50 ps
    edges): one edge run on the block's loads in use, then .noise with the block held at each
    node's crossing. Returns the white rms jitter of each share, their low-frequency excess as a
    timing spectrum in s^2/Hz, and each node's figures."""
    text, cell_ports, internal, devices = open_subcircuit(open(ctx.netlist).read(), cell)
    chain = gate_chain(devices, "refin", "ck", {"vdd", "vss", "0"})
    # Hold the nodes that drive a gate. A node inside a stack is held through a choke: its level
    # is the edge run's, and its devices' noise reaches the output through the stack.
    gates = {gate for _, gate in devices}
    held = internal + [x for x in ("ck", "ckb", "clk") if x in cell_ports]
    net = {x: "buf_%s" % x for x in internal}
    nets = {"refin": "refin", "ck": "ck", "ckb": "ckb", "clk": "clk", "pd": "lo", "vdd": "vdd",
            "vss": "0"}
    nets.update({"d%d" % k: "hi" if b else "lo" for k, b in enumerate(benchlib.bits(128, 8))})
    nets.update(net)
    missing = [x for x in cell_ports if x not in nets]
    if missing:
        raise spicerun.SimFailed("%s port(s) %s unknown to the noise bench"
                                 % (cell, " ".join(missing)))
    buffer = "Xbuf %s %s_open" % (" ".join(nets[x] for x in cell_ports + internal), cell)

    # Run the edges on the block's loads in use
    edge = 0.5e-9 + (REF_CYCLES - 1) * TREF
    tstop = edge + TREF / 4
    pwl = spicerun.pwl_clock(TREF, 0.5e-9, tstop, ctx.vdd, REF_EDGE)
    sampler = {"vin": "vcm", "ck": "ck", "ckb": "ckb", "ib": "ib_sspd", "vap": "vap", "van": "van",
               "vbp": "vbp", "vbn": "vbn", "pd": "lo", "vdd": "vdd", "vss": "0"}
    pump = {"vap": "vap", "van": "van", "vbp": "vbp", "vbn": "vbn", "ck": "ck", "ckb": "ckb",
            "ben": "hi", "ib": "ib_cp", "out": "out", "pd": "lo", "vdd": "vdd", "vss": "0"}
    pump.update({"g%d" % k: "hi" if b else "lo" for k, b in enumerate(benchlib.bits(8, 4))})
    body = "\n".join([
        text, "Vdd vdd 0 {vdd}", "Vlo lo 0 0", "Vhi hi 0 {vdd}", "Vcm vcm 0 {vdd/2}",
        "Vout out 0 {vdd/2}",
        "Xbias lo ib_sspd ib_cp ib_pfd ib_vco vdd 0 bias",
        "* unused bias outputs into consumer diodes",
        "Nibv ib_vco ib_vco 0 0 nmos_rvt l=40n nfin=2",
        "Nibp ib_pfd ib_pfd 0 0 nmos_rvt l=40n nfin=2",
        "Vref refsrc 0 %s" % pwl,
        "Rref refsrc refin {%d*res_scale}" % REF_RS,
        buffer,
        instance(ctx, "Xsspd", "sspd", sampler),
        instance(ctx, "Xcp", "cp", pump),
        benchlib.wire_loads(["refin", "ck", "ckb", "clk"]),
        benchlib.logic_loads(["clk"])])
    saves = ["v(refin)", "v(ck)", "v(ckb)", "v(clk)"] + ["v(%s)" % net[x] for x in internal]
    deck = ctx.deck("reference edge", body, tstop=tstop, tmax=REF_TMAX, saves=saves,
                    name="noise_reference_edge")
    benchlib.progress("noise: reference edge run, %d cycles; ck's edge passes %s"
                      % (REF_CYCLES, " ".join(chain)))
    d = ctx.run("noise_reference_edge", deck, tstop)
    t = d["time"]
    half = ctx.vdd / 2

    def wave(x):
        return d["v(%s)" % net.get(x, x)]
    try:
        t_in = edge_point(t, wave("refin"), half, edge - 0.1 * TREF, ctx.vdd)[0]
        points = []
        after = t_in
        for x in chain[1:]:
            crossing, slope, window = edge_point(t, wave(x), half, after, ctx.vdd)
            points.append({"node": x, "time_s": crossing, "slope_v_per_s": slope,
                           "window_s": window})
            after = crossing
    except ValueError as e:
        raise spicerun.SimFailed("reference edge: %s" % e)
    benchlib.progress("noise: ck rises %.1f ps after refin"
                      % ((points[-1]["time_s"] - t_in) * 1e12))

    # Hold the block at each node's crossing
    def one(k):
        p = points[k]
        level = {x: float(np.interp(p["time_s"], t, wave(x))) for x in held + ["refin"]}
        lines = ["Vdd vdd 0 {vdd}", "Vlo lo 0 0", "Vhi hi 0 {vdd}",
                 "* refin through its source resistance, whose noise counts",
                 "Vref refsrc 0 dc %.6f ac 1" % level["refin"],
                 "Rref refsrc refin {%d*res_scale}" % REF_RS, buffer,
                 "* every node held at the crossing, a stack's inner node through a choke; the",
                 "* current into the crossing node read as a voltage"]
        for x in held:
            node = net.get(x, x)
            if x == p["node"]:
                lines += ["Vheld held 0 %.6f" % level[x], "Vsense %s held 0" % node,
                          "Hsense sense 0 Vsense 1"]
            elif x in gates or x not in internal:
                lines.append("Vh_%s %s 0 %.6f" % (node, node, level[x]))
            else:
                lines += ["Vh_%s hold_%s 0 %.6f" % (node, node, level[x]),
                          "Lh_%s %s hold_%s %g" % (node, node, node, CHOKE)]
        out = run_noise(ctx, "reference edge at %s" % p["node"], "\n".join(lines), ["sense"],
                        "Vref", "noise_reference_%02d" % k, cells=text)[0]
        return out
    runs = benchlib.run_all(one, list(range(len(points))))
    f = runs[0]["frequency"]
    shares = {"refbuf": 0.0, "source": 0.0}
    excess = {"refbuf": np.zeros_like(f), "source": np.zeros_like(f)}
    for p, out in zip(points, runs):
        p["current_a"] = out["level"]
        # Split the source resistor from the block's own devices
        parts = {"refbuf": np.zeros_like(f), "source": np.zeros_like(f)}
        for device, psd in out["devices"].items():
            parts["source" if device.lower() == "rref" else "refbuf"] += psd
        # Check that the devices' parts add up to the total
        split = parts["refbuf"] + parts["source"]
        if np.max(abs(split - out["total"]) / out["total"]) > 0.01:
            raise spicerun.SimFailed("reference edge at %s: the devices' noise does not add up "
                                     "to the total" % p["node"])
        for share, psd in parts.items():
            white = float(np.exp(np.interp(np.log(WHITE_FREQUENCY), np.log(f),
                                           np.log(psd + 1e-300))))
            sigma = edge_jitter(white, p["window_s"], p["current_a"])
            p["%s_jitter_s" % share] = sigma
            shares[share] += sigma ** 2
            excess[share] += np.maximum(psd - white, 0) * (p["window_s"] / p["current_a"]) ** 2
        benchlib.progress("noise: %s crosses at %.1f ps, %.1f ps slewing, %.1f uA (%.2f fF), "
                          "%.1f fs from the block, %.1f fs from the source"
                          % (p["node"], (p["time_s"] - t_in) * 1e12, p["window_s"] * 1e12,
                             abs(p["current_a"]) * 1e6,
                             abs(p["current_a"] / p["slope_v_per_s"]) * 1e15,
                             p["refbuf_jitter_s"] * 1e15, p["source_jitter_s"] * 1e15))
    out = {"period_s": TREF, "frequency_hz": f, "nodes": points}
    for share in shares:
        out["%s_jitter_s" % share] = float(np.sqrt(shares[share]))
        out["%s_excess_s2_per_hz" % share] = excess[share]
    white = 2 * (shares["refbuf"] + shares["source"]) * TREF
    benchlib.progress("noise: ck's rising edge %.1f fs rms from refbuf, %.1f fs from refin's source"
                      " (white, %.3g s^2/Hz sampled once a period); %.3g s^2/Hz above that at"
                      " 10 kHz" % (out["refbuf_jitter_s"] * 1e15, out["source_jitter_s"] * 1e15,
                                   white, np.interp(1e4, f, excess["refbuf"] + excess["source"])))
    return out


def check_ring_gain(isf, ring, point):
    """The ring's Kvco at the lock point from its impulse sensitivity and vctl's DC transfer into
    p0 at the held points, through the same sum as the ring's noise, over the Kvco that the
    oscillator runs measured there. Fails beyond KVCO_TOLERANCE: the noise sum is then wrong."""
    from model import noise as model_noise
    kvco = model_noise.ring_gain(isf["phase_rad"], isf["isf_rad_per_c"], isf["bias_phase_rad"],
                                 ring["vctl_transfer_a_per_v"], 1 / isf["period_s"])
    ratio = kvco / point["kvco_hz_per_v"]
    benchlib.progress("noise: Kvco from the impulse sensitivity %.3f GHz/V, %.3f of the "
                      "oscillator runs' %.3f GHz/V" % (kvco / 1e9, ratio,
                                                       point["kvco_hz_per_v"] / 1e9))
    if not abs(ratio - 1) <= KVCO_TOLERANCE:
        raise spicerun.SimFailed("ring noise: the impulse sensitivity gives Kvco %.3f GHz/V, "
                                 "%.3f of the %.3f GHz/V measured; the sum that weights the "
                                 "ring's noise is wrong" % (kvco / 1e9, ratio,
                                                            point["kvco_hz_per_v"] / 1e9))
    return ratio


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
    out["ring_noise"]["kvco_ratio"] = check_ring_gain(isf, out["ring_noise"], point)
    stage("noise ring devices")
    out["reference"] = reference_noise(ctx)
    stage("noise reference")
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

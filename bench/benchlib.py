"""Shared code of the command benches."""
import atexit
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CW = "0.15f"                # wire load on every local net


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number: digits, an optional scale letter, and any unit letters after it, which
    SPICE ignores (10pF is 10 pF, 8kOhm 8 kOhm). Raises ValueError on anything else."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*",
                     text.strip().lower())
    if not m:
        raise ValueError("not a SPICE number: %r" % text)
    return float(m.group(1)) * SCALES.get(m.group(2), 1.0)


def bits(value, n):
    return [(value >> k) & 1 for k in range(n)]


def cpu_seconds():
    """CPU seconds of this process and of every child it has waited for (the ngspice runs)."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        use = resource.getrusage(who)
        total += use.ru_utime + use.ru_stime
    return total


def print_cpu():
    """Print the bench's core time so far as bench_cpu_s; .ci/run sums these lines."""
    print("bench_cpu_s = %.0f" % cpu_seconds(), flush=True)


def workers():
    """Parallel ngspice runs inside one bench. signoff already runs benches and corners side by
    side, so a bench takes few more cores: PUTBACKPLL_JOBS overrides the default of 2."""
    return max(1, int(os.environ.get("PUTBACKPLL_JOBS", "2")))


class Context:
    """What signoff hands a command bench: the corner's header and the cells' netlist."""

    def __init__(self, cw=None):
        need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
        miss = [k for k in need if not os.environ.get(k)]
        if miss:
            raise spicerun.SimFailed("not run by signoff: %s unset" % ", ".join(miss))
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.dir = os.environ["SIGNOFF_DIR"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.temp = float(os.environ.get("SIGNOFF_TEMP", "25"))
        self.res_scale = float(os.environ.get("SIGNOFF_RES_SCALE", "1"))
        self.cap_scale = float(os.environ.get("SIGNOFF_CAP_SCALE", "1"))
        # Take the wire load from PUTBACKPLL_CW where the wireload bench sets it
        self.cw = cw or os.environ.get("PUTBACKPLL_CW") or CW
        try:
            spice_number(self.cw)
        except ValueError:
            raise spicerun.SimFailed("wire load %r is not a SPICE number" % self.cw)
        self.started = time.time()
        spicerun.spiceinit(self.dir)
        # Print the core time however a bench run as a program ends
        main = getattr(sys.modules.get("__main__"), "__file__", None) or ""
        if os.path.dirname(os.path.abspath(main)) == os.path.join(ROOT, "bench"):
            atexit.unregister(print_cpu)
            atexit.register(print_cpu)

    def deck(self, title, body, tstop=None, tmax=None, saves=(), name="run", params=None,
             tops=(), netlist=None, analysis=None, header_extra=""):
        """A transient deck (or ANALYSIS) that writes NAME.raw: header, cells, top levels, cw,
        PARAMS, then BODY (text or a file under bench/)."""
        p = " ".join("%s=%s" % kv for kv in (params or {}).items())
        if body.endswith(".sp") and "\n" not in body:
            body = ".include %s" % os.path.join(ROOT, "bench", body)
        if analysis is None:
            analysis = ".tran 1p %.6e 0 %.3e" % (tstop, tmax)
        return "\n".join([
            "* %s (%s)" % (title, self.corner),
            ".include %s" % self.header,
            header_extra,
            ".include %s" % (netlist or self.netlist),
            "".join(".include %s\n" % os.path.join(ROOT, "spice", f) for f in tops),
            ".param cw=%s" % self.cw,
            logic_params(),
            ".param %s" % p if p else "",
            body,
            ".options {OPTIONS}",
            ".save %s" % " ".join(saves) if saves else "",
            analysis,
            ".control",
            "set filetype=binary",
            "run",
            "write %s.raw" % name,
            ".endc",
            ".end", ""])

    def run(self, name, deck, tstop, first=None):
        return spicerun.run(self.dir, name, deck, tstop, first)

    def wall(self):
        return time.time() - self.started


def run_all(function, items, jobs=None):
    """function(item) for every item, a few side by side; results in order. The first error is
    raised once every run has ended."""
    with ThreadPoolExecutor(jobs or workers()) as pool:
        futures = [pool.submit(function, item) for item in items]
    return [f.result() for f in futures]


def progress(text):
    """A progress line for the bench's log, flushed at once."""
    print("progress: %s" % text, flush=True)


# --- netlist: subcircuits and seeded copies --------------------------------------------------------
# No ASAP7 model has mismatch, so the mismatch benches give every device of a seeded block
# delvtrand = SIGMA_ONE_FIN / sqrt(nfin) x a normal draw from numpy's default_rng(seed). The draws
# run through MISMATCH_BLOCKS in this order, so a block bench's copy of one block takes the same
# draws as the offset bench's copy of every block.
SIGMA_ONE_FIN = 15e-3       # delvtrand sigma of a one-fin device, V
MISMATCH_BLOCKS = ("bias", "refbuf", "sspd", "cp", "lf", "pfd")


def logical_lines(text):
    """Lines with continuations joined, comments and inline $ comments dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.strip())
    return out


def subcircuits(text):
    """{name: (ports, params text, body lines)} of the netlist's subcircuits (lower case)."""
    cells, name = {}, None
    for line in logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            name = words[1].lower()
            ports = [w.lower() for w in words[2:] if "=" not in w]
            params = " ".join(w for w in words[2:] if "=" in w)
            cells[name] = (ports, params, [])
        elif key == ".ends":
            name = None
        elif name is not None:
            cells[name][2].append(line)
    return cells


def ports(netlist, name):
    """Port names of subcircuit NAME in the netlist file NETLIST, as spelt there."""
    words, found = [], False
    for line in open(netlist):
        s = line.split()
        if not found:
            if len(s) > 1 and s[0].lower() == ".subckt" and s[1].lower() == name:
                words, found = s[2:], True
            continue
        if s and s[0] == "+":
            words += s[1:]
        elif line.startswith("+"):
            words += line[1:].split()
        else:
            break
    if not found:
        raise spicerun.SimFailed("no subcircuit %s in %s" % (name, netlist))
    return [w for w in words if "=" not in w]


def model_index(words):
    """Index of the nmos_/pmos_ model name in a device line's words."""
    for k, w in enumerate(words[1:], 1):
        if re.match(r"^[np]mos_\w+$", w, re.I):
            return k
    raise spicerun.SimFailed("device without an nmos_/pmos_ model: %s" % " ".join(words))


def nfin(words):
    """The numeric nfin of a device line's words."""
    for w in words:
        m = re.match(r"^nfin\s*=\s*([0-9.eE+-]+)$", w, re.I)
        if m:
            return float(m.group(1))
    raise spicerun.SimFailed("device without a numeric nfin: %s" % " ".join(words))


def varied(cells, seed, sigma=SIGMA_ONE_FIN, blocks=MISMATCH_BLOCKS, vary=MISMATCH_BLOCKS):
    """Subcircuit text of BLOCKS renamed NAME_sSEED, every device of the blocks in VARY with its
    delvtrand. Children that a block instantiates are copied once per instance, so each gets its
    own draw. Every device takes its draw, varied or not, so a block's draws do not depend on
    VARY. Returns (text, devices varied)."""
    rng = np.random.default_rng(seed)
    out, count = [], 0

    def copy(cell, new, apply):
        nonlocal count
        if cell not in cells:
            raise spicerun.SimFailed("no subcircuit %s in the cells' netlist" % cell)
        ports, params, body = cells[cell]
        lines = [".subckt %s %s %s" % (new, " ".join(ports), params)]
        for k, line in enumerate(body):
            words = line.split()
            first = words[0][0].lower()
            if first == "n":
                m = model_index(words)
                dv = sigma / np.sqrt(nfin(words)) * rng.standard_normal()
                if apply:
                    words.insert(m + 1, "delvtrand=%.6e" % dv)
                    count += 1
            elif first == "x":
                child = [w for w in words[1:] if "=" not in w][-1].lower()
                name = "%s_%d" % (new, k)
                words[words.index([w for w in words[1:] if "=" not in w][-1])] = name
                copy(child, name, apply)
            lines.append(" ".join(words))
        lines.append(".ends %s" % new)
        out.append("\n".join(lines))

    for b in blocks:
        copy(b, "%s_s%d" % (b, seed), b in vary)
    return "\n".join(out) + "\n", count


def seeded_cell(cells, seed, block):
    """Subcircuit text of BLOCK alone, renamed BLOCK_sSEED, with the draws that the offset bench
    gives it under SEED (mismatch in BLOCK only): the text a block bench instantiates per seed."""
    text, _ = varied(cells, seed, vary=(block,))
    head, tail = ".subckt %s_s%d " % (block, seed), ".ends %s_s%d" % (block, seed)
    return text[text.index(head):text.index(tail) + len(tail)] + "\n"


# --- ring source: p0 recorded on the loads in use, as a Fourier series ---------------------------
# The oscillator run of bench/osc.sp holds the transistor vco with its loads as in use (div2 and
# divn on p0, outbuf into 50 fF on p1, the bias, refbuf clocked from a 250 MHz source through its
# source resistance with finite edges, the sampler on p0). The sampler and skewcmp benches play
# its p0 back at exactly N x 250 MHz, with ck's first rising edge of the same run as their time
# reference, so their own decks start the reference at RING_T_FIRST as well.
FREF = 250e6
TREF = 1 / FREF
RING_T_FIRST = 0.5e-9       # first reference edge
RING_REF_EDGE = 50e-12      # reference source edges, 0 to 100 %
RING_REF_RS = 200           # reference source resistance, Ohm (an ideal R: spreads)
RING_BANDS = 16
RING_HEADROOM = 0.18        # usable control range ends, V from each rail (design review R3)
RING_SCAN_BANDS = (3, 12)   # bands run first at mid range to place N x 250 MHz
RING_SETTLE = 0.6e-9        # oscillator run: ring settling before the window
RING_WINDOW = 1.0e-9        # oscillator run: window for frequency and waveform
RING_TMAX = 1.6e-12         # oscillator run: largest step, 50 steps a cycle at 12.5 GHz
RING_TOLERANCE = 0.01       # ring within 1 % of N x 250 MHz before it is played back
RING_HARMONICS = 15         # Fourier series of the recorded ring waveform
WAVE_RMS_LIMIT = 0.01       # V: largest rms misfit of the series to the recorded ring


def fourier(t, v, period, harmonics):
    """Cosine and sine coefficients of one period of v from t = 0; a0 first."""
    if t[0] > 0 or t[-1] < period:
        raise ValueError("the data do not cover one period from t = 0")
    grid = np.arange(512) * period / 512
    w = np.interp(grid, t, v)
    spectrum = np.fft.rfft(w) / w.size
    a = 2 * spectrum.real[:harmonics + 1]
    b = -2 * spectrum.imag[:harmonics + 1]
    a[0] /= 2
    return a, b


def fourier_fit(t, v, frequency, harmonics=RING_HARMONICS):
    """Least-squares Fourier series of v(t) at FREQUENCY: (c, a, b) with
    v = c + sum_h a[h] cos(h w t) + b[h] sin(h w t), h = 1..harmonics, and the rms misfit."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 4 * harmonics or not np.all(np.isfinite(v)):
        raise ValueError("ring waveform missing, short or non-finite")
    w = 2 * np.pi * frequency
    h = np.arange(1, harmonics + 1)
    basis = np.hstack([np.ones((t.size, 1)), np.cos(np.outer(t, h) * w), np.sin(np.outer(t, h) * w)])
    coef, *_ = np.linalg.lstsq(basis, v, rcond=None)
    rms = float(np.sqrt(np.mean((basis @ coef - v) ** 2)))
    return coef[0], coef[1:harmonics + 1], coef[harmonics + 1:], rms


def wave_at(phase, c, a, b):
    """The series at fundamental phase PHASE (rad)."""
    phase = np.asarray(phase, dtype=float)
    h = np.arange(1, len(a) + 1)
    return c + np.cos(np.multiply.outer(phase, h)) @ a + np.sin(np.multiply.outer(phase, h)) @ b


def rising_phase(c, a, b, level):
    """Fundamental phase (rad, [0, 2 pi)) of the series' one rising crossing of LEVEL. Raises
    ValueError when there is not exactly one."""
    grid = np.linspace(0, 2 * np.pi, 20001)
    v = wave_at(grid, c, a, b) - level
    k = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    if k.size != 1:
        raise ValueError("ring waveform crosses mid supply rising %d times a period" % k.size)
    k = k[0]
    return float(grid[k] - v[k] * (grid[k + 1] - grid[k]) / (v[k + 1] - v[k]))


def ring_run(ctx, band, vctl, n, tag):
    """Oscillator run of bench/osc.sp (the vco on its loads in use, refbuf clocked as in use):
    ring frequency in Hz, the recorded p0 after RING_SETTLE, and the first rising edge of ck."""
    name = "sampler_osc_%s_b%02d_v%04d" % (tag, band, round(vctl * 1e4))
    tstop = RING_SETTLE + RING_WINDOW
    params = {"vtune": "%.6f" % vctl}
    for k, bit in enumerate(bits(band, 4)):
        params["bb%d" % k] = bit
    for k, bit in enumerate(bits(n // 2 - 10, 3)):
        params["rr%d" % k] = bit
    body = "\n".join([
        ".include %s" % os.path.join(ROOT, "bench", "osc.sp"),
        "Vref refsrc 0 %s" % spicerun.pwl_clock(TREF, RING_T_FIRST, tstop, ctx.vdd, RING_REF_EDGE),
        "Rref refsrc refin {%d*res_scale}" % RING_REF_RS,
        ".ic v(p0)=0 v(p1)=%g" % ctx.vdd])
    text = ctx.deck("oscillator run, band %d, vctl %.4f V" % (band, vctl), body, tstop=tstop,
                    tmax=RING_TMAX, saves=["v(p0)", "v(ck)"], name=name, params=params)
    d = ctx.run(name, text, tstop)
    t, v = d["time"], d["v(p0)"]
    rises = spicerun.crossings(t, v, ctx.vdd / 2)
    rises = rises[rises >= RING_SETTLE]
    if rises.size < 4:
        raise spicerun.SimFailed("%s: %d ring edges in the window" % (name, rises.size))
    periods = (rises.size - 1) - (rises.size - 1) % 2     # even: div2 loads alternate edges
    f = periods / (rises[periods] - rises[0])
    edges = spicerun.crossings(t, d["v(ck)"], ctx.vdd / 2)
    edges = edges[edges > RING_T_FIRST / 2]
    if edges.size == 0:
        raise spicerun.SimFailed("%s: ck did not rise" % name)
    keep = t >= RING_SETTLE
    return f, t[keep], v[keep], float(edges[0])


RETRY_DV = 0.001    # a run held at a control voltage that fails is run again this much higher


def run_or_higher(run, v, what):
    """RUN(V), or RUN(V + RETRY_DV) once where the first finds no operating point: the bias's
    start-up node (xbias.pdb) fails now and then at ff, -40 C, and converges 1 mV away, which moves
    the ring by less than 0.1 %. The progress line names the run (WHAT) and not the simulator's
    error text, which makes signoff void the run."""
    try:
        return run(v)
    except spicerun.SimFailed:
        progress("%s at %.5f V found no operating point; again %.0f mV higher"
                 % (what, v, RETRY_DV * 1e3))
        return run(v + RETRY_DV)


def ring_tuning(ctx, n, band=None, vctl=None, scan=None):
    """Band, control voltage, ring frequency, recorded p0 (t, v) and ck's first rising edge, with
    the ring within RING_TOLERANCE of N x 250 MHz, from oscillator runs on the loads in use. BAND
    and VCTL, when given, are tried first; SCAN (dict band: frequency at mid range) is shared
    between calls."""
    target = n * FREF
    lo, hi = RING_HEADROOM, ctx.vdd - RING_HEADROOM
    mid = ctx.vdd / 2
    scan = {} if scan is None else scan
    runs = {}

    def at(b, v):
        key = (b, round(v, 5))
        if key not in runs:
            runs[key] = run_or_higher(lambda x: ring_run(ctx, b, x, n, "n%d" % n), v,
                                      "oscillator run at band %d" % b)
            if abs(v - mid) < 1e-9:
                scan[b] = runs[key][0]
        return runs[key]

    if band is not None:
        run = at(band, mid if vctl is None else vctl)
        if abs(run[0] / target - 1) <= RING_TOLERANCE:
            return (band, mid if vctl is None else vctl) + run
    # find the band nearest the target at mid range: geometric fit over what is known, checked
    for b in RING_SCAN_BANDS:
        if len(scan) < 2 and b not in scan:
            at(b, mid)
    known = sorted(scan)
    fit = np.polyfit(known, np.log([scan[b] for b in known]), 1)
    band = int(np.clip(round((np.log(target) - fit[1]) / fit[0]), 0, RING_BANDS - 1))
    for _ in range(3):
        f_band = at(band, mid)[0]
        nxt = band + (1 if f_band > target else -1)       # band 15 is the slowest
        if not 0 <= nxt < RING_BANDS:
            break
        if abs(np.log(at(nxt, mid)[0] / target)) < abs(np.log(f_band / target)):
            band = nxt
        else:
            break
    # step the control voltage by secants from mid range
    v0 = mid
    f0 = at(band, mid)[0]
    if abs(f0 / target - 1) <= RING_TOLERANCE:
        return (band, v0) + at(band, v0)
    v1 = float(np.clip(mid + (0.04 if f0 < target else -0.04), lo, hi))
    f1 = at(band, v1)[0]
    for _ in range(3):
        if abs(f1 / target - 1) <= RING_TOLERANCE:
            return (band, v1) + at(band, v1)
        if f1 == f0:
            break
        v2 = float(np.clip(v1 + (target - f1) * (v1 - v0) / (f1 - f0), lo, hi))
        v0, f0 = v1, f1
        v1 = v2
        f1 = at(band, v1)[0]
    if abs(f1 / target - 1) <= RING_TOLERANCE:
        return (band, v1) + at(band, v1)
    raise spicerun.SimFailed("N = %d: no band and control voltage give %.4g Hz (nearest %.5g Hz in "
                             "band %d at %.4f V)" % (n, target, f1, band, v1))


# --- held values: the sampler's holds as the pump sees them ---------------------------------------
HOLD_START = 150e-12        # held value averaged from this long after the clock's rising edge
HOLD_END = 100e-12          # and at most to this long before its falling edge
# The pump on the first sampler's outputs in the sampler and skewcmp benches, at its nominal code
SAMPLER_PUMP_CODE = 8
SAMPLER_PUMP_NETS = {"vap": "vap0", "van": "van0", "vbp": "vbp0", "vbn": "vbn0", "ck": "ck",
                     "ckb": "ckb", "ib": "ib_cp", "out": "cpout", "pd": "lo", "ben": "hi",
                     "vdd": "vdd", "vss": "0"}


def hold_means(t, v, rises, falls, start=HOLD_START, end=HOLD_END, length=None):
    """Mean of v over each hold, from START after a rising clock edge for LENGTH, and at most to
    END before the next falling edge, trapezoidal on the simulator's points."""
    out = []
    for r in rises:
        f = falls[falls > r]
        if f.size == 0:
            raise ValueError("no falling clock edge after %.4g s" % r)
        a, b = r + start, f[0] - end
        if length is not None:
            b = min(b, a + length)
        if b <= a:
            raise ValueError("hold window empty at %.4g s" % r)
        grid = np.linspace(a, b, 200)
        out.append(np.trapezoid(np.interp(grid, t, v), grid) / (b - a))
    return np.array(out)


# --- loads on the nets between blocks ------------------------------------------------------------
LOGIC_PINS_FILE = os.path.join(ROOT, "bench", "logic_pins.csv")


def logic_pins(path=LOGIC_PINS_FILE):
    """{net: capacitance in F} of the logic's input pins on clk, fb, lk and sk, summed from
    bench/logic_pins.csv (tools/logic_pins.py: the synthesised logic's cell pins)."""
    out = {}
    with open(path) as f:
        lines = [x for x in f if x.strip() and not x.startswith("#")]
    if not lines or lines[0].strip() != "net,cell,pin,count,pin_ff":
        raise ValueError("%s: not a logic pin table" % path)
    for line in lines[1:]:
        words = line.strip().split(",")
        if len(words) != 5:
            raise ValueError("%s: garbled line %r" % (path, line.strip()))
        net, count, pin_ff = words[0], int(words[3]), float(words[4])
        if count <= 0 or not 0 < pin_ff < 10:
            raise ValueError("%s: implausible line %r" % (path, line.strip()))
        out[net] = out.get(net, 0.0) + count * pin_ff * 1e-15
    return out


def wire_loads(nets, ground="0"):
    """Deck lines that put the wire load {cw} on each of NETS (nets between blocks)."""
    return "\n".join("Cw_%s %s %s {cw}" % (n.replace(".", "_"), n, ground) for n in nets)


def logic_params():
    """A .param line with the logic's input pins on clk, fb, lk and sk as clogic_clk and so on,
    which every deck of Context.deck carries for the bench decks under bench/."""
    return ".param " + " ".join("clogic_%s=%.4ff" % (n, c * 1e15)
                                for n, c in sorted(logic_pins().items()))


def logic_loads(nets, ground="0"):
    """Deck lines that put the logic's input pins on each of NETS, a {logical: deck net} dict
    of clk, fb, lk and sk, or a list of those names."""
    pins = logic_pins()
    pairs = nets.items() if isinstance(nets, dict) else [(n, n) for n in nets]
    lines = []
    for logical, net in pairs:
        if logical not in pins:
            raise ValueError("no logic pins on %s" % logical)
        lines.append("Clogic_%s %s %s %.4ff" % (net, net, ground, pins[logical] * 1e15))
    return "\n".join(lines)

"""Corner context and deck writing shared by the command benches."""
import atexit
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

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

    def run(self, name, deck, tstop):
        return spicerun.run(self.dir, name, deck, tstop)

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

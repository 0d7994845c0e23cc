"""ngspice runs of the benches and the data they write

Every run gets its own deck and log in the run folder. A run that ngspice did not finish, or that
wrote no data up to its stop time, raises SimFailed, so the calling bench exits non-zero.
"""
import os
import subprocess

import numpy as np

OSDI = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "asap7/models/osdi/bsimcmg.osdi")


class SimFailed(RuntimeError):
    pass


def spiceinit(folder, osdi=True):
    """One thread a ngspice run; the BSIM-CMG model compiled for OSDI."""
    lines = ["set num_threads=1"]
    if osdi:
        if not os.path.exists(OSDI):
            raise SimFailed("missing OSDI model " + OSDI)
        lines.append("osdi " + OSDI)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("\n".join(lines) + "\n")


# Solver options, tried in this order when a run fails. rshunt (1 GOhm from every node to
# ground) gives the flops' dynamic nodes and the hold capacitors an operating point: 0.35 nA at
# vdd/2, against 19 nA a picosecond of static phase on vctl. noopiter goes straight to gmin
# stepping: the plain Newton start ran into NaN at ss and ff in some oscillator runs, and so did
# 10 GOhm. The second set (0.5 GOhm) is the fallback that served where the first did not. The
# third solves with KLU in place of Sparse 1.3: oscillator decks whose operating point failed on
# both sets with either solver option left alone converged on it.
OPTION_SETS = ["method=trap rshunt=1e9 noopiter", "method=trap rshunt=5e8 noopiter",
               "method=trap rshunt=1e9 noopiter klu"]


USED = {}                   # (folder, name): the option set that a finished run used


def run(folder, name, deck, tstop, first=None):
    """Write NAME.sp in FOLDER, run it in batch mode there, return its vectors (dict of arrays).

    The deck holds the placeholder line `.options {OPTIONS}`, filled from OPTION_SETS; its control
    block must write NAME.raw (binary). A run fails unless ngspice exits 0, its log shows no error
    or abort, and the data reach tstop; a failed run is tried once more with the next option set,
    and the retry is printed. FIRST, an option set, is tried before the others. A deck with a
    .noise analysis never takes a KLU set, which breaks .noise.
    """
    sets = [first] if first else []
    sets += [o for o in OPTION_SETS if o != first]
    if ".noise" in deck.lower():
        sets = [o for o in sets if "klu" not in o.split()]
    err = None
    for k, opts in enumerate(sets):
        try:
            data = _run_once(folder, name, deck.replace("{OPTIONS}", opts), tstop)
            USED[(folder, name)] = opts
            return data
        except SimFailed as e:
            err = e
            if k + 1 < len(sets):
                # Name the log only: its text would read as a simulator error in the bench's output.
                print("note: %s did not finish with options '%s' (see %s.log); retried with '%s'"
                      % (name, opts, name, sets[k + 1]))
    raise err


def used_options(folder, name):
    """The option set that run NAME in FOLDER finished with."""
    try:
        return USED[(folder, name)]
    except KeyError:
        raise SimFailed("%s: no finished run in %s" % (name, folder)) from None


def _run_once(folder, name, deck, tstop):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    # Remove what an earlier run of this name left, so that only this run's data are read.
    raw = os.path.join(folder, name + ".raw")
    if os.path.exists(raw):
        os.remove(raw)
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as lf:
        rc = subprocess.call(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=lf,
                             stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = open(log, errors="replace").read()
    bad = [ln for ln in text.splitlines()
           if any(k in ln.lower() for k in ("error", "aborted", "timestep too small",
                                             "simulation interrupted",
                                             "no such", "unknown subckt", "could not find"))]
    if rc != 0 or bad:
        raise SimFailed("%s: ngspice exit %d; %s (see %s)" % (name, rc, "; ".join(bad[:3]), log))
    if not os.path.exists(raw):
        raise SimFailed("%s: no data written (see %s)" % (name, log))
    data = read_raw(raw)
    t = data.get("time")
    if t is None or t[-1] < tstop * (1 - 1e-6):
        raise SimFailed("%s: the analysis stopped at %.4g s of %.4g s (see %s)"
                        % (name, -1 if t is None else t[-1], tstop, log))
    return data


def read_raw(path):
    """ngspice binary raw file, real transient data: {vector name (lower case): array}."""
    with open(path, "rb") as f:
        blob = f.read()
    head, sep, body = blob.partition(b"Binary:\n")
    if not sep:
        raise SimFailed("%s is not a binary raw file" % path)
    lines = head.decode(errors="replace").splitlines()
    nvar = npts = None
    flags = ""
    names = []
    try:
        for i, ln in enumerate(lines):
            if ln.startswith("No. Variables:"):
                nvar = int(ln.split(":")[1])
            elif ln.startswith("No. Points:"):
                npts = int(ln.split(":")[1])
            elif ln.startswith("Flags:"):
                flags = ln.split(":", 1)[1].strip().lower()
            elif ln.startswith("Variables:") and nvar is not None:
                for v in lines[i + 1:i + 1 + nvar]:
                    names.append(v.split()[1].lower())
    except (ValueError, IndexError) as e:
        raise SimFailed("%s: unreadable raw header (%s)" % (path, e)) from None
    if nvar is None or npts is None or len(names) != nvar:
        raise SimFailed("%s: unreadable raw header" % path)
    if "complex" in flags:
        raise SimFailed("%s: complex data (flags '%s'); only real plots are read" % (path, flags))
    if len(body) < 8 * nvar * npts:
        raise SimFailed("%s: truncated raw data" % path)
    arr = np.frombuffer(body[:8 * nvar * npts], dtype=np.float64)
    arr = arr.reshape(npts, nvar)
    return {n: arr[:, k].copy() for k, n in enumerate(names)}


def crossings(t, v, level, rising=True):
    """Times at which v crosses level (rising or falling), by linear interpolation."""
    a = v - level
    if rising:
        k = np.nonzero((a[:-1] < 0) & (a[1:] >= 0))[0]
    else:
        k = np.nonzero((a[:-1] > 0) & (a[1:] <= 0))[0]
    return t[k] - a[k] * (t[k + 1] - t[k]) / (a[k + 1] - a[k])


def pwl_clock(period, t_first, t_stop, vhigh, edge, shift_at=None, shift=0.0):
    """A 50 % clock as PWL points: rising edges at t_first + k period (+ shift after shift_at),
    linear edges of EDGE seconds (0 to 100 %)."""
    if not period > 0 or not 0 <= edge < period / 2:
        raise ValueError("pwl_clock: period %g s and edge %g s make no 50 %% clock" % (period, edge))
    pts = [(0.0, 0.0)]
    k = 0
    while True:
        t0 = t_first + k * period
        if shift_at is not None and t0 >= shift_at:
            t0 += shift
        if t0 > t_stop:
            break
        for tr, lo, hi in ((t0, 0.0, vhigh), (t0 + period / 2, vhigh, 0.0)):
            pts.append((tr, lo))
            pts.append((tr + edge, hi))
        k += 1
    out, last = [], -1.0
    for tp, vp in pts:
        if tp > last:
            out.append("%.6e %.6g" % (tp, vp))
            last = tp
    return "PWL(" + " ".join(out) + ")"

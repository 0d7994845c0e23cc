"""Gain trim replayed as the logic does it."""
import csv
import os

import numpy as np

from . import loop

TABLE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "trim_table.csv")
F_CLOCK = 250e6             # logic clock, the reference
WINDOW_CYCLES = 256         # clk cycles a counting window
WINDOWS = 2                 # windows summed at each preset
DIVIDE = 20                 # fb = f / 20 while counting (div2, then divn at /10)
PRESET_LOW = 0.30           # pre_lo, a share of vdd
PRESET_HIGH = 0.70          # pre_hi, a share of vdd
CODES = 16                  # pump finger codes g[3:0]
DIFFERENCE_LIMIT = 2047     # largest count difference the table covers (11-bit counter)
LIMITS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "signoff",
                      "putbackpll.limits.toml")


def count_time():
    """Time over which the fb edges of one preset are counted, in s."""
    return WINDOWS * WINDOW_CYCLES / F_CLOCK


def counts(frequency, phases):
    """fb edges in each window, summed: floor(f T_window / 20 + phase) a window, with the
    window's start phase against fb (a fraction of an fb period, one a window)."""
    phases = np.asarray(phases, dtype=float)
    if phases.shape != (WINDOWS,) or np.any((phases < 0) | (phases >= 1)):
        raise ValueError("need %d window phases in [0, 1)" % WINDOWS)
    if not np.isfinite(frequency) or frequency <= 0:
        raise ValueError("ring frequency %r is not a positive number" % frequency)
    edges = frequency * WINDOW_CYCLES / F_CLOCK / DIVIDE
    return int(np.sum(np.floor(edges + phases)))


def ideal_difference(f_low, f_high):
    """Count difference without quantisation: (f_high - f_low) 2 x 256 x 4 ns / 20."""
    return (f_high - f_low) * count_time() / DIVIDE


def replay(n, f_low, f_high, seed, table=None):
    """The trim as the logic runs it: counts at pre_lo and pre_hi with seeded fb phases, their
    difference, and the code the table gives. Returns (difference, code)."""
    phases = np.random.default_rng(seed).random(2 * WINDOWS)
    difference = counts(f_high, phases[WINDOWS:]) - counts(f_low, phases[:WINDOWS])
    return difference, code_for(n, difference, table)


# --- The window that the table aims at ---------------------------------------------------------

def window_limits(path=LIMITS):
    """Least and greatest bandwidth (Hz) and least phase margin (degrees) of the locked rows."""
    import tomllib
    with open(path, "rb") as f:
        rows = {r["name"]: r for r in tomllib.load(f)["spec"]}
    try:
        return (rows["bw_min"]["min"] * 1e6, rows["bw_max"]["max"] * 1e6,
                float(rows["phase_margin"]["min"]))
    except KeyError as e:
        raise ValueError("%s: no %s limit" % (path, e)) from None


def feasible(gain, r, c1, c2, t_ref, corner, limits):
    """True when the loop of this Kpd Gm R Kvco (1/s) meets LIMITS (least and greatest bandwidth,
    least phase margin) at CORNER, a triple (res_scale, cap_scale, tau_cp): R and C scaled, the
    pump's lag tau_cp in s. Gm R is held, so the product is unchanged."""
    try:
        res_scale, cap_scale, tau_cp = corner
    except (TypeError, ValueError):
        raise ValueError("corner %r is not (res_scale, cap_scale, tau_cp)" % (corner,)) from None
    p = loop.Loop(kpd=1.0, gm=gain / (r * res_scale), r=r * res_scale, c1=c1 * cap_scale,
                  c2=c2 * cap_scale, kvco=1.0, t_ref=t_ref, tau_cp=tau_cp)
    bw = loop.bandwidth(p)
    return limits[0] <= bw <= limits[1] and loop.phase_margin(p) >= limits[2]


def gain_window(r, c1, c2, t_ref, corners, limits=None):
    """Least and greatest Kpd Gm R Kvco (1/s) that meet the window (the locked limits unless
    LIMITS is given) at every (res_scale, cap_scale, tau_cp) of CORNERS, and their geometric
    centre: the nominal the table holds."""
    limits = window_limits() if limits is None else limits
    try:
        scales = sorted(set(tuple(c) for c in corners))
    except TypeError:
        scales = []
    if not scales or any(len(c) != 3 for c in scales):
        raise ValueError("corners %r are not triples (res_scale, cap_scale, tau_cp)" % (corners,))
    # Scan a coarse grid, then bisect each edge
    grid = np.logspace(5, 10, 501)
    ok = np.array([all(feasible(g, r, c1, c2, t_ref, s, limits) for s in scales) for g in grid])
    inside = np.nonzero(ok)[0]
    if inside.size == 0:
        raise ValueError("no loop gain meets the window with this filter")
    if inside[0] == 0 or inside[-1] == grid.size - 1 or inside.size != inside[-1] - inside[0] + 1:
        raise ValueError("the feasible gains are not one interval inside the scan")

    def edge(bad, good):
        for _ in range(60):
            mid = np.sqrt(bad * good)
            if all(feasible(mid, r, c1, c2, t_ref, s, limits) for s in scales):
                good = mid
            else:
                bad = mid
        return good
    low = edge(grid[inside[0] - 1], grid[inside[0]])
    high = edge(grid[inside[-1] + 1], grid[inside[-1]])
    return low, high, float(np.sqrt(low * high))


# --- The table of codes ------------------------------------------------------------------------

def read_table(path=TABLE):
    """{n: [(difference_min, difference_max, code), ...]} from the CSV (first line a comment)."""
    if not os.path.exists(path):
        raise ValueError("no trim table at %s" % path)
    with open(path, newline="") as f:
        first = f.readline()
        if not first.startswith("#"):
            raise ValueError("%s: the first line must say how the table was generated" % path)
        rows = list(csv.DictReader(f))
    table = {}
    try:
        for row in rows:
            n = int(row["n"])
            entry = (int(row["difference_min"]), int(row["difference_max"]), int(row["code"]))
            table.setdefault(n, []).append(entry)
    except (KeyError, TypeError, ValueError) as e:
        raise ValueError("%s: garbled row (%s)" % (path, e)) from None
    check_table(table)
    return table


def check_table(table):
    """Every N's rows cover 0 .. DIFFERENCE_LIMIT once, in order, with codes 0 .. 15."""
    if not table:
        raise ValueError("empty trim table")
    for n, rows in table.items():
        rows.sort()
        expect = 0
        for low, high, code in rows:
            if low != expect or high < low or not 0 <= code < CODES:
                raise ValueError("trim table N = %d: bad row (%d, %d, %d)" % (n, low, high, code))
            expect = high + 1
        if expect != DIFFERENCE_LIMIT + 1:
            raise ValueError("trim table N = %d ends at %d, not %d" % (n, expect - 1,
                                                                       DIFFERENCE_LIMIT))


_cache = {}


def code_for(n, count_difference, table=None):
    """Pump code g[3:0] for ratio N and the count difference (pre_hi minus pre_lo)."""
    if table is None:
        if TABLE not in _cache:
            _cache[TABLE] = read_table(TABLE)
        table = _cache[TABLE]
    if isinstance(n, bool) or int(n) != n or int(n) not in table:
        raise ValueError("no trim table entry for N = %r" % (n,))
    if (isinstance(count_difference, bool) or int(count_difference) != count_difference
            or not 0 <= count_difference <= DIFFERENCE_LIMIT):
        raise ValueError("count difference %r outside 0 .. %d" % (count_difference,
                                                                   DIFFERENCE_LIMIT))
    for low, high, code in table[int(n)]:
        if low <= count_difference <= high:
            return code
    raise ValueError("trim table N = %d has no row for %d" % (n, count_difference))


def build_table(ratios, nominal):
    """Rows of codes from RATIOS {n: [rho_0 .. rho_15]}, where rho_g is Kpd Gm(g) R Kvco per unit
    of count difference: each difference takes the code whose product is nearest the nominal in
    ratio, |ln(rho_g D / nominal)| least. Returns {n: [(difference_min, difference_max, code)]}."""
    table = {}
    for n, rho in ratios.items():
        rho = np.asarray(rho, dtype=float)
        if rho.shape != (CODES,) or np.any(~np.isfinite(rho)) or np.any(rho <= 0):
            raise ValueError("N = %d: need %d positive gains per count" % (n, CODES))
        rows = []
        for d in range(DIFFERENCE_LIMIT + 1):
            # Take the largest code at zero difference (no ring gain seen)
            if d == 0:
                code = int(np.argmax(rho))
            else:
                code = int(np.argmin(np.abs(np.log(rho * d / nominal))))
            if rows and rows[-1][2] == code:
                rows[-1][1] = d
            else:
                rows.append([d, d, code])
        table[n] = [tuple(r) for r in rows]
    check_table(table)
    return table


def write_table(table, path, header):
    """The CSV: a first line that says how it was made, then n, difference_min, difference_max,
    code."""
    with open(path, "w", newline="") as f:
        f.write("# %s\n" % header)
        w = csv.writer(f, lineterminator="\n")
        w.writerow(["n", "difference_min", "difference_max", "code"])
        for n in sorted(table):
            for row in table[n]:
                w.writerow([n] + list(row))


# --- The blocks as the model bench measured them -----------------------------------------------

def load_blocks(path):
    """The model bench's blocks.json (a file or its run folder), with N keys as integers."""
    if os.path.isdir(path):
        path = os.path.join(path, "blocks.json")
    import json
    try:
        with open(path) as f:
            blocks = json.load(f)
        for key in ("sampler", "lock"):
            blocks[key] = {int(n): v for n, v in blocks[key].items()}
        if len(blocks["gm_s"]) != CODES:
            raise ValueError("%d Gm values, not %d" % (len(blocks["gm_s"]), CODES))
    except (OSError, KeyError, TypeError, ValueError) as e:
        raise ValueError("%s: not a model bench blocks file (%s)" % (path, e)) from None
    return blocks


def kpd_at(sampler, n):
    """Kpd at N, interpolated in log Kpd against log N between the measured ratios."""
    ns = sorted(int(m) for m in sampler)
    k = [sampler[m]["kpd_v_per_rad"] for m in ns]
    return float(np.exp(np.interp(np.log(n), np.log(ns), np.log(k))))


def slope_spread(entry, n, offset, f_ref=F_CLOCK, halfwidth=0.6):
    """Least and greatest Kpd (V/rad) that one measured characteristic gives within OFFSET seconds
    of its locking zero, and B's Kpd when measured: a cubic through the samples within HALFWIDTH
    rad of the zero, its slope taken at the zero and OFFSET either side."""
    omega = 2 * np.pi * n * f_ref
    phase = np.asarray(entry["phase_rad"], dtype=float)
    held = np.asarray(entry["vdiff_v"], dtype=float)
    if phase.shape != held.shape or phase.size < 6 or not np.all(np.isfinite(held)):
        raise ValueError("N = %d: characteristic garbled" % n)
    x = (phase - entry["zero_ps"] * 1e-12 * omega + np.pi) % (2 * np.pi) - np.pi
    near = np.abs(x) <= halfwidth
    if np.count_nonzero(near) < 5:
        raise ValueError("N = %d: %d samples about the zero, too few for a cubic"
                         % (n, np.count_nonzero(near)))
    slope = np.polynomial.Polynomial.fit(x[near], held[near], 3).convert().deriv()
    kpd = [-slope(d) for d in (-omega * offset, 0.0, omega * offset)] + [entry["kpd_v_per_rad"]]
    if "kpd_b_v_per_rad" in entry:
        kpd.append(entry["kpd_b_v_per_rad"])
    if min(kpd) <= 0:
        raise ValueError("N = %d: the characteristic does not fall through its zero" % n)
    return min(kpd), max(kpd)


def kpd_ends(sampler, n, offset, f_ref=F_CLOCK):
    """Kpd at N at the ends of its measured spread: slope_spread of each measured characteristic
    as factors of its Kpd, interpolated in N, times Kpd at N."""
    ns = sorted(int(m) for m in sampler)
    low, high = [], []
    for m in ns:
        ends = slope_spread(sampler[m], m, offset, f_ref)
        low.append(ends[0] / sampler[m]["kpd_v_per_rad"])
        high.append(ends[1] / sampler[m]["kpd_v_per_rad"])
    kpd = kpd_at(sampler, n)
    return kpd * float(np.interp(n, ns, low)), kpd * float(np.interp(n, ns, high))


def pump_lag(blocks):
    """The pump's lag tau_cp in s that the model bench measured at the corner (pump_lag_s)."""
    if "pump_lag_s" not in blocks:
        raise ValueError("blocks: the pump's lag (pump_lag_s) is not measured; the model bench "
                         "measures it at the corner with bench/pump.py pump_lag")
    value = blocks["pump_lag_s"]
    try:
        tau = float(value)
    except (TypeError, ValueError):
        tau = float("nan")
    if isinstance(value, (bool, str, bytes)) or not (np.isfinite(tau) and tau >= 0):
        raise ValueError("blocks: the pump's lag pump_lag_s = %r is not a lag of zero or more s"
                         % (value,))
    return tau


def loop_at(blocks, n, code, kpd=None):
    """The loop at N and pump code from the blocks at one corner (Kpd as measured unless given),
    the pump's lag as measured."""
    f = blocks["filter"]
    point = blocks["lock"][n]
    return loop.Loop(kpd=kpd_at(blocks["sampler"], n) if kpd is None else kpd,
                     gm=blocks["gm_s"][code], r=f["r_ohm"], c1=f["c1_f"], c2=f["c2_f"],
                     kvco=2 * np.pi * point["kvco_hz_per_v"], n=n, t_ref=1 / F_CLOCK,
                     tau_cp=pump_lag(blocks))


def gain_per_count(blocks, n):
    """Kpd Gm(g) R Kvco per unit of ideal count difference, for every code g, at one corner."""
    point = blocks["lock"][n]
    difference = ideal_difference(point["f_low_hz"], point["f_high_hz"])
    if difference <= 0:
        raise ValueError("N = %d: no count difference (%.3g)" % (n, difference))
    return np.array([loop_at(blocks, n, g).gain / difference for g in range(CODES)])

"""Loop bench measurements on edge times and waveforms."""
import numpy as np

from spicerun import SimFailed, crossings


def _edges(edges, what, least=2):
    """EDGES as a sorted finite array of at least LEAST times, else SimFailed."""
    e = np.asarray(edges, dtype=float)
    if e.ndim != 1 or e.size < least:
        raise SimFailed("%s: %d edges, need %d" % (what, e.size if e.ndim == 1 else 0, least))
    if not np.all(np.isfinite(e)) or np.any(np.diff(e) <= 0):
        raise SimFailed("%s: edge times are not finite and increasing" % what)
    return e


def _wave(t, v, what):
    """T and V as equal finite arrays with T increasing, else SimFailed."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise SimFailed("%s: time and value arrays do not match" % what)
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise SimFailed("%s: waveform is not finite or its time does not increase" % what)
    return t, v


def rising_edges(t, v, level, what, least=2):
    """Rising crossings of V through LEVEL, at least LEAST of them."""
    t, v = _wave(t, v, what)
    return _edges(crossings(t, v, level), what, least)


def phase_edges(t, psi, f, phase, what, least=2):
    """Rising edges of a behavioural ring whose phase is f t + PSI cycles and whose waveform
    crosses its level at PHASE: the times at which f t + psi - phase passes a whole number,
    linear between samples. They do not depend on the time step, as edges read off the
    waveform do."""
    t, psi = _wave(t, psi, what)
    u = f * t + psi - phase
    whole = np.floor(u)
    k = np.nonzero(whole[1:] != whole[:-1])[0]
    if np.any(np.diff(whole) < 0) or np.any(whole[k + 1] - whole[k] > 1):
        raise SimFailed("%s: the phase runs backwards or jumps a whole cycle" % what)
    edges = t[k] + (whole[k + 1] - u[k]) * (t[k + 1] - t[k]) / (u[k + 1] - u[k])
    return _edges(edges, what, least)


def ring_frequency(t, v, level, win):
    """Mean frequency of V's rising crossings of LEVEL inside the window WIN (start, stop)."""
    t, v = _wave(t, v, "ring")
    c = crossings(t, v, level)
    c = c[(c >= win[0]) & (c <= win[1])]
    if len(c) < 10:
        raise SimFailed("the ring did not oscillate (%d edges in the window)" % len(c))
    return (len(c) - 1) / (c[-1] - c[0])


def nearest(edges, t):
    """The edge nearest T."""
    return edges[np.argmin(abs(edges - t))]


def phase_to_clock(ring, clock):
    """Ring edge nearest each clock edge, minus that clock edge (s): negative = ring early."""
    ring = _edges(ring, "ring edges")
    clock = _edges(clock, "clock edges", 1)
    k = np.clip(np.searchsorted(ring, clock), 1, len(ring) - 1)
    before, after = ring[k - 1], ring[k]
    pick = np.where(abs(after - clock) < abs(clock - before), after, before)
    return pick - clock


def cycles_per_period(ring, clock, f_ring):
    """Ring edges in each clock period, counted in windows half a ring period early, so that a
    ring edge sitting on a clock edge counts once."""
    ring = _edges(ring, "ring edges")
    clock = _edges(clock, "clock edges")
    h = 0.5 / f_ring
    return np.diff(np.searchsorted(ring, clock - h))


def settling(e, cycles, n, drift_limit=1e-12, spread_limit=3e-12):
    """Lock judged from the phase E (one value a period, s) and the ring cycles a period over the
    judged periods: every period holds N cycles, the last 8 periods' mean phase lies within
    DRIFT_LIMIT of the first 8's, and the phase spreads less than SPREAD_LIMIT."""
    e = np.asarray(e, dtype=float)
    cycles = np.asarray(cycles)
    if e.size < 16 or cycles.size < 1 or not np.all(np.isfinite(e)):
        raise SimFailed("settling: %d phases and %d periods, need 16 and 1" % (e.size, cycles.size))
    drift = abs(e[-8:].mean() - e[:8].mean())
    spread = e.max() - e.min()
    ok = bool(np.all(cycles == n)) and drift < drift_limit and spread < spread_limit
    return {"drift": drift, "spread": spread, "phase": e.mean(), "cycles_min": int(cycles.min()),
            "cycles_max": int(cycles.max()), "settled": ok}


def pm_spurs(edges, fm_list):
    """Sideband levels (dBc) of the phase modulation seen on a clock's rising edges.

    The edge times are fitted with a straight line (mean period); the residuals, as phase in
    radians of the carrier, are the phase modulation sampled once a cycle. For phase modulation
    beta cos(2 pi fm t) each sideband is 20 log10(beta / 2) dBc. The edges must span at least one
    period of the lowest offset.
    """
    edges = _edges(edges, "spur edges", 3)
    fm_list = np.asarray(fm_list, dtype=float)
    if fm_list.size < 1 or np.any(fm_list <= 0):
        raise SimFailed("spurs: no offset frequency")
    if edges[-1] - edges[0] < (1 - 1e-3) / fm_list.min():
        raise SimFailed("spurs: %d edges span %.3g s, less than a period of %.3g Hz"
                        % (len(edges), edges[-1] - edges[0], fm_list.min()))
    k = np.arange(len(edges))
    a, b = np.polyfit(k, edges, 1)
    phase = 2 * np.pi * (edges - (a * k + b)) / a
    out = []
    for fm in fm_list:
        beta = 2 * abs(np.sum(phase * np.exp(-2j * np.pi * fm * edges))) / len(edges)
        out.append(20 * np.log10(max(beta, 1e-12) / 2))
    return out, 1 / a


def step_figures(times, response):
    """Peak (share of the step) and the time after which RESPONSE (a share of the step, at
    TIMES after the step) stays within 10 % of 1."""
    times = np.asarray(times, dtype=float)
    response = np.asarray(response, dtype=float)
    if times.size < 2 or times.shape != response.shape or not np.all(np.isfinite(response)):
        raise SimFailed("step response: no samples after the step")
    bad = np.nonzero(abs(response - 1) > 0.1)[0]
    return response.max(), (times[bad[-1]] if len(bad) else 0.0)


def grid_offsets(ring, t0, f):
    """Each ring edge against the ideal grid t0 + i / f (s), i the nearest index."""
    ring = _edges(ring, "ring edges")
    i = np.round((ring - t0) * f)
    return ring - (t0 + i / f)


def period_means(t, x, starts):
    """Mean of X (at times T) in each period [starts[k], starts[k + 1])."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    starts = _edges(starts, "period starts")
    k = np.searchsorted(starts, t, side="right") - 1
    out = []
    for j in range(len(starts) - 1):
        m = k == j
        if not np.any(m):
            raise SimFailed("period %d holds no sample" % j)
        out.append(x[m].mean())
    return np.array(out)


def model_error_pct(t, run, model, starts):
    """Largest difference between the run's and the model's step response (shares of the step,
    at times T), each averaged over every reference period starting at STARTS, in % of the step.
    The averages take out the ripple at the reference frequency and its harmonic."""
    run = np.asarray(run, dtype=float)
    model = np.asarray(model, dtype=float)
    if run.shape != model.shape or not (np.all(np.isfinite(run)) and np.all(np.isfinite(model))):
        raise SimFailed("model comparison: the responses do not match in size or are not finite")
    a = period_means(t, run, starts)
    b = period_means(t, model, starts)
    return 100 * np.max(abs(a - b))


def correction_right(offset, current):
    """True when the pump corrects the phase OFFSET (ring edge minus its settled place, s): a ring
    early (offset < 0) must lower vctl (net CURRENT into vctl < 0), a ring late must raise it."""
    if not (np.isfinite(offset) and np.isfinite(current)):
        raise SimFailed("correction: offset or current is not a number")
    if offset == 0 or current == 0:
        return False
    return (offset > 0) == (current > 0)


def gain_slope(phase, current):
    """Kpd Gm (A/rad): the slope of a line through the pump's mean CURRENT against the ring
    PHASE (rad), which must spread and rise."""
    phase = np.asarray(phase, dtype=float)
    current = np.asarray(current, dtype=float)
    if phase.size < 3 or phase.shape != current.shape or not (
            np.all(np.isfinite(phase)) and np.all(np.isfinite(current))):
        raise SimFailed("Kpd Gm: need three or more finite phase and current pairs")
    if np.ptp(phase) < 1e-3:
        raise SimFailed("Kpd Gm: the phase did not move")
    slope = np.polyfit(phase, current, 1)[0]
    if not slope > 0:
        raise SimFailed("Kpd Gm: the current does not rise with the phase (slope %.3g)" % slope)
    return slope


def mean_over(t, y, t_a, t_b):
    """Mean of Y over [t_a, t_b] (trapezoids)."""
    t, y = _wave(t, y, "mean")
    w = (t >= t_a) & (t <= t_b)
    if np.count_nonzero(w) < 2:
        raise SimFailed("mean: fewer than two samples in [%.4g, %.4g]" % (t_a, t_b))
    return np.trapezoid(y[w], t[w]) / (t[w][-1] - t[w][0])


def edge_phase(t, edges):
    """Ring phase in cycles at times T from its rising EDGES, linear between edges."""
    edges = _edges(edges, "ring edges")
    return np.interp(t, edges, np.arange(len(edges)), left=np.nan, right=np.nan)


def fourier_fit(t, v, edges, harmonics):
    """A periodic waveform fitted to V(T) against the ring phase from its rising EDGES:
    v = c0 + sum a_k cos(2 pi k phase) + b_k sin(2 pi k phase), phase 0 at a rising edge.
    Returns (c0, a, b, rms error)."""
    t, v = _wave(t, v, "waveform fit")
    phase = edge_phase(t, edges)
    m = np.isfinite(phase)
    if np.count_nonzero(m) < 4 * harmonics + 2:
        raise SimFailed("waveform fit: too few samples between the edges")
    x, y = phase[m], v[m]
    cols = [np.ones_like(x)]
    for k in range(1, harmonics + 1):
        cols += [np.cos(2 * np.pi * k * x), np.sin(2 * np.pi * k * x)]
    basis = np.column_stack(cols)
    coef, *_ = np.linalg.lstsq(basis, y, rcond=None)
    rms = np.sqrt(np.mean((basis @ coef - y) ** 2))
    return coef[0], coef[1::2], coef[2::2], rms


def fourier_value(c0, a, b, phase):
    """The fitted waveform at PHASE (cycles)."""
    phase = np.asarray(phase, dtype=float)
    out = np.full_like(phase, c0)
    for k, (ak, bk) in enumerate(zip(a, b), start=1):
        out += ak * np.cos(2 * np.pi * k * phase) + bk * np.sin(2 * np.pi * k * phase)
    return out


def fourier_crossing(c0, a, b, level):
    """Phase (cycles, [0, 1)) and slope (V a cycle) of the fitted waveform's rising crossing of
    LEVEL nearest phase 0."""
    x = np.linspace(-0.5, 0.5, 20001)
    y = fourier_value(c0, a, b, x) - level
    k = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    if k.size == 0:
        raise SimFailed("waveform fit: no rising crossing")
    k = k[np.argmin(abs(x[k]))]
    p = x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k])
    slope = (y[k + 1] - y[k]) / (x[k + 1] - x[k])
    return p % 1.0, slope


def slope_at_crossings(t, v, level):
    """Mean slope (V/s) of V at its rising crossings of LEVEL, from the samples either side."""
    t, v = _wave(t, v, "slope")
    a = v - level
    k = np.nonzero((a[:-1] < 0) & (a[1:] >= 0))[0]
    if k.size < 1:
        raise SimFailed("slope: no rising crossing")
    return np.mean((v[k + 1] - v[k]) / (t[k + 1] - t[k]))


def delay_after(edges, triggers, period):
    """Mean delay of each of EDGES after the latest of TRIGGERS before it, folded into
    [0, PERIOD)."""
    edges = _edges(edges, "delayed edges", 1)
    triggers = _edges(triggers, "trigger edges", 1)
    k = np.searchsorted(triggers, edges) - 1
    if np.any(k < 0):
        raise SimFailed("delay: an edge comes before every trigger")
    d = (edges - triggers[k]) % period
    return d.mean()


def wrap(x, period):
    """X folded into [-period / 2, period / 2)."""
    return (np.asarray(x, dtype=float) + period / 2) % period - period / 2

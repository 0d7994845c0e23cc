"""Phase noise and jitter of the loop."""
import numpy as np

from . import loop

# Every figure here is an estimate from simulated sensitivities and device noise: ngspice has no
# periodic noise analysis and its devices are silent in a transient. Spectra are one-sided, S in
# unit^2/Hz and phase noise S_phi in rad^2/Hz (L(f) = S_phi / 2).
ESTIMATE = ("jitter is an estimate from .noise at held and cycle bias points and the ring's "
            "impulse sensitivity, not a noise simulation; the reference shares are ck's rising "
            "edge timing noise from refbuf and from refin's 200 Ohm source, sampled once a "
            "reference period")

BOLTZMANN = 1.380649e-23
REFERENCE_SHARES = ("reference", "refbuf", "reference_source")
BAND = (1e4, 1e8)           # integration band of the jitter, Hz
GRID_POINTS = 2001          # log-spaced points of the integration grid


def grid(band=BAND, points=GRID_POINTS):
    """Offset frequencies, log-spaced over the band."""
    return np.logspace(np.log10(band[0]), np.log10(band[1]), points)


def log_interp(f_new, f, s):
    """S at f_new, interpolated linearly in log S against log f (flat beyond the ends)."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 2:
        raise ValueError("spectrum and frequencies differ in shape or are too short")
    if np.any(~np.isfinite(s)) or np.any(s < 0) or np.any(np.diff(f) <= 0):
        raise ValueError("spectrum not finite and non-negative on rising frequencies")
    floor = np.max(s) * 1e-30 + 1e-300
    return np.exp(np.interp(np.log(f_new), np.log(f), np.log(np.maximum(s, floor))))


def integrate(f, s, band=BAND):
    """Integral of the spectrum S(f) over the band, on a log grid (trapezoid)."""
    g = grid(band)
    return float(np.trapezoid(log_interp(g, f, s), g))


def rms_jitter(f, s_phi, f_out, band=BAND):
    """RMS jitter in s of phase noise S_phi (rad^2/Hz) at carrier f_out, over the band."""
    if not np.isfinite(f_out) or f_out <= 0:
        raise ValueError("carrier frequency %r is not positive" % f_out)
    return float(np.sqrt(integrate(f, s_phi, band)) / (2 * np.pi * f_out))


# --- The ring's phase noise from its impulse sensitivity ----------------------------------------

def isf_from_crossings(crossings, kick_times, kick_charge, settle_cycles=3):
    """Impulse sensitivity h(x) in rad per C from the rising crossings of one ring node in a run
    with small charge kicks into it, each kick long after the last.

    The period T is the median crossing interval. Between kicks, SETTLE_CYCLES after each kick left
    out, the crossings give the line t = a + T m (m the crossing index, a their mean offset). A kick
    moves a by a_after - a_before, a phase step of -2 pi (a_after - a_before) / T (earlier crossings
    lead). Returns the kick phases x in [0, 2 pi) after the last rising crossing, h at each, and T."""
    t = np.asarray(crossings, dtype=float)
    kicks = np.asarray(kick_times, dtype=float)
    if t.ndim != 1 or t.size < 8 or np.any(np.diff(t) <= 0):
        raise ValueError("ring crossings missing or out of order")
    if kicks.size < 2 or np.any(np.diff(kicks) <= 0) or not kick_charge:
        raise ValueError("need two or more kicks in order and a non-zero charge")
    period = float(np.median(np.diff(t)))
    index = np.arange(t.size)
    bounds = np.concatenate(([kicks[0] - (kicks[1] - kicks[0])], kicks, [t[-1] + period]))

    def offset(k):
        """Mean of t - T m over the settled crossings between bound k and bound k + 1."""
        m = (t > bounds[k] + settle_cycles * period) & (t < bounds[k + 1])
        if np.count_nonzero(m) < 2:
            raise ValueError("fewer than 2 settled crossings between kicks %d and %d" % (k, k + 1))
        return float(np.mean(t[m] - period * index[m]))
    offsets = [offset(k) for k in range(kicks.size + 1)]
    phase, h = [], []
    for k, kick in enumerate(kicks):
        before, after = offsets[k], offsets[k + 1]
        step = -2 * np.pi * (after - before) / period
        last = before + period * np.floor((kick - before) / period)
        phase.append(2 * np.pi * ((kick - last) / period % 1.0))
        h.append(step / kick_charge)
    order = np.argsort(phase)
    return np.array(phase)[order], np.array(h)[order], period


def periodic_interp(x_new, x, y):
    """y(x) on [0, 2 pi), interpolated linearly and periodically."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    xs = np.concatenate((x - 2 * np.pi, x, x + 2 * np.pi))
    ys = np.concatenate((y, y, y))
    return np.interp(np.asarray(x_new, dtype=float) % (2 * np.pi), xs, ys)


def ring_phase_noise(f, isf_phase, isf, bias_phase, f_noise, device_psd, device_transfer, f_osc,
                     shared, stages=3):
    """Ring phase noise S_phi(f) in rad^2/Hz from the impulse sensitivity and the device noise at
    the cycle's bias points (cyclostationary noise, one stage's node, the others by symmetry).

    device_psd[d] is an array [bias point, f_noise] of device d's current noise into the node in
    A^2/Hz, and device_transfer[d] the signed transfer of a current across device d into the node
    at each bias point, whose sign the noise keeps. With a_d(x, f) = sign(T_d(x)) sqrt(S_d(x, f))
    and <> the mean over the cycle:
        S_phi(f) = sum_d [w_d <h a_d(., f)>^2 + stages (<h^2 S_d(., f_osc)> - <h a_d(., f_osc)>^2)]
                   / (2 pi f)^2
    The first term is the noise near the carrier itself (flicker included); the second is white
    noise folded down from the harmonics. w_d is stages for a stage's own device and stages^2 for a
    device SHARED by every stage (the bias path), whose noise moves every stage alike. A shared
    device that feeds the header while the node rises and the footer while it falls advances the
    phase in both halves of the cycle, so its sign must be kept."""
    f = np.asarray(f, dtype=float)
    h = periodic_interp(bias_phase, isf_phase, isf)
    total = np.zeros_like(f)
    for d, psd in device_psd.items():
        psd = np.asarray(psd, dtype=float)
        if psd.shape != (len(bias_phase), len(f_noise)):
            raise ValueError("device %s: noise array of shape %s" % (d, psd.shape))
        if d not in device_transfer:
            raise ValueError("device %s: no transfer into the node" % d)
        sign = np.sign(np.asarray(device_transfer[d], dtype=float))
        if sign.shape != (len(bias_phase),) or np.any(~np.isfinite(sign)):
            raise ValueError("device %s: transfer of shape %s or not finite" % (d, sign.shape))
        near = np.array([log_interp(f, f_noise, psd[k]) for k in range(len(bias_phase))])
        at_carrier = np.array([log_interp([f_osc], f_noise, psd[k])[0]
                               for k in range(len(bias_phase))])
        low = np.mean((h * sign)[:, None] * np.sqrt(near), axis=0) ** 2
        folded = np.mean(h ** 2 * at_carrier) - np.mean(h * sign * np.sqrt(at_carrier)) ** 2
        weight = stages ** 2 if d in shared else stages
        total += weight * low + stages * max(folded, 0.0)
    return total / (2 * np.pi * f) ** 2


def ring_gain(isf_phase, isf, bias_phase, transfer, f_osc, stages=3):
    """Frequency shift in Hz per unit of a slow input that moves every stage alike, from its
    signed transfer into the node at each bias point (A per unit), through ring_phase_noise: a
    source of that transfer, white far below the carrier and silent at it, gives
    S_phi = (stages <h T> / 2 pi)^2 / f^2, so the shift is f sqrt(S_phi) = stages |<h T>| / 2 pi."""
    transfer = np.asarray(transfer, dtype=float)
    f_slow = f_osc * 1e-6
    psd = np.stack([transfer ** 2, transfer ** 2 * 1e-24], axis=1)
    s = ring_phase_noise(np.array([f_slow]), isf_phase, isf, bias_phase,
                         np.array([f_slow, f_osc]), {"input": psd}, {"input": transfer}, f_osc,
                         shared={"input"}, stages=stages)
    return float(f_slow * np.sqrt(s[0]))


# --- The loop's transfer of each source ---------------------------------------------------------

def filter_resistor_transfer(p, s):
    """vctl over a noise voltage in series with R, with the pump open:
    C1 / (C1 + C2) / (1 + s R C1 C2 / (C1 + C2))."""
    return p.c1 / (p.c1 + p.c2) / (1 + s * p.r * p.c1 * p.c2 / (p.c1 + p.c2))


def output_noise(params, f, source, spectrum):
    """Output phase noise in rad^2/Hz from one source's spectrum at offsets f:
        ring        S_phi of the free ring                 x |1 / (1 + L)|^2
        reference   ring-referred reference S_phi (N^2 in)  x |L / (1 + L)|^2
        (refbuf and reference_source are reference shares)
        sampler     held voltage noise V^2/Hz / Kpd^2       x |L / (1 + L)|^2
        pump        output current noise A^2/Hz / (Kpd Gm)^2 x |L / (1 + L)|^2 x |1 + s tau_cp|^2
        resistor    4 k T R (V^2/Hz)  x |H_R Kvco / s|^2 x |1 / (1 + L)|^2"""
    p = loop.as_loop(params)
    s = 2j * np.pi * np.asarray(f, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    closed = np.abs(loop.closed_loop(p, s)) ** 2
    error = np.abs(loop.error_transfer(p, s)) ** 2
    if source == "ring":
        return spectrum * error
    if source in REFERENCE_SHARES:
        return spectrum * closed
    if source == "sampler":
        return spectrum / p.kpd ** 2 * closed
    if source == "pump":
        # Take the pump's lag back out: its output noise enters behind the lag
        return spectrum / (p.kpd * p.gm) ** 2 * closed * np.abs(1 + s * p.tau_cp) ** 2
    if source == "resistor":
        return spectrum * np.abs(filter_resistor_transfer(p, s) * p.kvco / s) ** 2 * error
    raise ValueError("unknown noise source %r" % source)


def resistor_noise(r, temp_c):
    """4 k T R in V^2/Hz."""
    return 4 * BOLTZMANN * (temp_c + 273.15) * r


def sampled_noise(variance, hold):
    """One-sided density of a held sample sequence of this variance, one sample per HOLD, at
    offsets far below 1 / HOLD: 2 variance hold."""
    return 2 * variance * hold


# --- The reference path ------------------------------------------------------------------------

def reference_phase_noise(timing_psd, f_out):
    """Ring-referred phase noise in rad^2/Hz of a reference timing noise S_t in s^2/Hz:
    (2 pi f_ref)^2 S_t of reference phase, times N^2, is (2 pi f_out)^2 S_t."""
    timing_psd = np.asarray(timing_psd, dtype=float)
    if not np.isfinite(f_out) or f_out <= 0:
        raise ValueError("carrier frequency %r is not positive" % f_out)
    if np.any(~np.isfinite(timing_psd)) or np.any(timing_psd < 0):
        raise ValueError("reference timing noise not finite and non-negative")
    return (2 * np.pi * f_out) ** 2 * timing_psd


def reference_timing_noise(jitter, period, f, excess=None):
    """One-sided timing noise in s^2/Hz of an edge with white rms JITTER in s, one edge every
    PERIOD: 2 jitter^2 period (sampled_noise), plus EXCESS (s^2/Hz at f, the noise below the
    white floor), if given."""
    f = np.asarray(f, dtype=float)
    if not (np.isfinite(jitter) and jitter >= 0 and np.isfinite(period) and period > 0):
        raise ValueError("reference jitter %r s every %r s is not usable" % (jitter, period))
    s = np.full(f.shape, sampled_noise(jitter ** 2, period))
    if excess is not None:
        excess = np.asarray(excess, dtype=float)
        if excess.shape != f.shape or np.any(~np.isfinite(excess)) or np.any(excess < 0):
            raise ValueError("reference excess noise not finite and non-negative on f")
        s = s + excess
    return s


def reference_spectra(measured, f_out, f):
    """The reference shares for output_noise at offsets f, from the noise bench's 'reference'
    entry: {'refbuf': (f, S_phi), 'reference_source': (f, S_phi)}, ring-referred at f_out."""
    if not isinstance(measured, dict):
        raise ValueError("no reference noise entry from the noise bench")
    out = {}
    for share, key in (("refbuf", "refbuf"), ("reference_source", "source")):
        try:
            jitter = float(measured["%s_jitter_s" % key])
            period = float(measured["period_s"])
            f_measured = np.asarray(measured["frequency_hz"], dtype=float)
            excess = np.asarray(measured["%s_excess_s2_per_hz" % key], dtype=float)
        except (KeyError, TypeError) as e:
            raise ValueError("reference noise entry lacks %s" % e) from None
        # Interpolate the excess alone: white plus a power law is no power law
        f = np.asarray(f, dtype=float)
        timing = reference_timing_noise(jitter, period, f, log_interp(f, f_measured, excess))
        out[share] = (f, reference_phase_noise(timing, f_out))
    return out


def jitter_by_source(params, spectra, f_out=None, band=BAND):
    """RMS output jitter in s of each source and their root sum of squares ('total').
    spectra: {source: (f, spectrum)} in the units output_noise takes."""
    p = loop.as_loop(params)
    f_out = p.n / p.t_ref if f_out is None else f_out
    g = grid(band)
    out, total = {}, 0.0
    for source, (f, spectrum) in spectra.items():
        s_out = output_noise(p, g, source, log_interp(g, f, spectrum))
        out[source] = rms_jitter(g, s_out, f_out, band)
        total += out[source] ** 2
    out["total"] = float(np.sqrt(total))
    return out

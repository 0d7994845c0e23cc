"""Phase-domain loop of the sub-sampling PLL."""
from dataclasses import dataclass, field, fields

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq


@dataclass
class Loop:
    """Loop parameters in SI units: kpd in V per rad of ring phase, gm in S, r in Ohm, c1 and c2
    in F, kvco in rad/s per V, n the ratio, t_ref the reference period in s, and tau_cp the
    pump's lag in s, the time constant of a first-order pole between the held difference and the
    pump's current. tau_cp has no default: each caller states the lag it models, 0 for none."""
    kpd: float
    gm: float
    r: float
    c1: float
    c2: float
    kvco: float
    n: int = 24
    t_ref: float = 4e-9
    tau_cp: float = field(kw_only=True)

    def __post_init__(self):
        for f in fields(self):
            value = getattr(self, f.name)
            try:
                number = float(value)
            except (TypeError, ValueError):
                number = float("nan")
            if isinstance(value, (bool, str, bytes)) or not np.isfinite(number):
                raise ValueError("loop parameter %s = %r is not a number" % (f.name, value))
            # Take a lag of zero as no lag; every other parameter must be positive
            if f.name == "tau_cp":
                if number < 0:
                    raise ValueError("loop parameter tau_cp = %r is a negative lag" % (value,))
            elif number <= 0:
                raise ValueError("loop parameter %s = %r is not a positive number" % (f.name, value))

    @property
    def gain(self):
        """Kpd Gm R Kvco in 1/s: what the trim holds."""
        return self.kpd * self.gm * self.r * self.kvco


def as_loop(params):
    """A Loop from a Loop or a mapping of its fields."""
    if isinstance(params, Loop):
        return params
    try:
        return Loop(**dict(params))
    except TypeError as e:
        raise ValueError("loop parameters: %s" % e) from None


def filter_impedance(p, s):
    """Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))."""
    return (1 + s * p.r * p.c1) / (s * (p.c1 + p.c2) * (1 + s * p.r * p.c1 * p.c2 / (p.c1 + p.c2)))


def open_loop(params, s):
    """L(s) = Kpd Gm Z(s) Kvco / s exp(-s T_ref / 4) / (1 + s tau_cp); the hold of T_ref / 2
    gives the delay, and the pump's lag the pole at 1 / tau_cp."""
    p = as_loop(params)
    return (p.kpd * p.gm * filter_impedance(p, s) * p.kvco / s * np.exp(-s * p.t_ref / 4)
            / (1 + s * p.tau_cp))


def closed_loop(params, s):
    """Output phase over N x reference phase: L / (1 + L)."""
    gain = open_loop(params, s)
    return gain / (1 + gain)


def error_transfer(params, s):
    """Output phase over the ring's own phase noise: 1 / (1 + L)."""
    return 1 / (1 + open_loop(params, s))


def open_loop_phase(params, w):
    """Phase of L(jw) in rad, unwrapped:
    -pi + atan(w R C1) - atan(w tau_p) - w T_ref / 4 - atan(w tau_cp)."""
    p = as_loop(params)
    tau_pole = p.r * p.c1 * p.c2 / (p.c1 + p.c2)
    return (-np.pi + np.arctan(w * p.r * p.c1) - np.arctan(w * tau_pole) - w * p.t_ref / 4
            - np.arctan(w * p.tau_cp))


def unity_gain_frequency(params):
    """Frequency in Hz where |L| = 1 (|L| falls monotonically with frequency)."""
    p = as_loop(params)

    def log_gain(log_f):
        return np.log(abs(open_loop(p, 2j * np.pi * np.exp(log_f))))
    low, high = np.log(1.0), np.log(1e12)
    if log_gain(low) < 0 or log_gain(high) > 0:
        raise ValueError("no unity-gain frequency between 1 Hz and 1 THz")
    return float(np.exp(brentq(log_gain, low, high, xtol=1e-10)))


def phase_margin(params):
    """Phase margin in degrees at the unity-gain frequency, delay included."""
    w = 2 * np.pi * unity_gain_frequency(params)
    return float(180 + np.degrees(open_loop_phase(params, w)))


def bandwidth(params):
    """Closed-loop -3 dB frequency in Hz of output over N x reference phase: the first frequency
    above the peaking at which |L / (1 + L)| falls to 1 / sqrt(2)."""
    p = as_loop(params)
    level = 1 / np.sqrt(2)
    f = np.logspace(2, 11, 1801)
    magnitude = np.abs(closed_loop(p, 2j * np.pi * f))
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("no -3 dB frequency between 100 Hz and 100 GHz")
    k = below[0]

    def excess(log_f):
        return abs(closed_loop(p, 2j * np.pi * np.exp(log_f))) - level
    return float(np.exp(brentq(excess, np.log(f[k - 1]), np.log(f[k]), xtol=1e-12)))


def peaking_db(params):
    """Largest closed-loop gain in dB."""
    f = np.logspace(3, 10, 1401)
    return float(20 * np.log10(np.max(np.abs(closed_loop(params, 2j * np.pi * f)))))


def state_space(params):
    """Filter and ring as dx/dt = A x + B i, x = (vctl, v_c1, theta_out), i the pump current:
    C2 dvctl/dt = i - (vctl - v_c1) / R, C1 dv_c1/dt = (vctl - v_c1) / R, dtheta/dt = Kvco vctl.
    With a pump lag the current is a fourth state that follows its target i through the lag,
    x = (vctl, v_c1, theta_out, i_cp): C2 dvctl/dt = i_cp - (vctl - v_c1) / R and
    tau_cp di_cp/dt = i - i_cp."""
    p = as_loop(params)
    if p.tau_cp == 0:
        a = np.array([[-1 / (p.r * p.c2), 1 / (p.r * p.c2), 0.0],
                      [1 / (p.r * p.c1), -1 / (p.r * p.c1), 0.0],
                      [p.kvco, 0.0, 0.0]])
        b = np.array([1 / p.c2, 0.0, 0.0])
        return a, b
    a = np.array([[-1 / (p.r * p.c2), 1 / (p.r * p.c2), 0.0, 1 / p.c2],
                  [1 / (p.r * p.c1), -1 / (p.r * p.c1), 0.0, 0.0],
                  [p.kvco, 0.0, 0.0, 0.0],
                  [0.0, 0.0, 0.0, -1 / p.tau_cp]])
    b = np.array([0.0, 0.0, 0.0, 1 / p.tau_cp])
    return a, b


def _propagator(a, b, dt):
    """Phi = exp(A dt) and Gamma = integral of exp(A u) B du over dt, for a held input."""
    size = a.shape[0]
    m = np.zeros((size + 1, size + 1))
    m[:size, :size] = a * dt
    m[:size, size] = b * dt
    e = expm(m)
    return e[:size, :size], e[:size, size]


def step_response(params, t, first_sample=0.0):
    """Output phase against a unit step of N x reference phase at t = 0, as a fraction of the step.

    Honours the sample-and-hold: the sampler reads the phase error e_k = 1 - theta_out(t_k) at
    t_k = first_sample + k T_ref / 2 (A and B in turn), and the pump holds i_k = Kpd Gm e_k until
    the next sample. Between samples the state moves exactly: x(t_k + u) = Phi(u) x_k + Gamma(u) i_k,
    the pump's lagged current among the states when tau_cp is not zero. Multiply by the step in
    any unit (a reference delayed by d seconds delays the output by d).
    """
    p = as_loop(params)
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or not np.all(np.isfinite(t)):
        raise ValueError("t must be a one-dimensional array of finite times")
    if not 0 <= first_sample < p.t_ref / 2:
        raise ValueError("first_sample must lie in [0, T_ref / 2)")
    a, b = state_space(p)
    hold = p.t_ref / 2
    phi, gamma = _propagator(a, b, hold)
    out = np.zeros_like(t)
    order = np.argsort(t)
    x = np.zeros(a.shape[0])
    k_done = -1                         # last sample taken
    current = 0.0
    t_sample = first_sample
    for j in order:
        tj = t[j]
        if tj < first_sample:
            # Run the loop at rest before the first sample
            out[j] = 0.0
            continue
        # Step the held samples up to the one at or before tj
        k_need = int(np.floor((tj - first_sample) / hold + 1e-12))
        while k_done < k_need:
            if k_done >= 0:
                x = phi @ x + gamma * current
            k_done += 1
            t_sample = first_sample + k_done * hold
            current = p.kpd * p.gm * (1.0 - x[2])
        phi_u, gamma_u = _propagator(a, b, tj - t_sample)
        out[j] = (phi_u @ x + gamma_u * current)[2]
    return out


def settling_time(params, tolerance=0.01, t_stop=2e-6, points=4000):
    """Time in s after which the step response stays within tolerance of its final value."""
    t = np.linspace(0, t_stop, points)
    error = np.abs(step_response(params, t) - 1)
    outside = np.nonzero(error > tolerance)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == points - 1:
        raise ValueError("the step response has not settled within %.3g s" % t_stop)
    return float(t[outside[-1] + 1])


def summary(params):
    """Bandwidth, phase margin and unity-gain frequency in MHz and degrees."""
    return {"bandwidth_mhz": bandwidth(params) / 1e6,
            "phase_margin_deg": phase_margin(params),
            "unity_gain_mhz": unity_gain_frequency(params) / 1e6,
            "peaking_db": peaking_db(params)}

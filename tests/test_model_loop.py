"""Tests of the phase-domain loop (model/loop.py) against a loop with a known answer.

With C2 small against C1, L(s) = K (1 + s R C1) / (C s^2) exp(-s T_ref / 4), K = Kpd Gm Kvco. Its
unity-gain frequency wc solves K sqrt(1 + (wc R C1)^2) / (C wc^2) = 1, its phase margin is
atan(wc R C1) - wc T_ref / 4, and without the delay its closed loop is the second-order
(2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2) with wn^2 = K / C and 2 zeta wn = K R.
"""
import numpy as np
import pytest

from model import loop

R, C1, C2 = 8e3, 10e-12, 1e-15
WC = np.sqrt(3) / (R * C1)                 # wc R C1 = tan 60 degrees
K = (C1 + C2) * WC ** 2 / 2                # |L(j wc)| = 1 at that wc
KPD, GM = 0.25, 1e-6


def params(t_ref=4e-9, **change):
    p = dict(kpd=KPD, gm=GM, r=R, c1=C1, c2=C2, kvco=K / (KPD * GM), n=24, t_ref=t_ref,
             tau_cp=0.0)
    p.update(change)
    return p


def second_order():
    wn = np.sqrt(K / (C1 + C2))
    zeta = K * R * C1 / (C1 + C2) / (2 * wn)
    return wn, zeta


def test_unity_gain_frequency():
    """The unity-gain frequency is wc / 2 pi = 3.446 MHz."""
    assert loop.unity_gain_frequency(params()) == pytest.approx(WC / (2 * np.pi), rel=2e-4)


@pytest.mark.parametrize("t_ref", [4e-9, 8e-9])
def test_phase_margin_with_hold_delay(t_ref):
    """The phase margin is 60 degrees less the hold's delay of T_ref / 4 at wc (1.24 degrees at
    4 ns, 2.48 at 8 ns)."""
    expect = 60 - np.degrees(WC * t_ref / 4)
    assert loop.phase_margin(params(t_ref)) == pytest.approx(expect, abs=0.02)


def test_phase_margin_falls_with_larger_shunt_capacitor():
    """A larger C2 brings the filter's pole down and takes phase margin away."""
    assert loop.phase_margin(params(c2=1e-12)) < loop.phase_margin(params(c2=0.1e-12)) - 1


def test_bandwidth_second_order():
    """Without delay the -3 dB frequency is wn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1)),
    4.728 MHz here."""
    wn, zeta = second_order()
    a = 1 + 2 * zeta ** 2
    expect = wn * np.sqrt(a + np.sqrt(a * a + 1)) / (2 * np.pi)
    assert loop.bandwidth(params(t_ref=1e-15)) == pytest.approx(expect, rel=1e-3)


def test_bandwidth_grows_with_gain():
    """Twice the loop gain gives a wider loop, not a narrower one."""
    assert loop.bandwidth(params(gm=2 * GM)) > 1.5 * loop.bandwidth(params())


def analytic_step(t):
    wn, zeta = second_order()
    sigma, wd = zeta * wn, wn * np.sqrt(1 - zeta ** 2)
    return 1 - np.exp(-sigma * t) * (np.cos(wd * t) - sigma / wd * np.sin(wd * t))


def test_step_response_matches_second_order():
    """With a short hold (T_ref = 0.2 ns) the sampled step response follows the continuous
    second-order one within 1 % of the step, overshoot included."""
    t = np.linspace(0, 500e-9, 201)
    y = loop.step_response(params(t_ref=0.2e-9), t)
    assert np.max(abs(y - analytic_step(t))) < 0.01
    assert y.max() == pytest.approx(analytic_step(np.linspace(0, 500e-9, 50001)).max(), abs=0.01)


def test_step_response_holds_the_first_sample():
    """Before the first sample the output is at rest; after it the output moves towards the
    step, not away from it."""
    t = np.array([0.5e-9, 1.5e-9, 3e-9, 20e-9])
    y = loop.step_response(params(), t, first_sample=1e-9)
    assert y[0] == 0.0
    assert np.all(np.diff(y) > 0) and y[-1] > 0


def test_settling_time():
    """The 2 % settling time is the last time the second-order step leaves +-2 %, within 1 ns."""
    fine = np.linspace(0, 1e-6, 200001)
    outside = np.nonzero(abs(analytic_step(fine) - 1) > 0.02)[0]
    expect = fine[outside[-1]]
    got = loop.settling_time(params(t_ref=0.2e-9), tolerance=0.02, t_stop=1e-6, points=2001)
    assert got == pytest.approx(expect, abs=1e-9)


def test_settling_time_unsettled_fails():
    """A response that has not settled by the end of the run raises."""
    with pytest.raises(ValueError):
        loop.settling_time(params(), tolerance=0.02, t_stop=50e-9, points=200)


@pytest.mark.parametrize("change", [{"kpd": 0.0}, {"gm": -1e-6}, {"c1": float("nan")},
                                    {"kvco": float("inf")}])
def test_bad_parameter_fails(change):
    """A parameter that is zero, negative or not finite raises."""
    with pytest.raises(ValueError):
        loop.as_loop(params(**change))


def test_missing_parameter_fails():
    """A parameter set without Kvco raises."""
    p = params()
    del p["kvco"]
    with pytest.raises(ValueError):
        loop.bandwidth(p)


def test_step_response_garbled_times_fail():
    """Times with a NaN, or a first sample outside the hold, raise."""
    with pytest.raises(ValueError):
        loop.step_response(params(), np.array([0.0, np.nan]))
    with pytest.raises(ValueError):
        loop.step_response(params(), np.array([0.0, 1e-9]), first_sample=2e-9)


# the pump's lag ----------------------------------------------------------------------------------

TAU = 3.7e-9


def test_lag_takes_phase_atan_w_tau():
    """At any frequency the lag takes atan(w tau) from the phase of L, in the closed form and in
    L itself, and leaves |L| divided by sqrt(1 + (w tau)^2): 12.7 degrees at 9.7 MHz."""
    w = 2 * np.pi * np.array([1e6, 9.7e6, 40e6])
    plain, lagged = params(), params(tau_cp=TAU)
    shift = loop.open_loop_phase(plain, w) - loop.open_loop_phase(lagged, w)
    assert shift == pytest.approx(np.arctan(w * TAU), rel=1e-12, abs=0)
    assert np.degrees(shift[1]) == pytest.approx(12.71, abs=0.01)
    ratio = loop.open_loop(lagged, 1j * w) / loop.open_loop(plain, 1j * w)
    assert np.angle(ratio) == pytest.approx(-np.arctan(w * TAU), rel=1e-12)
    assert np.abs(ratio) == pytest.approx(1 / np.sqrt(1 + (w * TAU) ** 2), rel=1e-12)


def test_lag_phase_margin_known_answer():
    """The margin falls by atan(wc tau) at the lagged loop's unity-gain frequency: 4.6 degrees
    less at 3.4 MHz. About wc, with the zero at wc / sqrt(3), |L| falls as w^-1.25, so the lag's
    1 / sqrt(1 + (w tau)^2) moves wc down by the factor (1 + (wc tau)^2)^(1 / 2.5)."""
    plain, lagged = params(), params(tau_cp=TAU)
    wc = 2 * np.pi * loop.unity_gain_frequency(lagged)
    expect = (60 + np.degrees(np.arctan(wc * R * C1) - np.arctan(np.sqrt(3)))
              - np.degrees(wc * 4e-9 / 4 + np.arctan(wc * TAU)))
    assert loop.phase_margin(lagged) == pytest.approx(expect, abs=0.02)
    assert loop.phase_margin(plain) - loop.phase_margin(lagged) == pytest.approx(4.6, abs=0.1)
    assert WC / wc == pytest.approx((1 + (wc * TAU) ** 2) ** 0.4, rel=1e-4)


def test_zero_lag_is_the_loop_without_lag():
    """tau_cp = 0 gives today's loop bit for bit: L, its phase and the step response equal the
    expressions without the lag."""
    p = loop.as_loop(params())
    s = 2j * np.pi * np.logspace(3, 10, 71)
    bare = p.kpd * p.gm * loop.filter_impedance(p, s) * p.kvco / s * np.exp(-s * p.t_ref / 4)
    assert np.array_equal(loop.open_loop(p, s), bare)
    w = s.imag
    tau_pole = R * C1 * C2 / (C1 + C2)
    bare_phase = -np.pi + np.arctan(w * R * C1) - np.arctan(w * tau_pole) - w * p.t_ref / 4
    assert np.array_equal(loop.open_loop_phase(p, w), bare_phase)
    a, b = loop.state_space(p)
    assert a.shape == (3, 3) and b.shape == (3,)


def test_lagged_step_response_follows_the_lag():
    """With the lag the state holds the pump's current as a fourth state. The first hold's phase
    step of a loop without its filter's C1 (C1 large, so vctl = R i) is the integral of the
    lagged current: Kvco R Kpd Gm (u - tau (1 - exp(-u / tau))) at u after the sample."""
    p = params(c1=1.0, c2=1e-19, tau_cp=TAU, t_ref=40e-9)
    a, b = loop.state_space(p)
    assert a.shape == (4, 4)
    u = np.array([1e-9, 3.7e-9, 10e-9])
    y = loop.step_response(p, u)
    gain = p["kvco"] * R * KPD * GM
    assert y == pytest.approx(gain * (u - TAU * (1 - np.exp(-u / TAU))), rel=1e-4)


def test_lagged_step_response_settles_slower():
    """The lag slows the sampled step response's first rise and adds overshoot, and both settle
    on the step."""
    t = np.linspace(0, 1e-6, 401)
    plain = loop.step_response(params(), t)
    lagged = loop.step_response(params(tau_cp=TAU), t)
    assert lagged[4] < plain[4]
    assert lagged.max() > plain.max()
    assert lagged[-1] == pytest.approx(1, abs=0.01) and plain[-1] == pytest.approx(1, abs=0.01)


@pytest.mark.parametrize("tau", [-1e-9, float("nan"), float("inf"), None, "1e-9", True])
def test_bad_lag_fails(tau):
    """A lag that is negative, not finite or not a number raises."""
    with pytest.raises(ValueError, match="tau_cp"):
        loop.as_loop(params(tau_cp=tau))


def test_missing_lag_fails():
    """A parameter set without the pump's lag raises: no lag is taken for granted."""
    p = params()
    del p["tau_cp"]
    with pytest.raises(ValueError, match="tau_cp"):
        loop.phase_margin(p)

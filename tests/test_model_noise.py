"""Tests of the noise model (model/noise.py) on spectra and kicks with known answers."""
import numpy as np
import pytest

from model import loop, noise

F_OUT = 6e9
BAND = (1e4, 1e8)


# integration and jitter --------------------------------------------------------------------------

def test_flat_spectrum_jitter():
    """A flat S_phi that integrates to (2 pi f 1 ps)^2 over 10 kHz to 100 MHz is 1 ps rms."""
    s0 = (2 * np.pi * F_OUT * 1e-12) ** 2 / (BAND[1] - BAND[0])
    f = np.array([1e3, 1e9])
    assert noise.rms_jitter(f, np.full(2, s0), F_OUT) == pytest.approx(1e-12, rel=1e-9, abs=0)


def test_power_law_integral():
    """A / f^2 integrates to A (1/f1 - 1/f2) over the band, within 0.01 %."""
    f = np.logspace(3, 9, 7)
    a = 1e-3
    expect = a * (1 / BAND[0] - 1 / BAND[1])
    assert noise.integrate(f, a / f ** 2) == pytest.approx(expect, rel=1e-4, abs=0)


def test_band_limits_the_integral():
    """Noise outside the band does not count: a spectrum that rises only above 110 MHz adds
    nothing against the 1e8 of a unit spectrum over the band, and so does one that stops at
    10 kHz."""
    f = np.array([1e3, 1.1e8, 1.2e8, 1e10])
    assert noise.integrate(f, np.array([0.0, 0.0, 1.0, 1.0])) < 1e-12
    f = np.array([1e2, 0.9e4, 1.1e4, 1e10])
    assert noise.integrate(f, np.array([1.0, 1.0, 0.0, 0.0])) < 1e-12


@pytest.mark.parametrize("f, s", [([1e4, 1e8], [1e-12]), ([1e8, 1e4], [1e-12, 1e-12]),
                                  ([1e4, 1e8], [1e-12, -1e-12]), ([1e4, 1e8], [1e-12, np.nan]),
                                  ([1e4], [1e-12])])
def test_garbled_spectrum_fails(f, s):
    """Mismatched arrays, falling frequencies, a negative or NaN density, or one point raise."""
    with pytest.raises(ValueError):
        noise.rms_jitter(np.array(f), np.array(s), F_OUT)


def test_zero_carrier_fails():
    """A carrier of 0 Hz raises."""
    with pytest.raises(ValueError):
        noise.rms_jitter(np.array([1e4, 1e8]), np.full(2, 1e-12), 0.0)


# sources and transfers ---------------------------------------------------------------------------

def test_resistor_noise():
    """4 k T R of 8 kOhm at 25 C is 1.317e-16 V^2/Hz (T in kelvin, not Celsius)."""
    assert noise.resistor_noise(8e3, 25.0) == pytest.approx(4 * 1.380649e-23 * 298.15 * 8e3, abs=0)


def test_sampled_noise():
    """A held sequence of variance s^2, one sample every 2 ns, has density 2 s^2 2 ns."""
    assert noise.sampled_noise(1e-6, 2e-9) == pytest.approx(4e-15, abs=0)


LOOP = loop.Loop(kpd=0.3, gm=1.05e-6, r=8e3, c1=10e-12, c2=0.5e-12, kvco=2 * np.pi * 2.6e9,
                 n=24, t_ref=4e-9, tau_cp=0.0)


def test_ring_noise_passes_above_bandwidth():
    """The ring's own noise passes unchanged far above the bandwidth and is suppressed far
    below it by |1/L|^2."""
    high = noise.output_noise(LOOP, np.array([20e9]), "ring", np.array([1.0]))[0]
    assert high == pytest.approx(1.0, rel=2e-3, abs=0)
    low_f = 1e4
    s = 2j * np.pi * low_f
    expect = 1 / abs(loop.open_loop(LOOP, s)) ** 2
    low = noise.output_noise(LOOP, np.array([low_f]), "ring", np.array([1.0]))[0]
    assert low == pytest.approx(expect, rel=1e-3, abs=0) and low < 1e-4


def test_pump_noise_referred_to_phase():
    """Pump current noise inside the bandwidth appears as S_i / (Kpd Gm)^2 of phase."""
    out = noise.output_noise(LOOP, np.array([1e3]), "pump", np.array([1e-24]))[0]
    assert out == pytest.approx(1e-24 / (0.3 * 1.05e-6) ** 2, rel=1e-3, abs=0)


def test_sampler_noise_referred_to_phase():
    """Held voltage noise inside the bandwidth appears as S_v / Kpd^2 of phase."""
    out = noise.output_noise(LOOP, np.array([1e3]), "sampler", np.array([1e-12]))[0]
    assert out == pytest.approx(1e-12 / 0.3 ** 2, rel=1e-3, abs=0)


def test_resistor_noise_far_out():
    """Far above the bandwidth and the filter's pole, the R noise drives C2 alone: vctl =
    v / (s R C2), phase = Kvco vctl / s."""
    f = 20e9
    w = 2 * np.pi * f
    expect = 1e-16 * LOOP.kvco ** 2 / (w ** 4 * (LOOP.r * LOOP.c2) ** 2)
    out = noise.output_noise(LOOP, np.array([f]), "resistor", np.array([1e-16]))[0]
    assert out == pytest.approx(expect, rel=1e-2, abs=0)


def test_unknown_source_fails():
    """A source the model does not know raises."""
    with pytest.raises(ValueError):
        noise.output_noise(LOOP, np.array([1e6]), "supply", np.array([1.0]))


def test_jitter_by_source_adds_in_squares():
    """The total is the root sum of squares of the sources, each its own integral."""
    f = np.array([1e3, 1e10])
    spectra = {"ring": (f, np.full(2, 1e-13)), "pump": (f, np.full(2, 1e-25))}
    out = noise.jitter_by_source(LOOP, spectra)
    assert out["total"] == pytest.approx(np.hypot(out["ring"], out["pump"]), abs=0)
    g = noise.grid()
    ring = noise.rms_jitter(g, noise.output_noise(LOOP, g, "ring", np.full(g.size, 1e-13)), F_OUT)
    assert out["ring"] == pytest.approx(ring, rel=1e-9, abs=0)


# the ring's impulse sensitivity ------------------------------------------------------------------

T = 1 / 6e9
CHARGE = 1e-16


def kicked_ring(h, kicks=24, spacing=20, first=10):
    """Rising crossings of a ring kicked at phases (k + 0.5) 2 pi / kicks, each kick moving the
    phase by h(x) CHARGE (positive: the crossings after it come earlier)."""
    x = 2 * np.pi * (np.arange(kicks) + 0.5) / kicks
    m_kick = first + spacing * np.arange(kicks)
    crossings, times, offset = [], [], 0.0
    for m in range(first + spacing * kicks + 10):
        crossings.append(0.1e-9 + m * T + offset)
        k = np.nonzero(m_kick == m)[0]
        if k.size:
            k = k[0]
            times.append(crossings[-1] + x[k] / (2 * np.pi) * T)
            offset -= h(x[k]) * CHARGE / (2 * np.pi) * T
    return np.array(crossings), np.array(times), x


def test_isf_recovered():
    """h(x) = 1e14 (sin x + 0.3) rad/C comes back at each kick phase within 0.1 %, with the
    ring period."""
    def h(x):
        return 1e14 * (np.sin(x) + 0.3)
    crossings, kicks, x = kicked_ring(h)
    phase, isf, period = noise.isf_from_crossings(crossings, kicks, CHARGE)
    assert period == pytest.approx(T, rel=1e-6, abs=0)
    assert phase == pytest.approx(np.sort(x), abs=1e-6)
    assert isf == pytest.approx(h(np.sort(x)), rel=1e-3, abs=1e11)


@pytest.mark.parametrize("case", ["few", "order", "one kick", "no charge", "crowded"])
def test_isf_garbled_fails(case):
    """Too few crossings, crossings out of order, one kick, no charge or kicks too close for
    settled crossings between them raise."""
    crossings, kicks, _ = kicked_ring(lambda x: 1e14 * np.sin(x))
    charge = CHARGE
    if case == "few":
        crossings = crossings[:5]
    elif case == "order":
        crossings = crossings[::-1]
    elif case == "one kick":
        kicks = kicks[:1]
    elif case == "no charge":
        charge = 0.0
    else:
        crossings, kicks, _ = kicked_ring(lambda x: 1e14 * np.sin(x), spacing=3)
    with pytest.raises(ValueError):
        noise.isf_from_crossings(crossings, kicks, charge)


def test_ring_phase_noise_white_sine_isf():
    """White device noise S on a node with h = h1 sin x gives stages h1^2 S / 2 / (2 pi f)^2:
    only the folded term, the rms of the ISF squared."""
    x = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    h1, s = 1e14, 1e-24
    f_noise = np.array([1e3, 1e12])
    psd = {"mn": np.full((x.size, 2), s)}
    f = np.array([1e5, 1e7])
    out = noise.ring_phase_noise(f, x, h1 * np.sin(x), x, f_noise, psd, {"mn": np.ones(x.size)},
                                 6e9, shared=())
    assert out == pytest.approx(3 * h1 ** 2 * s / 2 / (2 * np.pi * f) ** 2, rel=1e-6, abs=0)


@pytest.mark.parametrize("shared, weight", [((), 3), (("bias",), 9)])
def test_ring_phase_noise_constant_isf(shared, weight):
    """A constant h0 turns device noise into stages h0^2 S / (2 pi f)^2, or stages^2 for a device
    that every stage shares."""
    x = np.linspace(0, 2 * np.pi, 32, endpoint=False)
    h0, s = 2e13, 1e-24
    psd = {"bias": np.full((x.size, 2), s)}
    f = np.array([1e6])
    out = noise.ring_phase_noise(f, x, np.full(x.size, h0), x, np.array([1e3, 1e12]), psd,
                                 {"bias": np.ones(x.size)}, 6e9, shared=shared)
    assert out[0] == pytest.approx(weight * h0 ** 2 * s / (2 * np.pi * 1e6) ** 2, rel=1e-6, abs=0)


def test_ring_phase_noise_garbled_fails():
    """A device noise table of the wrong shape raises."""
    x = np.linspace(0, 2 * np.pi, 8, endpoint=False)
    with pytest.raises(ValueError):
        noise.ring_phase_noise(np.array([1e6]), x, np.ones(8), x, np.array([1e3, 1e12]),
                               {"mn": np.ones((7, 2))}, {"mn": np.ones(7)}, 6e9, shared=())


def test_ring_phase_noise_shared_source_keeps_its_sign():
    """A shared source that feeds the header while the node rises (h > 0) and the footer while it
    falls (h < 0), h = h1 sin x and transfer sign(sin x), advances the phase in both halves:
    near the carrier stages^2 (h1 <|sin x|>)^2 S / (2 pi f)^2 with <|sin x|> = 2 / pi. A sum of
    |h a| halves that cancel would give nothing. The source is silent at the carrier, so nothing
    folds down."""
    x = np.linspace(0, 2 * np.pi, 240, endpoint=False) + np.pi / 240
    h1, s = 1e14, 1e-24
    f_noise = np.array([1e3, 1e8, 1e9, 1e12])
    psd = {"bias": np.tile([s, s, s * 1e-30, s * 1e-30], (x.size, 1))}
    f = np.array([1e5, 1e7])
    out = noise.ring_phase_noise(f, x, h1 * np.sin(x), x, f_noise, psd,
                                 {"bias": np.sign(np.sin(x))}, 6e9, shared=("bias",))
    expect = 9 * (h1 * 2 / np.pi) ** 2 * s / (2 * np.pi * f) ** 2
    assert out == pytest.approx(expect, rel=1e-3, abs=0)


def test_ring_gain_of_a_known_transfer():
    """A slow input with transfer T(x) = t1 sin x into a node of h = h1 sin x shifts a three-stage
    ring by 3 <h T> / 2 pi = 3 h1 t1 / 4 pi Hz a unit."""
    x = np.linspace(0, 2 * np.pi, 12, endpoint=False)
    h1, t1 = 2e13, 1e-3
    gain = noise.ring_gain(x, h1 * np.sin(x), x, t1 * np.sin(x), 6e9)
    assert gain == pytest.approx(3 * h1 * t1 / (4 * np.pi), rel=1e-6, abs=0)


def test_ring_phase_noise_without_a_transfer_fails():
    """A noisy device with no transfer into the node raises, and so does a transfer of the wrong
    length."""
    x = np.linspace(0, 2 * np.pi, 8, endpoint=False)
    psd = {"mn": np.ones((8, 2))}
    for transfer in ({}, {"mn": np.ones(7)}, {"mn": np.full(8, np.nan)}):
        with pytest.raises(ValueError):
            noise.ring_phase_noise(np.array([1e6]), x, np.ones(8), x, np.array([1e3, 1e12]), psd,
                                   transfer, 6e9, shared=())

"""Tests of the reference path's shares in the noise model (model/noise.py)."""
import numpy as np
import pytest

from model import loop, noise

F_OUT = 6e9
T_REF = 4e-9
BAND = (1e4, 1e8)
F_C = 1e6

# A loop whose closed loop is first order, 1 / (1 + j f / F_C), over the band: the zero far
# below it, the pole and the hold's delay far above it, Kpd Gm R Kvco = 2 pi F_C.
FIRST_ORDER = loop.Loop(kpd=1.0, gm=1e-3, r=1e3, c1=1.0, c2=1e-18, kvco=2 * np.pi * F_C,
                        n=24, t_ref=1e-15, tau_cp=0.0)


def measured(jitter=300e-15, source=30e-15, excess=0.0):
    """A noise bench's reference entry: white jitter of each share and an excess A / f."""
    f = np.logspace(3, 12, 73)
    return {"period_s": T_REF, "frequency_hz": f, "refbuf_jitter_s": jitter,
            "source_jitter_s": source, "refbuf_excess_s2_per_hz": excess / f,
            "source_excess_s2_per_hz": np.zeros_like(f)}


def shares(entry, f_out=F_OUT, params=FIRST_ORDER):
    return noise.jitter_by_source(params, noise.reference_spectra(entry, f_out, noise.grid()),
                                  f_out)


def first_order_white(jitter):
    """Closed form: 2 jitter^2 T_ref times the integral of 1 / (1 + (f / F_C)^2) over the band."""
    integral = F_C * (np.arctan(BAND[1] / F_C) - np.arctan(BAND[0] / F_C))
    return np.sqrt(2 * jitter ** 2 * T_REF * integral)


def test_timing_noise_density():
    """An edge of 300 fs rms once every 4 ns has the one-sided density 2 (300 fs)^2 4 ns."""
    s = noise.reference_timing_noise(300e-15, T_REF, np.array([1e4, 1e8]))
    assert s == pytest.approx(np.full(2, 2 * 300e-15 ** 2 * T_REF), rel=1e-12, abs=0)


def test_white_reference_first_order_closed_form():
    """White reference jitter through a first-order loop integrates to the closed form, within
    0.1 %: half or twice the density (a one-sided slip) is 29 % off."""
    out = shares(measured())
    print("refbuf share %.4f fs, closed form %.4f fs"
          % (out["refbuf"] * 1e15, first_order_white(300e-15) * 1e15))
    assert out["refbuf"] == pytest.approx(first_order_white(300e-15), rel=1e-3, abs=0)
    assert out["reference_source"] == pytest.approx(first_order_white(30e-15), rel=1e-3, abs=0)
    total = np.hypot(out["refbuf"], out["reference_source"])
    assert out["total"] == pytest.approx(total, rel=1e-9, abs=0)


def test_share_does_not_depend_on_the_carrier():
    """Reference timing passes to the output as timing: N (the carrier) cancels, so a slip to N
    or N^2 in the referral shows."""
    a = shares(measured(), f_out=5e9)["refbuf"]
    b = shares(measured(), f_out=7e9)["refbuf"]
    assert a == pytest.approx(b, rel=1e-9, abs=0)


def test_excess_adds_its_integral():
    """An excess A / f adds A times the integral of 1 / (f (1 + (f / F_C)^2)) in squares."""
    a = 1e-30
    white = shares(measured())["refbuf"]
    both = shares(measured(excess=a))["refbuf"]

    def primitive(f):
        return np.log(f) - 0.5 * np.log(1 + (f / F_C) ** 2)
    expect = a * (primitive(BAND[1]) - primitive(BAND[0]))
    assert both ** 2 - white ** 2 == pytest.approx(expect, rel=2e-3, abs=0)


def test_reference_shares_below_the_bandwidth():
    """Far below the bandwidth of the design loop the output takes the reference as it is."""
    p = loop.Loop(kpd=0.3, gm=1.05e-6, r=8e3, c1=10e-12, c2=0.5e-12,
                  kvco=2 * np.pi * 2.6e9, n=24, t_ref=T_REF, tau_cp=0.0)
    s = noise.reference_phase_noise(np.array([1e-33]), F_OUT)
    out = noise.output_noise(p, np.array([1e3]), "refbuf", s)[0]
    assert out == pytest.approx((2 * np.pi * F_OUT) ** 2 * 1e-33, rel=1e-3, abs=0)


@pytest.mark.parametrize("change", [
    {"refbuf_jitter_s": -1e-15}, {"refbuf_jitter_s": float("nan")}, {"period_s": 0.0},
    {"source_jitter_s": None}, {"refbuf_excess_s2_per_hz": np.zeros(5)},
    {"refbuf_excess_s2_per_hz": -np.ones(73)}])
def test_garbled_reference_fails(change):
    """A negative, NaN or missing jitter, a zero period or a garbled excess raises."""
    entry = measured()
    entry.update(change)
    with pytest.raises(ValueError):
        noise.reference_spectra(entry, F_OUT, noise.grid())


@pytest.mark.parametrize("key", ["refbuf_jitter_s", "source_excess_s2_per_hz", "period_s"])
def test_missing_reference_fails(key):
    """An entry without one of its keys raises."""
    entry = measured()
    del entry[key]
    with pytest.raises(ValueError):
        noise.reference_spectra(entry, F_OUT, noise.grid())


def test_no_entry_fails():
    """Blocks measured before the reference path was (no entry) raise."""
    with pytest.raises(ValueError):
        noise.reference_spectra(None, F_OUT, noise.grid())


def test_zero_carrier_fails():
    """A carrier of 0 Hz raises."""
    with pytest.raises(ValueError):
        noise.reference_phase_noise(np.array([1e-33]), 0.0)

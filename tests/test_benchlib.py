"""Tests of the benches' shared code (bench/benchlib.py): context, seeded copies, ring source."""
import re

import numpy as np
import pytest
from scipy.optimize import brentq

import benchlib
from spicerun import SimFailed


def test_bits_lsb_first():
    """Code 11 on four bits is b0 = 1, b1 = 1, b2 = 0, b3 = 1: least significant first."""
    assert benchlib.bits(11, 4) == [1, 1, 0, 1]
    assert benchlib.bits(128, 8) == [0] * 7 + [1]


def test_run_all_keeps_order():
    """Results come back in the order of the items, whichever run ends first."""
    import time

    def slow_first(k):
        time.sleep(0.02 * (3 - k))
        return k * k
    assert benchlib.run_all(slow_first, [0, 1, 2, 3], jobs=4) == [0, 1, 4, 9]


def test_run_all_raises_a_failure():
    """A run that fails raises its error after the others have ended."""
    done = []

    def one(k):
        if k == 1:
            raise SimFailed("run %d failed" % k)
        done.append(k)
        return k
    with pytest.raises(SimFailed, match="run 1"):
        benchlib.run_all(one, [0, 1, 2], jobs=2)
    assert sorted(done) == [0, 2]


def test_context_outside_signoff_fails(monkeypatch):
    """A bench started without the sign-off's variables raises SimFailed."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                 "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SimFailed, match="not run by signoff"):
        benchlib.Context()


def test_context_deck(monkeypatch, tmp_path):
    """The deck holds the corner's header and cells, the parameters, the solver options'
    placeholder and a binary write of its raw file."""
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.665")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    monkeypatch.setattr(benchlib.spicerun, "spiceinit", lambda folder: None)
    ctx = benchlib.Context()
    assert ctx.vdd == 0.665 and ctx.corner == "ss"
    deck = ctx.deck("test", "Vx a 0 1", tstop=1e-9, tmax=1e-12, saves=["v(a)"], name="t",
                    params={"bb0": 1})
    lines = deck.splitlines()
    assert lines[0] == "* test (ss)"
    assert ".include %s" % (tmp_path / "header.spice") in lines
    assert ".param bb0=1" in lines and ".options {OPTIONS}" in lines
    assert ".tran 1p 1.000000e-09 0 1.000e-12" in lines
    assert "set filetype=binary" in lines and "write t.raw" in lines


@pytest.mark.parametrize("text, value", [("8k", 8e3), ("10p", 10e-12), ("0.5p", 0.5e-12),
                                         ("10pF", 10e-12), ("1meg", 1e6), ("1Meg", 1e6),
                                         ("2.5e-12", 2.5e-12), ("3m", 3e-3), ("-1.5u", -1.5e-6)])
def test_spice_number(text, value):
    """Scale letters are read as SPICE reads them, units after them ignored, meg before m."""
    assert benchlib.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "k8", "ten", "1.2.3p"])
def test_spice_number_garbled_fails(text):
    """A value that is not a number raises."""
    with pytest.raises(ValueError):
        benchlib.spice_number(text)


# netlist and mismatch ----------------------------------------------------------------------------

NETLIST = """* cells
.subckt inv a y vdd vss
Nmp y a vdd vdd pmos_rvt l=20n nfin=2 $ pull-up
Nmn y a vss vss nmos_rvt
+ l=20n nfin=1
Cw y vss {cw}
.ends inv
.subckt buf a y vdd vss w=1
X1 a m vdd vss inv
X2 m y vdd vss inv
.ends buf
"""


def test_subcircuits():
    """Continuations are joined, comments dropped, ports and parameters kept apart."""
    cells = benchlib.subcircuits(NETLIST)
    assert sorted(cells) == ["buf", "inv"]
    ports, params, body = cells["buf"]
    assert ports == ["a", "y", "vdd", "vss"] and params == "w=1"
    assert cells["inv"][2][1] == "Nmn y a vss vss nmos_rvt l=20n nfin=1"


def test_varied_each_instance_its_own_draw():
    """Each device gets one delvtrand, and each instance of a child its own copy and draw."""
    text, count = benchlib.varied(benchlib.subcircuits(NETLIST), seed=3, blocks=("buf",), vary=("buf",))
    assert count == 4
    values = [float(v) for v in re.findall(r"delvtrand=(\S+)", text)]
    assert len(values) == 4 and len(set(values)) == 4
    assert ".subckt buf_s3 " in text


def test_varied_sigma_scales_with_fins():
    """Over 4000 four-fin devices the draws have sigma 15 mV / sqrt(4) = 7.5 mV within 5 %."""
    body = "\n".join("Nm%d d g s b nmos_rvt l=20n nfin=4" % k for k in range(4000))
    cells = benchlib.subcircuits(".subckt big d g s b\n%s\n.ends big\n" % body)
    text, _ = benchlib.varied(cells, seed=11, blocks=("big",), vary=("big",))
    values = np.array([float(v) for v in re.findall(r"delvtrand=(\S+)", text)])
    assert np.std(values) == pytest.approx(7.5e-3, rel=0.05)
    assert abs(np.mean(values)) < 0.5e-3


def test_varied_is_seeded():
    """The same seed gives the same netlist, another seed another."""
    cells = benchlib.subcircuits(NETLIST)
    a = benchlib.varied(cells, seed=5, blocks=("buf",), vary=("buf",))[0]
    assert a == benchlib.varied(cells, seed=5, blocks=("buf",), vary=("buf",))[0]
    b = benchlib.varied(cells, seed=6, blocks=("buf",), vary=("buf",))[0]
    assert a.replace("_s5", "") != b.replace("_s6", "")


def test_varied_draws_independent_of_vary():
    """A block left out of VARY carries no delvtrand, and the other block's draws stay as they
    were with both varied."""
    cells = benchlib.subcircuits(NETLIST + ".subckt one d g s b\nNm1 d g s b nmos_rvt l=20n nfin=2\n"
                               ".ends one\n")
    both, count_both = benchlib.varied(cells, seed=4, blocks=("buf", "one"), vary=("buf", "one"))
    some, count_some = benchlib.varied(cells, seed=4, blocks=("buf", "one"), vary=("one",))
    assert (count_both, count_some) == (5, 1)
    assert "delvtrand" not in some.split(".subckt one_s4")[0]
    one = re.findall(r"delvtrand=(\S+)", both.split(".subckt one_s4")[1])
    assert re.findall(r"delvtrand=(\S+)", some.split(".subckt one_s4")[1]) == one


def test_varied_garbled_fails():
    """A missing block, a device without a model or without nfin raise SimFailed."""
    with pytest.raises(SimFailed):
        benchlib.varied(benchlib.subcircuits(NETLIST), seed=1, blocks=("none",), vary=("none",))
    for device in ("Nm1 d g s b l=20n nfin=2", "Nm1 d g s b nmos_rvt l=20n"):
        cells = benchlib.subcircuits(".subckt bad d g s b\n%s\n.ends bad\n" % device)
        with pytest.raises(SimFailed):
            benchlib.varied(cells, seed=1, blocks=("bad",), vary=("bad",))


def test_seeded_cell_is_the_bench_block():
    """A block's seeded copy holds that block alone, with the draws the bench gives it."""
    text = "".join(".subckt %s d g s b\nNm1 d g s b nmos_rvt l=20n nfin=%d\n.ends %s\n"
                   % (name, k + 1, name) for k, name in enumerate(benchlib.MISMATCH_BLOCKS))
    cells = benchlib.subcircuits(text)
    cell = benchlib.seeded_cell(cells, 3, "cp")
    whole, _ = benchlib.varied(cells, 3, vary=("cp",))
    assert cell.count(".subckt") == 1 and cell.startswith(".subckt cp_s3 ")
    assert cell.strip() in whole
    assert "delvtrand=" in cell
    assert cell != benchlib.seeded_cell(cells, 4, "cp")


# held values and the ring source ----------------------------------------------------------------

def held_wave(values, t_rise, t_fall, glitch=0.2):
    """v(t) holding VALUES[k] from t_rise[k] to t_fall[k], with a GLITCH for the first 100 ps after
    each rising edge and a ramp to the next value while tracking."""
    t = np.arange(0, t_fall[-1] + 0.5e-9, 1e-12)
    v = np.zeros_like(t)
    for k, (a, b) in enumerate(zip(t_rise, t_fall)):
        hold = (t >= a) & (t < b)
        v[hold] = values[k]
        v[hold & (t < a + 100e-12)] += glitch
        nxt = values[k + 1] if k + 1 < len(values) else 0.0
        track = (t >= b) & (t < (t_rise[k + 1] if k + 1 < len(values) else t[-1]))
        v[track] = np.linspace(values[k], nxt, np.count_nonzero(track))
    return t, v


def test_hold_means():
    """Each hold's mean is its held value: the settling glitch before 150 ps and the tracking
    after the falling edge stay out."""
    rises = 1e-9 + np.arange(4) * 4e-9
    falls = rises + 2e-9
    values = np.array([0.05, -0.03, 0.011, -0.2])
    t, v = held_wave(values, rises, falls)
    assert benchlib.hold_means(t, v, rises, falls) == pytest.approx(values, abs=1e-6)


def test_hold_means_no_fall_fails():
    """A rising edge with no falling edge after it raises."""
    rises = 1e-9 + np.arange(4) * 4e-9
    falls = rises[:-1] + 2e-9
    t, v = held_wave(np.zeros(3), rises[:3], falls)
    with pytest.raises(ValueError):
        benchlib.hold_means(t, v, rises, falls)


def test_hold_means_length():
    """A hold length shorter than the hold averages only that stretch after START."""
    t = np.arange(0, 4e-9, 1e-12)
    v = np.where(t < 1.5e-9, 0.1, 0.3)
    means = benchlib.hold_means(t, v, np.array([1e-9]), np.array([3e-9]), start=0.15e-9,
                               end=0.1e-9, length=0.2e-9)
    assert means == pytest.approx([0.1], abs=1e-9)


def test_ring_fourier_fit_and_rising_phase():
    """A ring wave 0.35 + 0.3 sin(w t - 0.7) - 0.02 cos(3 w t) is fitted exactly, and its one
    rising crossing of 0.35 V is found near 0.7 rad, not at the falling one near 0.7 + pi."""
    f = 6e9
    t = np.linspace(0, 5 / f, 3001)
    w = 2 * np.pi * f
    v = 0.35 + 0.3 * np.sin(w * t - 0.7) - 0.02 * np.cos(3 * w * t)
    c, a, b, rms = benchlib.fourier_fit(t, v, f, harmonics=4)
    assert rms < 1e-9 and c == pytest.approx(0.35)
    assert benchlib.wave_at(np.array([0.0]), c, a, b)[0] == pytest.approx(v[0], abs=1e-9)
    phase = benchlib.rising_phase(c, a, b, 0.35)
    exact = brentq(lambda x: 0.3 * np.sin(x - 0.7) - 0.02 * np.cos(3 * x), 0.4, 1.0)
    assert phase == pytest.approx(exact, abs=1e-6)


def test_rising_phase_twice_fails():
    """A wave that crosses the level rising twice a period raises."""
    with pytest.raises(ValueError):
        benchlib.rising_phase(0.35, np.array([0.0, 0.3]), np.array([0.0, 0.0]), 0.35)


def test_ring_fourier_fit_garbled_fails():
    """Too few samples, mismatched arrays or a NaN raise."""
    t = np.linspace(0, 1e-9, 100)
    v = np.sin(2 * np.pi * 6e9 * t)
    with pytest.raises(ValueError):
        benchlib.fourier_fit(t[:10], v[:10], 6e9, harmonics=4)
    with pytest.raises(ValueError):
        benchlib.fourier_fit(t, v[:-1], 6e9)
    v[5] = np.nan
    with pytest.raises(ValueError):
        benchlib.fourier_fit(t, v, 6e9)

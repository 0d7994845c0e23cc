"""Tests of the benches' shared context (bench/benchlib.py)."""
import pytest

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

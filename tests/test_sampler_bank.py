"""Tests of the sampler bank's deck (bench/sampler.py): a pump on every hold, the wire loads."""
import os
import re

import numpy as np
import pytest

import sampler
from spicerun import SimFailed

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CP = os.path.join(ROOT, "spice", "cp.sp")
WAVE = (0.35, [0.3, 0.01], [0.05, 0.0])


class Bench:
    """A stand-in for benchlib.Context that keeps the deck instead of running it."""
    vdd = 0.7

    def __init__(self, netlist=CP):
        self.netlist = netlist
        self.text = None

    def deck(self, title, body, **kw):
        return "* %s\n%s\n" % (title, body)

    def run(self, name, text, tstop):
        self.text = text
        return {"time": np.array([0.0, tstop])}


def bank(count, code=sampler.PUMP_CODE, bare=(), netlist=CP):
    print("bank of %d samplers, pumps at code %d, bare %s" % (count, code, list(bare)))
    ctx = Bench(netlist)
    sampler._bank(ctx, 24, WAVE, [1e-9 + k * 1e-12 for k in range(count)], "bank", False,
                  sampler.HOLD_READ, pump_code=code, bare=bare)
    return ctx.text


def pumps(text):
    """{instance: its nets} of the pump instances in a deck."""
    out = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("xcp") and words[-1] == "cp":
            out[words[0]] = words[1:-1]
    return out


def test_every_sampler_has_its_pump():
    """Each of five samplers drives a pump of its own on its four holds; the first pump takes
    refbuf's clocks and the others the copies."""
    found = pumps(bank(5))
    assert sorted(found) == ["Xcp%d" % k for k in range(5)]
    for k in range(5):
        nets = found["Xcp%d" % k]
        assert nets[:4] == ["vap%d" % k, "van%d" % k, "vbp%d" % k, "vbn%d" % k]
        assert nets[4:6] == (["ck", "ckb"] if k == 0 else ["ckc", "ckbc"])


@pytest.mark.parametrize("code", [7, 8, 1])
def test_pump_code_bits(code):
    """The pump's g0 to g3 carry the code's bits, least significant first."""
    for nets in pumps(bank(3, code=code)).values():
        g = nets[6:10]
        assert g == ["hi" if (code >> k) & 1 else "lo" for k in range(4)]


def test_bare_sampler_has_no_pump():
    """A sampler named in bare keeps its holds free of pump gates."""
    text = bank(4, bare=(2,))
    assert sorted(pumps(text)) == ["Xcp0", "Xcp1", "Xcp3"]
    assert not any("vap2" in nets for nets in pumps(text).values())


def test_wire_loads_and_clock_pins():
    """The holds, inputs, clocks, ib and pump outputs carry {cw}, and clk the logic's pins."""
    text = bank(3)
    loaded = set(re.findall(r"^Cw_\S+ (\S+) 0 \{cw\}$", text, re.M))
    for net in ("ck", "ckb", "ib_cp", "ib_sspd", "in1", "vap2", "vbn0", "cpout1", "ibcp2"):
        assert net in loaded, net
    assert re.search(r"^Clogic_clk clk 0 \{clogic_clk\}$", text, re.M)


def test_unknown_pump_port_fails(tmp_path):
    """A cp with a port the bench does not know fails the run rather than leave it open."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(open(CP).read().replace(" pd vdd vss", " pd trim vdd vss", 1))
    with pytest.raises(SimFailed):
        bank(2, netlist=str(netlist))

"""Tests of the reference edge's helpers in the noise decks (bench/noise.py)."""
import os

import numpy as np
import pytest

from conftest import ROOT, load_bench

bench = load_bench("noise")
VDD = 0.7

CELL = """* two inverters
.subckt chain a y vdd vss w=1
Npa m a vdd vdd pmos_rvt l=20n nfin=2 $ first stage
Nna m a vss vss nmos_rvt l=20n nfin=1
Npb y m vdd vdd pmos_rvt l=20n nfin=2
Nnb y m vss vss nmos_rvt l=20n nfin=1
Cw_m m vss {cw}
.ends chain
"""


def test_open_subcircuit_exposes_internal_nodes():
    """The copy has the internal node m as a port after the block's own, and the same body."""
    text, ports, internal, devices = bench.open_subcircuit(CELL, "chain")
    assert ports == ["a", "y", "vdd", "vss"] and internal == ["m"]
    assert text.splitlines()[0] == ".subckt chain_open a y vdd vss m w=1"
    assert len(devices) == 5 and devices[0] == (["m", "a", "vdd", "vdd"], "a")


def test_open_subcircuit_refuses_unknown_elements():
    """A subcircuit instance inside the block stops the bench rather than being left out."""
    with pytest.raises(bench.spicerun.SimFailed):
        bench.open_subcircuit(CELL.replace("Cw_m m vss {cw}", "Xinner m vss inner"), "chain")
    with pytest.raises(bench.spicerun.SimFailed):
        bench.open_subcircuit(CELL, "refbuf")


def test_refbuf_edge_path():
    """ck's rising edge in spice/refbuf.sp passes the input gate, the sharpening stage, the
    splitter's inverter, the NAND and the ck buffer, and not the pass gate or the clk branch."""
    text = open(os.path.join(ROOT, "spice", "refbuf.sp")).read()
    _, _, _, devices = bench.open_subcircuit(text, "refbuf")
    chain = bench.gate_chain(devices, "refin", "ck", {"vdd", "vss", "0"})
    print("edge path: %s" % " ".join(chain))
    assert chain == ["refin", "n1", "n2", "rb", "y1", "y1b", "ck"]


def test_no_path_fails():
    _, _, _, devices = bench.open_subcircuit(CELL, "chain")
    with pytest.raises(bench.spicerun.SimFailed):
        bench.gate_chain(devices, "y", "a", {"vdd", "vss"})


@pytest.mark.parametrize("rising", [True, False])
def test_edge_point_of_a_ramp(rising):
    """A 10 ps ramp from 5 ps crosses vdd / 2 at 10 ps at vdd / 10 ps and slews from its 10 %
    point, 4 ps before the crossing (to the step of 0.01 ps)."""
    t = np.arange(0, 30e-12, 0.01e-12)
    v = np.clip((t - 5e-12) / 10e-12, 0, 1) * VDD
    if not rising:
        v = VDD - v
    crossing, slope, window = bench.edge_point(t, v, VDD / 2, 0.0, VDD)
    assert crossing == pytest.approx(10e-12, rel=1e-6, abs=0)
    assert slope == pytest.approx((1 if rising else -1) * VDD / 10e-12, rel=1e-6, abs=0)
    assert window == pytest.approx(4e-12, rel=0, abs=0.011e-12)


def test_edge_point_without_a_crossing_fails():
    t = np.arange(0, 30e-12, 0.01e-12)
    v = np.clip((t - 5e-12) / 10e-12, 0, 1) * VDD
    with pytest.raises(ValueError):
        bench.edge_point(t, v, VDD / 2, 20e-12, VDD)


def test_edge_jitter_known_answer():
    """2e-24 A^2/Hz one-sided for 5 ps onto a node charged by 20 uA: sqrt(1e-24 5e-12) / 20e-6
    = 111.8 fs."""
    sigma = bench.edge_jitter(2e-24, 5e-12, -20e-6)
    assert sigma == pytest.approx(np.sqrt(1e-24 * 5e-12) / 20e-6, rel=1e-12, abs=0)
    assert sigma == pytest.approx(111.8e-15, rel=1e-3, abs=0)


@pytest.mark.parametrize("white, window, current", [(-1e-24, 5e-12, 20e-6), (1e-24, 0.0, 20e-6),
                                                    (1e-24, 5e-12, 0.0), (np.nan, 5e-12, 1e-6)])
def test_edge_jitter_garbled_fails(white, window, current):
    with pytest.raises(ValueError):
        bench.edge_jitter(white, window, current)

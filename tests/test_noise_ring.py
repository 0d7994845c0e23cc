"""Tests of the ring's transfer probes in the noise decks (bench/noise.py)."""
import pytest

from conftest import load_bench

bench = load_bench("noise")

CELL = """* starved inverter
.subckt stage a y vb vdd vss
Nfoot f vb vss vss nmos_rvt l=40n nfin=4 $ footer
Ninv y a f vss nmos_lvt l=40n nfin=2
Rload vdd y {10k*res_scale}
Cw_f f vss {cw}
.ends stage
"""


def test_probed_subcircuit_puts_a_source_across_every_channel():
    """Each transistor gets a 0 A source from drain to source, each resistor one across it, and
    the capacitor none; ports and body are the block's own."""
    text, names = bench.probed_subcircuit(CELL, "stage")
    lines = text.splitlines()
    assert lines[0] == ".subckt stage_probe a y vb vdd vss"
    assert names == ["nfoot", "ninv", "rload"]
    assert "IpNfoot f vss dc 0" in lines and "IpNinv y f dc 0" in lines
    assert "IpRload vdd y dc 0" in lines
    assert lines[-1] == ".ends stage_probe"


def test_probed_subcircuit_refuses_unknown_elements():
    """A subcircuit instance inside the block stops the bench rather than going unprobed."""
    with pytest.raises(bench.spicerun.SimFailed):
        bench.probed_subcircuit(CELL.replace("Cw_f f vss {cw}", "Xinner f vss inner"), "stage")


def test_read_transfers(tmp_path):
    """The printed lines are read in order; a short file, an unparsed line or a missing file
    raises."""
    path = tmp_path / "run.tf"
    path.write_text("transfer_function = 1.229370e-03\n\ntransfer_function = -7.79908e+00\n")
    assert bench.read_transfers(str(path), 2) == [1.22937e-3, -7.79908]
    with pytest.raises(bench.spicerun.SimFailed):
        bench.read_transfers(str(path), 3)
    path.write_text("transfer_function = 1.2e-03\nError: no such vector\n")
    with pytest.raises(bench.spicerun.SimFailed):
        bench.read_transfers(str(path), 2)
    with pytest.raises(bench.spicerun.SimFailed):
        bench.read_transfers(str(tmp_path / "none.tf"), 1)

"""Tests of the logic bench's sticky case: a sticky set and a STATUS clear in one cycle (R32)."""
import os
import shutil

import pytest

from conftest import load_bench
from model import logic, stepped, trim

bench = load_bench("logic")

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
ICARUS = shutil.which("iverilog") and shutil.which("vvp")


@pytest.fixture(scope="module")
def case():
    blocks = trim.load_blocks(os.path.join(CASES, "blocks-tt.json"))
    return bench.sticky_case(stepped, blocks)


def set_edges(trace, flag):
    """Edges at which FLAG rises when every STATUS write of the trace is left out."""
    lg, edges = logic.Logic(), []
    for k, (inputs, times, _) in enumerate(trace.cycles, 1):
        before = getattr(lg.reg, flag)
        if inputs["we"] and inputs["addr"] == logic.ADDR_STATUS:
            inputs = dict(inputs, we=0)
        lg.step(dict(inputs, fb_edges=len(times)))
        if getattr(lg.reg, flag) and not before:
            edges.append(k)
    return edges


def clear_edges(trace, flag):
    """Edges with a STATUS write that clears FLAG."""
    bit = bench.STICKY_BITS[flag]
    return [k for k, (inputs, _, _) in enumerate(trace.cycles, 1)
            if inputs["we"] and inputs["addr"] == logic.ADDR_STATUS and inputs["wdata"] & bit]


@pytest.mark.parametrize("flag", ["err", "lol"])
def test_the_set_and_the_clear_share_an_edge(case, flag):
    """The first edge that sets each flag carries a STATUS clear of that flag."""
    trace = logic.parse_trace(bench.case_text(case), case.name)
    edges = set_edges(trace, flag)
    assert edges, "%s is never set" % flag
    assert edges[0] in clear_edges(trace, flag)


def test_the_trace_keeps_the_divider_rules(case):
    assert bench.check_case(case)[1] == []


def test_the_flags_stay_set(case):
    """The model keeps each flag set after the edge that sets and clears it."""
    assert case.failures == []


@pytest.mark.skipif(not ICARUS, reason="Icarus Verilog is not on PATH")
def test_rtl_replays_the_sticky_case(case, tmp_path):
    compiled = bench.build(str(tmp_path), "logic_tb")
    path = tmp_path / "sticky.trace"
    path.write_text(bench.case_text(case))
    cycles, mismatches, lines = bench.parse_result(bench.simulate(compiled, "+trace=%s" % path))
    assert (cycles, mismatches) == (case.figures["cycles"], 0), lines[:3]

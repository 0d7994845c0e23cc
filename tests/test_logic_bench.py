"""Tests of the logic bench (bench/logic.py): result parsing, trace checks and one RTL replay."""
import os
import shutil

import pytest

from conftest import load_bench

bench = load_bench("logic")

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
ICARUS = shutil.which("iverilog") and shutil.which("vvp")


class Case:
    def __init__(self, name, text):
        self.name, self.lines, self.failures = name, text, []


def short_trace():
    with open(os.path.join(CASES, "logic_short.trace")) as f:
        return f.read()


# result lines -------------------------------------------------------------------------------------

def test_result_parsed():
    text = "progress: 48 cycles\nmismatch: cycle 3 b rtl 7 model 8\ncycles 48 mismatches 1\n"
    assert bench.parse_result(text) == (48, 1, ["mismatch: cycle 3 b rtl 7 model 8"])


@pytest.mark.parametrize("text", ["progress: 48 cycles\n",
                                  "cycles 48 mismatches 0\ncycles 48 mismatches 0\n",
                                  "error: garbled trace line 3 of x\ncycles 2 mismatches 0\n"])
def test_result_missing_or_doubled_fails(text):
    with pytest.raises(bench.BenchFailed):
        bench.parse_result(text)


def test_reset_result():
    assert bench.parse_reset("reset checks 420 failures 2\n") == (420, 2)
    with pytest.raises(bench.BenchFailed):
        bench.parse_reset("progress: fb running\n")
    with pytest.raises(bench.BenchFailed):
        bench.parse_reset("reset checks 0 failures 0\n")


# traces -------------------------------------------------------------------------------------------

def test_case_check_accepts_a_model_trace():
    assert bench.check_case(Case("short", short_trace())) == (short_trace(), [])


@pytest.mark.parametrize("name", ["logic_garbled.trace", "logic_truncated.trace",
                                  "logic_skipped_edge.trace"])
def test_case_check_fails_on_a_bad_trace(name):
    with open(os.path.join(CASES, name)) as f:
        with pytest.raises(bench.BenchFailed):
            bench.check_case(Case(name, f.read()))


def test_case_check_fails_where_the_model_differs():
    """A trace whose recorded b the model does not give is garbled, not an RTL failure."""
    lines = short_trace().splitlines(keepends=True)
    words = lines[30].split(" ")
    words[13] = "3"
    lines[30] = " ".join(words)
    with pytest.raises(bench.BenchFailed):
        bench.check_case(Case("spoiled", "".join(lines)))


def test_random_case_is_seeded():
    first = bench.random_case(5, cycles=300)
    assert first.lines == bench.random_case(5, cycles=300).lines
    assert bench.check_case(first)[1] == []


# RTL ----------------------------------------------------------------------------------------------

@pytest.mark.skipif(not ICARUS, reason="Icarus Verilog is not on PATH")
def test_rtl_replays_the_short_trace(tmp_path):
    """The RTL matches the short trace, and a trace with one output changed mismatches once."""
    compiled = bench.build(str(tmp_path), "logic_tb")
    path = tmp_path / "short.trace"
    path.write_text(short_trace())
    assert bench.parse_result(bench.simulate(compiled, "+trace=%s" % path))[:2] == (48, 0)
    lines = short_trace().splitlines(keepends=True)
    words = lines[40].split(" ")
    words[-1] = "%d\n" % ((int(words[-1]) + 1) % 256)
    lines[40] = " ".join(words)
    path.write_text("".join(lines))
    assert bench.parse_result(bench.simulate(compiled, "+trace=%s" % path))[:2] == (48, 1)


def test_missing_tool_exits_1(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.shutil, "which", lambda name: None)
    assert bench.main(["--dir", str(tmp_path), "--no-model", "--random", "1"]) == 1


@pytest.mark.skipif(not ICARUS, reason="Icarus Verilog is not on PATH")
@pytest.mark.parametrize("name", ["logic_garbled.trace", "logic_truncated.trace",
                                  "logic_skipped_edge.trace", "logic_fb_too_close.trace"])
def test_rtl_bench_refuses_a_bad_trace(tmp_path, name):
    """The trace bench itself stops on a bad line, with no result line."""
    compiled = bench.build(str(tmp_path), "logic_tb")
    text = bench.simulate(compiled, "+trace=%s" % os.path.join(CASES, name))
    with pytest.raises(bench.BenchFailed):
        bench.parse_result(text)


# gain table RTL -----------------------------------------------------------------------------------

def trim_rtl():
    import importlib.util
    path = os.path.join(bench.ROOT, "tools", "make_trim_rtl.py")
    spec = importlib.util.spec_from_file_location("make_trim_rtl", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_trim_rtl_is_current(tmp_path):
    """rtl/trim_table.sv is what the generator makes from model/trim_table.csv now."""
    out = tmp_path / "trim_table.sv"
    trim_rtl().main([trim_rtl().TABLE, str(out)])
    with open(trim_rtl().OUTPUT) as f:
        assert f.read() == out.read_text()


@pytest.mark.parametrize("name", ["trim_table_garbled.csv", "trim_table_gap.csv",
                                  "trim_table_no_comment.csv", "missing.csv"])
def test_trim_rtl_fails_on_a_bad_table(tmp_path, name):
    with pytest.raises(ValueError):
        trim_rtl().main([os.path.join(CASES, name), str(tmp_path / "trim_table.sv")])

"""Tests of the delay bench's arithmetic (bench/delay.py)."""
import os
import re

import pytest

import delay
from spicerun import SimFailed

PS = 1e-12


def stages(tap=10, div2=30, divn=40, skew=5, replica=60):
    return {"tap": tap * PS, "div2": div2 * PS, "divn": divn * PS, "clk_minus_ck": skew * PS,
            "replica": replica * PS}


# offset delta ---------------------------------------------------------------------------------

def test_delta_sums_the_stages():
    """10 + 30 + 40 - 5 - 60 = 15 ps, well inside half a ring period at N = 20 and 28."""
    assert delay.offset_delta(stages(), 20) == pytest.approx(15 * PS)
    assert delay.offset_delta(stages(), 28) == pytest.approx(15 * PS)


def test_delta_negative():
    """A replica slower than the divider gives fb early: 10 + 30 + 40 - 5 - 90 = -15 ps."""
    assert delay.offset_delta(stages(replica=90), 20) == pytest.approx(-15 * PS)


def test_delta_wraps_by_ring_period():
    """180 ps at N = 28 (period 142.857 ps) is 37.14 ps: fb follows the next ring edge."""
    d = delay.offset_delta(stages(tap=115, replica=0, skew=5), 28)
    assert d == pytest.approx((180 - 1e12 / 7e9) * PS)
    # at N = 20 (200 ps) the same 180 ps wraps to -20 ps
    assert delay.offset_delta(stages(tap=115, replica=0, skew=5), 20) == pytest.approx(-20 * PS)


@pytest.mark.parametrize("key", delay.STAGES)
def test_delta_missing_stage_fails(key):
    """Every stage must be measured."""
    s = stages()
    del s[key]
    with pytest.raises(SimFailed):
        delay.offset_delta(s, 20)


def test_delta_not_a_number_fails():
    s = stages()
    s["divn"] = float("nan")
    with pytest.raises(SimFailed):
        delay.offset_delta(s, 28)


# margins --------------------------------------------------------------------------------------

def test_margins_worst_delta_either_order():
    """The worst |delta| is taken whichever N holds it, and whatever its sign."""
    for deltas in ({20: 4 * PS, 28: -12 * PS}, {20: -12 * PS, 28: 4 * PS}):
        worst, dz, w = delay.margins(deltas, 35 * PS, 45 * PS)
        assert worst == pytest.approx(12 * PS)
        assert dz == pytest.approx(23 * PS)
        assert w == pytest.approx(33 * PS)


def test_margins_can_be_negative():
    worst, dz, w = delay.margins({20: 40 * PS, 28: 1 * PS}, 35 * PS, 45 * PS)
    assert dz == pytest.approx(-5 * PS)
    assert w == pytest.approx(5 * PS)


@pytest.mark.parametrize("deltas, dz, w", [
    ({}, 35 * PS, 45 * PS),
    ({20: None, 28: 1 * PS}, 35 * PS, 45 * PS),
    ({20: 1 * PS, 28: 1 * PS}, None, 45 * PS),
    ({20: 1 * PS, 28: 1 * PS}, 35 * PS, float("nan")),
])
def test_margins_missing_fails(deltas, dz, w):
    with pytest.raises(SimFailed):
        delay.margins(deltas, dz, w)


# dead-zone and window edges -------------------------------------------------------------------

def test_charge_edge_interpolates_either_order():
    """0.02 fC at 30 ps and 0.10 fC at 40 ps reach 0.06 fC at 35 ps, on either side and in any
    order of the points."""
    offsets = [10, 20, 30, 40, 50]
    charges = [0, 0, 0.02e-15, 0.10e-15, 0.5e-15]
    assert delay.charge_edge([o * PS for o in offsets], charges, 0.06e-15) == pytest.approx(35 * PS)
    rev = [-o * PS for o in reversed(offsets)]
    neg = [-c for c in reversed(charges)]
    assert delay.charge_edge(rev, neg, 0.06e-15) == pytest.approx(35 * PS)


def test_charge_edge_none_when_not_reached_or_at_start():
    assert delay.charge_edge([10 * PS, 20 * PS], [0, 0.01e-15], 0.06e-15) is None
    assert delay.charge_edge([10 * PS, 20 * PS], [0.1e-15, 0.2e-15], 0.06e-15) is None


def test_window_edge_midpoint_either_order():
    """lk reads 1 up to 44 ps and 0 from 45 ps: the edge is 44.5 ps."""
    offsets = [40, 41, 42, 43, 44, 45, 46]
    flags = [1, 1, 1, 1, 1, 0, 0]
    assert delay.window_edge([o * PS for o in offsets], flags) == pytest.approx(44.5 * PS)
    assert delay.window_edge([-o * PS for o in reversed(offsets)],
                             list(reversed(flags))) == pytest.approx(44.5 * PS)


def test_window_edge_none_when_never_in_or_never_out():
    assert delay.window_edge([40 * PS, 50 * PS], [0, 0]) is None
    assert delay.window_edge([40 * PS, 50 * PS], [1, 1]) is None


def test_wrap_half_open():
    assert delay.wrap(100 * PS, 200 * PS) == pytest.approx(-100 * PS)
    assert delay.wrap(-100 * PS, 200 * PS) == pytest.approx(-100 * PS)
    assert delay.wrap(99 * PS, 200 * PS) == pytest.approx(99 * PS)


# step marks -----------------------------------------------------------------------------------

def test_step_marks_known_answer():
    """A span from 90 to 120 ps, marks 4 ps apart."""
    marks = delay.step_marks([(90 * PS, 120 * PS)], 4 * PS, 1e-9)
    assert [round(m / PS, 6) for m in marks] == [90, 94, 98, 102, 106, 110, 114, 118]


def test_step_marks_overlap_either_order():
    """Overlapping spans give one sorted list, no two marks closer than the spacing, whatever
    the order of the spans."""
    spans = [(90 * PS, 120 * PS), (100 * PS, 130 * PS)]
    for order in (spans, list(reversed(spans))):
        marks = delay.step_marks(order, 4 * PS, 1e-9)
        assert marks == sorted(marks)
        assert min(b - a for a, b in zip(marks, marks[1:])) >= 4 * PS * (1 - 1e-9)
        assert marks[0] == pytest.approx(90 * PS)
        assert 126 * PS <= marks[-1] < 130 * PS


def test_step_marks_inside_the_run():
    """No mark at time zero or at or past the stop."""
    marks = delay.step_marks([(-10 * PS, 20 * PS), (40 * PS, 70 * PS)], 4 * PS, 60 * PS)
    assert marks[0] == pytest.approx(4 * PS)
    assert marks[-1] < 60 * PS


@pytest.mark.parametrize("spacing, spans", [(0, [(90 * PS, 120 * PS)]),
                                            (4 * PS, [(120 * PS, 90 * PS)]),
                                            (4 * PS, [(90 * PS, float("nan"))])])
def test_step_marks_bad_arguments_fail(spacing, spans):
    with pytest.raises(ValueError):
        delay.step_marks(spans, spacing, 1e-9)


def test_marks_pwl_eight_points_a_line():
    text = delay.marks_pwl([k * PS for k in range(1, 10)])
    lines = text.split("\n")
    assert lines[0].startswith("PWL(0 0 1.000000e-12 0")
    assert len(lines) == 2 and lines[1].startswith("+ ") and text.endswith(")")
    assert text.count(" 0") == 10


# fine passes ----------------------------------------------------------------------------------

def rows_at(offsets):
    return [(o * PS, 0.0, True) for o in offsets]


def test_bracket_leaves_out_the_coarse_ends():
    """An edge at 25 ps between coarse points at 20 and 30 ps: fine points 22 to 28 ps."""
    rows = rows_at([-30, -20, -10, 0, 10, 20, 30])
    fine = delay.bracket(rows, 25 * PS, "late", 2 * PS)
    assert [round(f / PS, 6) for f in fine] == [22, 24, 26, 28]
    early = delay.bracket(rows, 25 * PS, "early", 2 * PS)
    assert [round(f / PS, 6) for f in early] == [-22, -24, -26, -28]


def test_bracket_none_edge_gives_nothing():
    assert delay.bracket(rows_at([-10, 10]), None, "late", 2 * PS) == []


# the sequencer's start in the chain run -------------------------------------------------------

CLK = [0.15e-9, 4.15e-9, 8.15e-9]


def test_start_order_known_answer_either_order():
    """pfd_en 40 ps after the second edge, the release 45 ps after the third."""
    for clk in (CLK, list(reversed(CLK))):
        s = delay.start_order(clk, [4.19e-9], [8.195e-9])
        assert s["release"] == pytest.approx(8.195e-9)
        assert s["en_lead"] == pytest.approx(4.005e-9)
        assert s["en_after_clk"] == pytest.approx(40 * PS)
        assert s["release_after_clk"] == pytest.approx(45 * PS)
        assert s["release_clk"] == pytest.approx(8.15e-9)


@pytest.mark.parametrize("en, rel", [
    ([], [8.195e-9]),                       # pfd_en never rose
    ([4.19e-9, 8.19e-9], [8.195e-9]),       # pfd_en rose twice
    ([4.19e-9], []),                        # divn never released
    ([8.17e-9], [8.195e-9]),                # both on one edge (R24)
    ([0.19e-9], [8.195e-9]),                # two edges apart
    ([4.19e-9], [4.2e-9]),                  # released before pfd_en's next edge
    ([0.1e-9], [4.19e-9]),                  # pfd_en before any clk edge
    ([4.19e-9], [8.45e-9]),                 # the release 300 ps after its edge
])
def test_start_order_wrong_start_fails(en, rel):
    with pytest.raises(SimFailed):
        delay.start_order(CLK, en, rel)


def test_start_order_release_too_early_fails():
    """A release on the second clk edge of a run holds div_rst under two clk cycles."""
    with pytest.raises(SimFailed):
        delay.start_order(CLK, [0.19e-9], [4.19e-9])


def test_chain_text_takes_out_both_sources():
    text = delay.chain_text()
    assert "* pfd_en from the sequencer's start" in text
    assert "* div_rst from the sequencer's start" in text
    assert "Ven " not in text and "Vrst " not in text
    assert "Vlo lo 0 PWL(0 0" in text


def test_chain_text_garbled_loop_fails(tmp_path, monkeypatch):
    """A loop deck with two sources on div_rst fails instead of driving it twice."""
    text = open(os.path.join(delay.HERE, "loop.sp")).read()
    (tmp_path / "loop.sp").write_text(text + "Vrst2 div_rst 0 0\n")
    monkeypatch.setattr(delay, "HERE", str(tmp_path))
    with pytest.raises(SimFailed):
        delay.chain_text()


# logic pins and wire loads -------------------------------------------------------------------

def logic_lines(text, net):
    """Non-comment lines of TEXT that load NET with the logic's pins."""
    return [x for x in text.splitlines()
            if not x.lstrip().startswith("*") and re.search(r"clogic_%s\b" % net, x, re.I)]


def test_logic_pins_added_where_missing():
    """A deck with no logic pins gets one load on each of clk, fb and lk, at benchlib's values."""
    text = delay.with_logic_pins("Vdd vdd 0 {vdd}\n* Clogic_clk clk 0 {clogic_clk}\n")
    pins = delay.benchlib.logic_pins()
    for net in delay.LOGIC_NETS:
        lines = logic_lines(text, net)
        assert len(lines) == 1
        words = lines[0].split()
        assert words[1] == net and words[2] == "0"
        assert float(words[3].rstrip("f")) == pytest.approx(pins[net] * 1e15, abs=1e-3)


def test_logic_pins_not_doubled():
    """Pins the deck already carries, by parameter or by name, are not added again."""
    text = delay.with_logic_pins("Clogic_clk clk 0 {clogic_clk}\nCfb fb 0 { clogic_fb }\n")
    assert len(logic_lines(text, "clk")) == 1
    assert len(logic_lines(text, "fb")) == 1
    assert len(logic_lines(text, "lk")) == 1


def test_chain_and_loop_text_carry_each_pin_once():
    for text in (delay.chain_text(), delay.loop_text(False), delay.loop_text(True)):
        for net in delay.LOGIC_NETS:
            assert len(logic_lines(text, net)) == 1


def test_window_deck_loads():
    """The window deck carries {cw} on every net between blocks, divn's own loads under their
    own names, and the logic's pins on clk, fb and lk."""
    ctx = type("Ctx", (), {"vdd": 0.7, "netlist": os.path.join(delay.HERE, "..", "spice",
                                                                     "refbuf.sp"),
                           "deck": lambda self, title, body, **kw: body})()
    body, _ = delay.window_deck(ctx, "w", [0.0, 10 * PS], 60 * PS)
    names = [x.split()[0] for x in body.splitlines() if x and x[0] in "Cc"]
    assert len(names) == len(set(n.lower() for n in names))
    for net in delay.WINDOW_WIRES:
        assert "Cw_%s %s 0 {cw}" % (net, net) in body
    for net in delay.LOGIC_NETS:
        assert len(logic_lines(body, net)) == 1


def test_pfd_dummy_is_the_logic_on_fb():
    """The capacitor on the pfd's refd replica equals the logic's pins on fb."""
    text = open(os.path.join(delay.HERE, "..", "spice", "pfd.sp")).read()
    m = re.search(r"^Cfbpins\s+refd\s+vss\s+([0-9.]+)f\s*$", text, re.M)
    assert m
    assert float(m.group(1)) == pytest.approx(delay.benchlib.logic_pins()["fb"] * 1e15, abs=1e-3)

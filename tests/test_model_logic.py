"""Tests of the logic's Python twin (model/logic.py): sequence, band search, registers, traces."""
import os

import pytest

from model import logic

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
QUIET = dict(rst_n=1, sleep=0, we=0, addr=0, wdata=0, lk=0, sk=0)


def edge(lg, fb_edges=0, **inputs):
    return lg.step(dict(QUIET, fb_edges=fb_edges, **inputs))


def released(n=None):
    """A Logic held in reset for one edge and released; N written once the reset is over."""
    lg = logic.Logic()
    edge(lg, rst_n=0)
    edge(lg)
    edge(lg)
    if n is not None:
        edge(lg, we=1, addr=logic.ADDR_N, wdata=n)
    return lg


# sequence -----------------------------------------------------------------------------------------

def test_reset_release_then_bias_for_32_cycles():
    """With rst_n high from edge 2, edges 2 and 3 release the reset, edge 4 enters BIAS, and
    BIAS holds for 32 edges (4 to 35) with the ring off, pre_mid on and the divider in reset. The
    band search starts with the ring on and the divider still in reset."""
    lg = logic.Logic()
    states = [edge(lg, rst_n=0)["state"]]
    outputs = []
    for _ in range(36):
        outputs.append(edge(lg))
        states.append(outputs[-1]["state"])
    assert states[:3] == [logic.RESET] * 3
    assert states[3:35] == [logic.BIAS] * 32
    assert states[35] == logic.BAND
    bias = outputs[5]
    assert (bias["pd_vco"], bias["pre_mid"], bias["div_rst"], bias["r"], bias["ben"]) == (
        1, 1, 1, 0, 0)
    band = outputs[-1]
    assert (band["b"], band["r"], band["pd_vco"], band["div_rst"]) == (7, 0, 0, 1)


def test_reset_values():
    """Reset puts the codes at mid-range and every flag low."""
    out = edge(logic.Logic(), rst_n=0)
    assert (out["state"], out["b"], out["g"], out["d"], out["r"], out["lock"], out["rdata"]) == (
        logic.RESET, 8, 8, 128, 0, 0, 0)


# band search --------------------------------------------------------------------------------------

def band_counts(b):
    """Synthetic ring: 133 - 7 b fb edges in any 64 cycles."""
    return 133 - 7 * b


def run_band_search(lg):
    """Step through BIAS and the band search with fb edges spread so that any 64 consecutive
    cycles hold band_counts(b). Returns the b of every band step and the b that the trim gets."""
    steps, out, k = [], lg.outputs(), 0
    while out["state"] != logic.TRIM:
        count = band_counts(out["b"])
        edges = (k + 1) * count // 64 - k * count // 64
        k += 1
        previous = out
        out = edge(lg, fb_edges=edges if not out["pd_vco"] else 0)
        if out["state"] == logic.BAND and (previous["state"] != logic.BAND
                                           or out["b"] != previous["b"]):
            steps.append(out["b"])
        assert k < 1000
    return steps, out["b"]


def test_band_search_by_hand():
    """N = 24, target 76.8 counts. Band 7 counts 84 (fast), 11 counts 56, 9 counts 70, 8 counts
    77 (fast): the search ends at band 9, and its neighbour 8 (20 x 77 - 1536 = 4) is nearer the
    target than band 9 (20 x 70 - 1536 = -136), so band 8 wins."""
    lg = released()
    steps, band = run_band_search(lg)
    assert steps == [7, 11, 9, 8]
    assert band == 8
    assert lg.reg.last_count == 77


def test_band_search_keeps_the_band_when_nearer():
    """N = 28, target 89.6: bands 7 (84), 3 (112, fast), 5 (98, fast), 6 (91, fast) end at 7, and
    band 6 (20 x 91 - 1792 = 28) is nearer than 7 (20 x 84 - 1792 = -112): band 6."""
    lg = released(28)
    steps, band = run_band_search(lg)
    assert steps == [7, 3, 5, 6]
    assert band == 6


# registers ----------------------------------------------------------------------------------------

def read(lg, addr):
    edge(lg, addr=addr)
    return edge(lg, addr=addr)["rdata"]


def test_odd_n_refused_sets_err_and_keeps_n():
    lg = released()
    edge(lg, we=1, addr=logic.ADDR_N, wdata=23)
    assert read(lg, logic.ADDR_N) == 24
    assert read(lg, logic.ADDR_STATUS) >> 6 & 1 == 1
    # Clear the sticky error by writing its bit
    edge(lg, we=1, addr=logic.ADDR_STATUS, wdata=0x40)
    assert read(lg, logic.ADDR_STATUS) >> 6 & 1 == 0


@pytest.mark.parametrize("addr, data", [(logic.ADDR_N, 30), (logic.ADDR_N, 18),
                                        (logic.ADDR_CTRL, 2), (logic.ADDR_BAND, 3),
                                        (logic.ADDR_SKEW, 40), (logic.ADDR_COUNT_LO, 0), (12, 1)])
def test_refused_writes(addr, data):
    """Out-of-range N, reserved control bits, manual codes while the loop runs, and read-only or
    empty addresses are refused: err set, the value kept."""
    lg = released()
    before = read(lg, addr)
    edge(lg, we=1, addr=addr, wdata=data)
    assert lg.reg.err == 1
    assert read(lg, addr) == before or addr == logic.ADDR_STATUS


def test_status_write_of_other_bits_refused():
    """A status write with any bit but 5 and 6 is refused: err set, lol kept even where bit 5 is
    set. Bits 5 and 6 alone clear both."""
    lg = released()
    lg.reg.lol = 1
    for data in (0x80, 0x01, 0x10, 0x61, 0xe0, 0xff):
        lg.reg.err = 0
        edge(lg, we=1, addr=logic.ADDR_STATUS, wdata=data)
        assert (lg.reg.err, lg.reg.lol) == (1, 1), hex(data)
    edge(lg, we=1, addr=logic.ADDR_STATUS, wdata=0x60)
    assert (lg.reg.err, lg.reg.lol) == (0, 0)


def test_manual_band_in_standby():
    """In standby a manual band is accepted; at 16 or more it is refused."""
    lg = released()
    edge(lg, we=1, addr=logic.ADDR_CTRL, wdata=1)
    edge(lg)
    assert edge(lg)["state"] == logic.STANDBY
    edge(lg, we=1, addr=logic.ADDR_BAND, wdata=3)
    assert lg.reg.b == 3 and lg.reg.err == 0
    edge(lg, we=1, addr=logic.ADDR_BAND, wdata=16)
    assert lg.reg.b == 3 and lg.reg.err == 1


def test_n_write_in_bias_goes_on():
    """An N accepted in BIAS changes N and leaves the bias wait running."""
    lg = released()
    for _ in range(5):
        edge(lg)
    out = edge(lg, we=1, addr=logic.ADDR_N, wdata=20)
    assert out["state"] == logic.BIAS and out["r"] == 0 and lg.reg.err == 0


# divider reset -----------------------------------------------------------------------------------

def run_sequence(lg, edges, lk=0, sleep_at=(), wake_at=()):
    """Step EDGES edges with a toy ring: fb at 76 counts a window at pre_mid, 6 fewer at pre_lo
    and 6 more at pre_hi (a count difference of 96 over the trim), while divn runs, and none while
    it is held in reset. Returns the outputs, window, clear and timer after each edge."""
    out, rows = lg.outputs(), []
    for k in range(edges):
        count = 76 + 6 * (out["pre_hi"] - out["pre_lo"])
        fb = (k + 1) * count // 64 - k * count // 64
        if out["pd_vco"] or out["div_rst"]:
            fb = 0
        sleep = int(any(a <= k < b for a, b in zip(sleep_at, wake_at)))
        out = edge(lg, fb_edges=fb, lk=lk, sleep=sleep)
        rows.append((out, lg.reg.window, lg.reg.clear, lg.reg.timer))
    return rows


def test_divider_reset_at_each_count():
    """div_rst is high, with the ring running, in the first two cycles of every band step and
    trim window (while clear is high), and low through the rest of the count; each window opens
    4 or more cycles after the release."""
    lg = released()
    rows = run_sequence(lg, 2000)
    states = [out["state"] for out, *_ in rows]
    assert logic.PRESET in states
    releases = 0
    for k, (out, window, clear, timer) in enumerate(rows):
        if out["state"] in (logic.BAND, logic.TRIM):
            assert out["div_rst"] == clear == int(timer < 2) and out["pd_vco"] == 0
            assert not (window and any(r[0]["div_rst"] for r in rows[k - 4:k + 1]))
            releases += timer == 2
    assert releases >= 8


def test_preset_enables_the_helper_in_its_last_cycle():
    """The cold PRESET holds div_rst for 8 cycles and sets pfd_en in the 8th, the one before
    HELPER; r takes N's code on the edge after PRESET's first cycle."""
    lg = released(28)
    rows = run_sequence(lg, 2000)
    states = [out["state"] for out, *_ in rows]
    first = states.index(logic.PRESET)
    preset = [out for out, *_ in rows[first:first + 8]]
    assert [out["state"] for out in preset] == [logic.PRESET] * 8
    assert [out["div_rst"] for out in preset] == [1] * 8
    assert [out["pfd_en"] for out in preset] == [0] * 7 + [1]
    assert [out["r"] for out in preset] == [0] + [4] * 7
    after = rows[first + 8][0]
    assert (after["state"], after["pfd_en"], after["div_rst"], after["r"]) == (logic.HELPER, 1,
                                                                               0, 4)


def test_wake_preset_flushes_and_lasts_two_cycles_after_the_check():
    """A wake holds div_rst through WAKE_PRESET with the ring on, counts with divn running, then
    PRESET lasts two cycles (timer 6 and 7), r changing to N's code between them, and the pfd is
    enabled in the second."""
    lg = released()
    lg.reg.codes_valid = 1
    lg.reg.state = logic.LOCKED
    lg.reg.r = 2
    rows = run_sequence(lg, 200, lk=1, sleep_at=(2,), wake_at=(20,))
    outs = [out for out, *_ in rows]
    states = [out["state"] for out in outs]
    wake = states.index(logic.WAKE_PRESET)
    assert states[wake:wake + 8] == [logic.WAKE_PRESET] * 8
    assert all(out["div_rst"] and not out["pd_vco"] and out["r"] == 0
               for out in outs[wake:wake + 8])
    band = states.index(logic.WAKE_BAND)
    preset = states.index(logic.PRESET, band)
    assert not any(out["div_rst"] for out in outs[band:preset])
    assert states[preset:preset + 3] == [logic.PRESET, logic.PRESET, logic.HELPER]
    assert [out["r"] for out in outs[preset - 1:preset + 3]] == [0, 0, 2, 2]
    assert [out["div_rst"] for out in outs[preset - 1:preset + 3]] == [0, 1, 1, 0]
    assert [out["pfd_en"] for out in outs[preset - 1:preset + 3]] == [0, 0, 1, 1]


@pytest.mark.parametrize("name", ["PRESET", "HELPER", "SETTLE", "SKEWCAL", "LOCKED", "ERROR",
                                  "timeout"])
def test_restart_into_band_changes_r_inside_the_reset(name):
    """An N write (or a second time-out) restarts STATE into BAND at N = 28: div_rst rises on the
    edge that enters BAND, r takes 0 one edge later inside the same reset, and the reset ends two
    cycles in."""
    state = getattr(logic, name, name)
    lg = released(28)
    edge(lg)
    code = 0 if state == logic.ERROR else 4
    lg.reg.r = code
    if state == "timeout":
        lg.reg.state, lg.reg.timeouts, lg.reg.acq_timer = logic.HELPER, 1, logic.ACQUIRE_LIMIT - 1
        outs = [edge(lg)]
    else:
        lg.reg.state = state
        outs = [edge(lg, we=1, addr=logic.ADDR_N, wdata=24)]
    outs += [edge(lg) for _ in range(3)]
    assert [out["state"] for out in outs] == [logic.BAND] * 4
    assert [out["div_rst"] for out in outs] == [1, 1, 0, 0]
    assert [out["r"] for out in outs] == [code, 0, 0, 0]


def test_standby_changes_r_inside_the_reset():
    """Standby from LOCKED at N = 28: r takes 0 on STANDBY's second edge, with div_rst high on
    both sides and the ring off."""
    lg = released(28)
    edge(lg)
    lg.reg.state, lg.reg.r = logic.LOCKED, 4
    outs = [edge(lg, we=1, addr=logic.ADDR_CTRL, wdata=1)] + [edge(lg) for _ in range(3)]
    assert [out["state"] for out in outs] == [logic.LOCKED] + [logic.STANDBY] * 3
    assert [out["div_rst"] for out in outs] == [0, 1, 1, 1]
    assert [out["r"] for out in outs] == [4, 4, 0, 0]


def test_divider_breaks_found():
    """The model's own trace of a cold start keeps the divider's rules; the same trace with r
    changed in HELPER, or with pfd_en low in PRESET's last cycle, breaks them."""
    lg = logic.Logic()

    def stimulus():
        for k in range(1900):
            out = lg.outputs()
            count = 76 + 6 * (out["pre_hi"] - out["pre_lo"])
            fb = (k + 1) * count // 64 - k * count // 64
            if out["pd_vco"] or out["div_rst"]:
                fb = 0
            yield dict(QUIET, rst_n=int(k > 0)), logic.even_fb_times(fb)

    text = logic.record("rules", stimulus(), lg)
    assert logic.parse_trace(text).divider_breaks() == []
    lines = text.splitlines(keepends=True)
    states = [int(line.split(" ")[12]) for line in lines[1:]]
    helper = states.index(logic.HELPER) + 1

    def spoiled(index, field, value):
        words = lines[index].split(" ")
        words[field] = value
        return logic.parse_trace("".join(lines[:index] + [" ".join(words)] + lines[index + 1:]))

    breaks = spoiled(helper + 5, 17, "3").divider_breaks()
    assert [text.split(": r changes")[0] for text in breaks] == [
        "edge %d" % (helper + 5), "edge %d" % (helper + 6)]
    assert spoiled(helper - 1, 21, "0").divider_breaks() == [
        "edge %d: divn released into HELPER before the pfd is enabled" % helper]


# traces -------------------------------------------------------------------------------------------

def test_trace_round_trip():
    """A recorded trace parses back and the model replays it without a difference."""
    stimulus = [(dict(QUIET, rst_n=int(k > 0)), logic.even_fb_times(k % 4)) for k in range(60)]
    text = logic.record("round_trip", stimulus)
    trace = logic.parse_trace(text)
    assert trace.name == "round_trip" and len(trace) == 60
    assert trace.replay() == []


def test_trace_case_file_parses():
    trace = logic.read_trace(os.path.join(CASES, "logic_short.trace"))
    assert len(trace) == 48 and trace.replay() == []


@pytest.mark.parametrize("name", ["logic_garbled.trace", "logic_truncated.trace",
                                  "logic_skipped_edge.trace", "logic_fb_too_close.trace"])
def test_bad_trace_fails(name):
    with pytest.raises(ValueError):
        logic.read_trace(os.path.join(CASES, name))


def test_trace_line_checks_fb_times():
    outputs = logic.Logic().outputs()
    with pytest.raises(ValueError):
        logic.trace_line(1, QUIET, [100, 300], outputs)
    with pytest.raises(ValueError):
        logic.trace_line(1, QUIET, [3980], outputs)
    with pytest.raises(ValueError):
        logic.trace_line(1, QUIET, [100, 1000, 2000, 3000], outputs)


def test_gain_table_range():
    """The trimmable range of N = 20 is the table's second row to its second-to-last row."""
    table = logic.GainTable()
    low, high = table.valid(20)
    assert low == table.rows[20][1][0] and high == table.rows[20][-2][1]


# skew calibration and loss of lock ----------------------------------------------------------------

def test_skew_calibration_by_hand():
    """With B late whenever d > 100, the steps from 128 go 64, 96, 112, 104, 100, 102, 101, 100,
    and the eighth step enters LOCKED with ben set."""
    lg = released()
    edge(lg)
    lg.enter_skewcal(lg.reg)
    codes, out = [], lg.outputs()
    while out["state"] == logic.SKEWCAL:
        previous = out["d"]
        out = edge(lg, sk=int(out["d"] > 100))
        if out["d"] != previous:
            codes.append(out["d"])
    assert codes == [64, 96, 112, 104, 100, 102, 101, 100]
    assert out["state"] == logic.LOCKED and out["ben"] == 1 and out["lock"] == 1


def test_four_misses_in_a_block_lose_lock():
    """Locked with lk high, four misses inside one block of 64 return to HELPER and set lol;
    three misses a block do not."""
    lg = released()
    edge(lg)
    lg.enter_locked(lg.reg)
    lg.reg.state = logic.LOCKED
    lk = [1] * 64 + [0, 1, 0, 1, 0] + [1] * 59 + [0, 0, 0, 0]
    states = [edge(lg, lk=level)["state"] for level in lk + [1, 1]]
    # Each miss reaches the logic two edges later, through the synchroniser
    assert states[:-1].count(logic.HELPER) == 0
    assert states[-1] == logic.HELPER and lg.reg.lol == 1

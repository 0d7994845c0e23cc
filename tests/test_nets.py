"""Tests of the wire loads on the top level's nets (spice/pll.sp) and the logic pin table."""
import os

import pytest

import benchlib

PLL = os.path.join(benchlib.ROOT, "spice", "pll.sp")
RAILS = ("vdd", "vss")


# --- checker ---------------------------------------------------------------------------------------
def _wires(ports, body):
    """{net: wire} of the cell: nets joined by 0 V sources share one wire, named by its first net
    in the order of the file."""
    wire = {}

    def find(n):
        while wire.setdefault(n, n) != n:
            n = wire[n]
        return n
    for n in ports:
        find(n)
    for line in body:
        words = [w.lower() for w in line.split()]
        kind = words[0][0]
        if kind == "x":
            for n in words[1:-1]:
                if "=" not in n:
                    find(n)
        elif kind in "vcrlbei" and len(words) >= 3:
            a, b = find(words[1]), find(words[2])
            # join the two ends of a 0 V source
            if kind == "v" and len(words) == 4 and words[3] in ("0", "dc0", "0v"):
                wire[b] = a
    return {n: find(n) for n in list(wire)}


def unloaded(text):
    """Faults of the top level TEXT: each wire of cell pll (vdd and vss aside) without its one
    `Cw_<net> <net> vss {cw}`, or with more than one. Raises ValueError if there is no cell pll."""
    cells = benchlib.subcircuits(text)
    if "pll" not in cells:
        raise ValueError("no subcircuit pll")
    ports, _, body = cells["pll"]
    if not ports or not body:
        raise ValueError("subcircuit pll has no ports or no body")
    wires = _wires(ports, body)
    loads = {}
    for line in body:
        words = line.split()
        if words[0].lower().startswith("cw_") and len(words) == 4:
            net, ground, value = words[1].lower(), words[2].lower(), words[3].lower()
            if ground == "vss" and value == "{cw}" and net in wires:
                loads.setdefault(wires[net], []).append(net)
    faults = []
    for w in sorted(set(wires.values())):
        if w in RAILS:
            continue
        names = sorted(n for n, v in wires.items() if v == w)
        count = len(loads.get(w, []))
        if count == 0:
            faults.append("%s carries no wire load" % "/".join(names))
        elif count > 1:
            faults.append("%s carries %d wire loads" % ("/".join(names), count))
    return faults


def check_file(path):
    """The faults of the top level at PATH; raises OSError or ValueError if it cannot be read."""
    with open(path) as f:
        return unloaded(f.read())


# --- the top level ---------------------------------------------------------------------------------
def test_every_net_of_the_top_level_is_loaded():
    """Every net of spice/pll.sp but the rails carries one {cw} to vss."""
    faults = check_file(PLL)
    print("spice/pll.sp: %d faults" % len(faults))
    assert faults == []


def test_joined_nets_are_one_wire():
    """cpo and help join vctl through 0 V sources and count as the one wire vctl."""
    ports, _, body = benchlib.subcircuits(open(PLL).read())["pll"]
    wires = _wires(ports, body)
    assert wires["cpo"] == wires["help"] == wires["vctl"]
    assert wires["p0"] != wires["vctl"]


# --- known answers ---------------------------------------------------------------------------------
def test_a_removed_load_is_caught():
    """A copy of the file without the load on p1, then without the one on vctl, names that net."""
    text = open(PLL).read()
    for net, name in (("p1", "p1"), ("vctl", "cpo/help/vctl")):
        lines = [x for x in text.splitlines() if not x.split()[:2] == ["Cw_%s" % net, net]]
        assert len(lines) == len(text.splitlines()) - 1, "no load on %s to remove" % net
        faults = unloaded("\n".join(lines))
        print("without Cw_%s: %s" % (net, faults))
        assert faults == ["%s carries no wire load" % name]


def test_a_second_load_on_one_wire_is_caught():
    """A load on help beside the one on vctl counts twice on the one wire."""
    text = open(PLL).read().replace(".ends pll", "Cw_help help vss {cw}\n.ends pll")
    assert unloaded(text) == ["cpo/help/vctl carries 2 wire loads"]


def test_a_load_of_another_value_is_not_counted():
    """A fixed capacitor in place of {cw} leaves the net unloaded."""
    text = open(PLL).read().replace("Cw_q       q       vss {cw}", "Cw_q       q       vss 0.15f")
    assert unloaded(text) == ["q carries no wire load"]


def test_a_garbled_or_missing_file_fails(tmp_path):
    """A file without cell pll, a cell cut short, or no file at all raises."""
    text = open(PLL).read()
    with pytest.raises(ValueError):
        unloaded(text.replace(".subckt pll", ".subckt pl1"))
    with pytest.raises(ValueError):
        unloaded(text.split("\n")[0] + "\n.subckt pll\n.ends pll\n")
    with pytest.raises(ValueError):
        unloaded("")
    with pytest.raises(OSError):
        check_file(str(tmp_path / "pll.sp"))


# --- the logic's pin table -------------------------------------------------------------------------
def test_logic_pins_sum_the_table():
    """The table in use gives clk, fb, lk and sk at the synthesised logic's figures."""
    pins = benchlib.logic_pins()
    assert sorted(pins) == ["clk", "fb", "lk", "sk"]
    assert pins["clk"] == pytest.approx(166 * 0.462899e-15 + 3 * 0.475542e-15)
    assert pins["fb"] == pytest.approx(13 * 0.462899e-15)


@pytest.mark.parametrize("body", [
    "clk,DFFASRHQNx1_ASAP7_75t_R,CLK,166\n",
    "clk,DFFASRHQNx1_ASAP7_75t_R,CLK,many,0.462899\n",
    "clk,DFFASRHQNx1_ASAP7_75t_R,CLK,166,462.899\n",
    "clk,DFFASRHQNx1_ASAP7_75t_R,CLK,0,0.462899\n",
])
def test_logic_pins_refuse_a_garbled_table(tmp_path, body):
    """A short line, a count that is not a number, a pin in attofarads or no pins all raise."""
    path = tmp_path / "pins.csv"
    path.write_text("net,cell,pin,count,pin_ff\n" + body)
    with pytest.raises(ValueError):
        benchlib.logic_pins(str(path))


def test_logic_pins_refuse_a_table_without_its_header(tmp_path):
    path = tmp_path / "pins.csv"
    path.write_text("clk,DFFASRHQNx1_ASAP7_75t_R,CLK,166,0.462899\n")
    with pytest.raises(ValueError, match="not a logic pin table"):
        benchlib.logic_pins(str(path))

"""Tests of tools/logic_pins.py's readers."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "tools"))
import logic_pins  # noqa: E402

LIBRARY = """
library (x) {
  cell (DFFA) {
    pin (D) { direction : input; capacitance : 0.56; }
    pin (CLK) { direction : input; capacitance : 0.46; }
  }
  cell (DFFB) {
    pin (CLK) { direction : input;
      capacitance : 0.48; }
  }
}
"""

NETLIST = """
module top(clk, fb, lk);
  DFFA a1 (.CLK(clk), .D(lk), .QN(n1));
  DFFA a2 (.CLK(clk), .D(n1), .QN(n2));
  DFFB b1 (.CLK(fb), .D(n2), .QN(n3));
  INVx1 i1 (.A(clk), .Y(n4));
endmodule
"""


def test_pin_capacitance_of_each_cell():
    assert logic_pins.pin_capacitance(LIBRARY, "DFFA", "CLK") == 0.46
    assert logic_pins.pin_capacitance(LIBRARY, "DFFA", "D") == 0.56
    assert logic_pins.pin_capacitance(LIBRARY, "DFFB", "CLK") == 0.48


def test_pin_of_another_cell_is_not_taken():
    assert logic_pins.pin_capacitance(LIBRARY, "DFFB", "D") is None
    assert logic_pins.pin_capacitance(LIBRARY, "NOCELL", "CLK") is None


def test_count_pins_per_net():
    counts = logic_pins.count_pins(NETLIST, ("clk", "fb", "lk", "sk"))
    assert counts["clk"] == {("DFFA", "CLK"): 2, ("INVx1", "A"): 1}
    assert counts["fb"] == {("DFFB", "CLK"): 1}
    assert counts["lk"] == {("DFFA", "D"): 1}
    assert not counts["sk"]

# ============================================================================
# test_netlist.py        structural Verilog netlist reader
# ============================================================================

import pytest

from pecan import netlist

TEXT = """
module top (a, y, q);
  input a;
  output y;
  output [1:0] q;
  wire \\core.n ;
  pecan_hv_inv_1 u1 (.A(a), .Y(\\core.n ));
  pecan_hv_inv_1 u2 (.A(\\core.n ), .Y(y));
  pecan_hv_dffr_1 \\core.r$_DFF_ (.CLK(a), .D(y), .RESET_B(a), .Q(q[1]), .Q_N());
  assign q[0] = y;
endmodule
"""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def test_cells_pins_ports_and_nets():
    found = netlist.read(TEXT, "top")
    assert found.cells == {"u1": "pecan_hv_inv_1", "u2": "pecan_hv_inv_1",
                           "core.r$_DFF_": "pecan_hv_dffr_1"}
    assert found.pins["u1"] == {"A": "a", "Y": "core.n"}
    assert found.ports == {"a": "input", "y": "output", "q[0]": "output", "q[1]": "output"}
    assert found.outputs() == {"y", "q[0]", "q[1]"}
    assert sorted(found.nets["a"]) == [("core.r$_DFF_", "CLK"), ("core.r$_DFF_", "RESET_B"),
                                       ("u1", "A")]
    assert found.assigns == 1


def test_open_pin_left_out():
    assert "Q_N" not in netlist.read(TEXT, "top").pins["core.r$_DFF_"]


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ("module top", "module other",           "no module top"),
    ("endmodule", "",                        "has no endmodule"),
    (".Y(y));", ".Y(y))",                    "does not parse"),
    (".Y(y));", ".Y(y), .A(a));",            "pin A connected twice"),
    (".A(a), .Y(", ".A({a, y}), .Y(",        "takes a concatenation"),
    ("output [1:0] q;", "output [1:] q;",    "range does not parse"),
    (".A(\\core.n ), .Y(y)", ".A(\\core.n ), .Y(y", "not closed"),
    ("pecan_hv_inv_1 u2", "pecan_hv_inv_1 u1", "appears twice"),
])
def test_garbled_netlist_fails(old, new, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.read(TEXT.replace(old, new, 1), "top")

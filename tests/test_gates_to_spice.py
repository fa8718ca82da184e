import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import gates_to_spice  # noqa: E402

PINS = {"sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
        "sky130_fd_sc_hd__dfrtp_1": ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]}

GATES = """
module pair(CLK, RST_N, D, Q, QN);
  input CLK; wire CLK;
  input RST_N; wire RST_N;
  input D; wire D;
  output Q; wire Q;
  output QN; wire QN;
  wire _1_;
  sky130_fd_sc_hd__dfrtp_1 _5_ ( .CLK(CLK), .D(D), .Q(_1_), .RESET_B(RST_N) );
  sky130_fd_sc_hd__inv_1 _6_ ( .A(_1_), .Y(QN) );
  assign Q = _1_;
endmodule
"""


def test_cells_keep_the_kit_pin_order_and_an_assigned_port_names_its_net():
    text = gates_to_spice.spice(gates_to_spice.Netlist(GATES), PINS)
    lines = text.splitlines()
    assert ".subckt pair CLK RST_N D Q QN VDD VSS" in lines
    assert "x5 CLK D RST_N VSS VSS VDD VDD Q sky130_fd_sc_hd__dfrtp_1" in lines
    assert "x6 Q VSS VSS VDD VDD QN sky130_fd_sc_hd__inv_1" in lines
    assert lines[-1] == ".ends pair"


def test_a_cell_that_is_not_in_the_kit_fails():
    with pytest.raises(ValueError):
        gates_to_spice.spice(gates_to_spice.Netlist(GATES.replace("inv_1", "inv_9")), PINS)


def test_logic_left_as_an_expression_fails():
    with pytest.raises(ValueError):
        gates_to_spice.Netlist(GATES.replace("assign Q = _1_;", "assign Q = _1_ & D;"))


def test_a_netlist_with_no_module_fails():
    with pytest.raises(ValueError):
        gates_to_spice.Netlist("sky130_fd_sc_hd__inv_1 _6_ ( .A(a), .Y(b) );")


def test_the_kit_netlist_gives_pin_orders():
    pins = gates_to_spice.kit_pins()
    assert pins["sky130_fd_sc_hd__dfrtp_1"] == PINS["sky130_fd_sc_hd__dfrtp_1"]


def test_the_kit_netlist_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(FileNotFoundError, match="PDK_ROOT"):
        gates_to_spice.kit_pins()

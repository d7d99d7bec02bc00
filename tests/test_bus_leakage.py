"""Known answers for the split of the idle bus switches in runs/corners/bus_leakage.py."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "runs" / "corners"))
import bus_leakage  # noqa: E402

NETLIST = """.subckt scitrim_array vdd vss busa busb
X1 busa xu1_gate_a xu1_d vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X2 busa xl2_gate_a xl2_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
X3 busb xl2_gate_b xl2_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
X4 busb xl0_gate_x xl0_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
X5 xc3_d xc3_gate_b busb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
X6 out xu1_gate_o xu1_d vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends"""


def test_active_switches_of_l2():
    assert bus_leakage.active_switches("l2") == {("l2", "a"), ("l0", "x"), ("l1", "x"), ("dm", "x")}


def test_idle_switches_move_to_their_own_node():
    split, counts = bus_leakage.split_switches(NETLIST, bus_leakage.active_switches("l2"))
    lines = split.split("\n")
    assert counts == {"busa": 1, "busb": 2}
    assert lines[1].startswith("X1 busa_idle xu1_gate_a xu1_d vss")
    # the searched cell's bus switch and its reference's stay on the bus
    assert lines[2] == NETLIST.split("\n")[2]
    assert lines[4] == NETLIST.split("\n")[4]
    # its other side is idle, and a bus on the third terminal moves too
    assert lines[3].startswith("X3 busb_idle xl2_gate_b")
    assert lines[5].startswith("X5 xc3_d xc3_gate_b busb_idle vss")


def test_out_switches_and_device_order_unchanged():
    split, _ = bus_leakage.split_switches(NETLIST, set())
    lines = split.split("\n")
    assert lines[6] == NETLIST.split("\n")[6]
    assert [line.split()[0] for line in lines[1:7]] == [f"X{n}" for n in range(1, 7)]


def test_netlist_without_bus_switches_splits_nothing():
    split, counts = bus_leakage.split_switches("X1 a b c vss sky130_fd_pr__nfet_01v8", set())
    assert counts == {"busa": 0, "busb": 0}

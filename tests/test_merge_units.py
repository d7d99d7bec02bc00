"""Known answers for the merge of the extracted array's parallel units."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_units  # noqa: E402

UNIT = "sky130_fd_pr__nfet_01v8"


def unit(name, drain, ad=0.58, width=2, length=12):
    return f"{name} {drain} vbn vss vss {UNIT} ad={ad} pd=4.58 as=0.58 ps=4.58 w={width} l={length}"


def netlist(*devices):
    return ["* test", ".subckt cell vss vbn a b", *devices, "Cw0 a b 1.5e-15", ".ends cell"]


def device_lines(lines):
    return [line for line in lines if line.startswith("X")]


def test_four_parallel_units_become_one_line():
    merged, dropped = merge_units.merge(netlist(*(unit(f"X{n}", "a") for n in range(4))))
    lines = device_lines(merged)
    assert len(lines) == 1 and dropped == 0
    assert lines[0].endswith("w=2 l=12 mult=4 m=4")
    assert "X0 a vbn vss vss" in lines[0]


def test_junction_area_is_the_mean():
    merged, _ = merge_units.merge(netlist(unit("X0", "a", ad=0.4), unit("X1", "a", ad=1.0)))
    assert "ad=0.7 " in device_lines(merged)[0]


def test_other_drain_or_size_stays_apart():
    merged, _ = merge_units.merge(netlist(unit("X0", "a"), unit("X1", "b"), unit("X2", "a", length=4),
                                          unit("X3", "b")))
    lines = sorted(device_lines(merged))
    assert len(lines) == 3
    assert lines[0].startswith("X0 a") and "mult" not in lines[0]
    assert lines[1].startswith("X1 b") and lines[1].endswith("mult=2 m=2")
    assert lines[2].startswith("X2 a") and lines[2].endswith("l=4")


def test_shorted_dummy_is_dropped_and_capacitors_kept():
    dummy = f"X9 vss vss vss vss {UNIT} ad=0.58 pd=4.58 as=9.5k ps=7.6k w=2 l=12"
    merged, dropped = merge_units.merge(netlist(unit("X0", "a"), dummy))
    assert dropped == 1
    assert len(device_lines(merged)) == 1
    assert "Cw0 a b 1.5e-15" in merged


def test_suffixes_are_read():
    assert merge_units.number("7.59896k") == pytest.approx(7598.96)
    assert merge_units.number("0.58") == pytest.approx(0.58)
    with pytest.raises(ValueError):
        merge_units.number("0.58x1")


@pytest.mark.parametrize("line", [
    f"X0 a vbn vss vss {UNIT} ad=0.58 pd=4.58 as=0.58 ps=4.58 l=12",
    f"X0 a vbn vss vss {UNIT} ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=12 m=2",
    f"X0 a vbn vss vss {UNIT} ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=12 garbled",
    "X0 a vbn",
])
def test_garbled_device_fails(line):
    with pytest.raises(ValueError):
        merge_units.merge(netlist(line))


def test_continuation_or_empty_netlist_fails():
    with pytest.raises(ValueError):
        merge_units.merge(netlist(unit("X0", "a"), "+ w=2"))
    with pytest.raises(ValueError):
        merge_units.merge(["* nothing here"])

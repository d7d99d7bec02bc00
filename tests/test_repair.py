"""Known answers for the repair bench's netlist edits, flag count and repaired linearity."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cells  # noqa: E402
import repair  # noqa: E402
from calibration import model  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "repair_array.spice"
TEXT = CASE.read_text()


def changed(before, after):
    """Lines only in before and lines only in after, each netlist read as logical lines."""
    first, second = repair.logical_lines(before), repair.logical_lines(after)
    return [line for line in first if line not in second], [line for line in second if line not in first]


def array_lines(text):
    lines = repair.logical_lines(text)
    start, end = repair.array_span(lines)
    return lines[start:end + 1]


# netlist edits

def test_short_ties_the_cells_node_x_to_vss_inside_the_array():
    edited = repair.short_unit(TEXT, "u4")
    removed, added = changed(TEXT, edited)
    assert removed == []
    assert added == ["rdefect_short_u4 xu4_x vss 10"]
    # the resistor sits inside the array, not in the bias that shares the node's name
    assert "rdefect_short_u4 xu4_x vss 10" in array_lines(edited)
    assert array_lines(edited)[-1].strip() == ".ends scitrim_array"


def test_short_lands_on_the_asked_cell_only():
    _, added = changed(TEXT, repair.short_unit(TEXT, "u11"))
    assert added == ["rdefect_short_u11 xu11_x vss 10"]


def test_open_lifts_only_that_cascodes_drain():
    edited = repair.open_cascode(TEXT, "u11")
    removed, added = changed(TEXT, edited)
    assert len(removed) == 1 and removed[0].startswith("X90 xu11_d vcn xu11_x vss")
    assert added == [removed[0].replace("X90 xu11_d ", "X90 xu11_d_open ")]
    lines = array_lines(edited)
    # the switches and the capacitance stay on the cell's node d, and the bias's own device is untouched
    assert any(line.startswith("X15 busa xu11_gate_a xu11_d ") for line in lines)
    assert any(line.startswith("X16 vdd xu11_gate_d xu11_d ") for line in lines)
    assert "C0 xu11_d vss 1.2f" in lines
    assert "X1 xu11_d vcn xu11_x vss" in edited
    assert sum("xu11_d_open" in line for line in repair.logical_lines(edited)) == 1


def test_open_keeps_the_other_cascodes():
    edited = repair.open_cascode(TEXT, "u4")
    _, added = changed(TEXT, edited)
    assert [line.split()[:4] for line in added] == [["X89", "xu4_d_open", "vcn", "xu4_x"]]
    assert "X91 xu14_d vcn xu14_x vss" in edited


@pytest.mark.parametrize("edit", [repair.short_unit, repair.open_cascode])
@pytest.mark.parametrize("cell", ["u7", "u1"])
def test_a_cell_missing_from_the_netlist_fails(edit, cell):
    with pytest.raises(ValueError, match=cell):
        edit(TEXT, cell)


@pytest.mark.parametrize("edit", [repair.short_unit, repair.open_cascode])
@pytest.mark.parametrize("cell", ["l2", "u0", f"u{model.UNARY_CELLS + 1}", "u4x", "", None])
def test_a_name_that_is_no_unary_cell_fails(edit, cell):
    with pytest.raises(ValueError):
        edit(TEXT, cell)


@pytest.mark.parametrize("edit", [repair.short_unit, repair.open_cascode])
def test_a_netlist_without_the_array_or_its_end_fails(edit):
    with pytest.raises(ValueError, match="scitrim_array"):
        edit(TEXT.replace(".subckt scitrim_array", ".subckt other_array"), "u4")
    with pytest.raises(ValueError, match="no .ends"):
        edit(TEXT.replace(".ends scitrim_array", "* end"), "u4")
    with pytest.raises(ValueError):
        edit("", "u4")


def test_a_source_on_the_wrong_gate_is_no_unit():
    with pytest.raises(ValueError, match="unit source of u4"):
        repair.short_unit(TEXT.replace("X13 xu4_x vbn vss", "X13 xu4_x vbq vss"), "u4")
    with pytest.raises(ValueError, match="cascode of u4"):
        repair.open_cascode(TEXT.replace("X89 xu4_d vcn xu4_x", "X89 xu4_d vbn xu4_x"), "u4")


def test_a_lifted_node_already_in_use_fails():
    with pytest.raises(ValueError, match="already in use"):
        repair.open_cascode(repair.open_cascode(TEXT, "u4"), "u4")


def test_defects_sit_away_from_the_reference_decks_cells():
    loads = {line.split("_")[0] for swap in cells.MIRROR_LOADS.values() for raised in swap for line in raised}
    used = set(cells.REF_CELLS) | loads
    defective = {cell for _, cell in repair.DEFECTS}
    assert len(defective) == 2 and not defective & used
    assert repair.SPARE not in defective and "u1" not in defective


# flag count

@pytest.mark.parametrize("copies, expected", [
    ([(4, 4, 0), (11, 11, 0)], 0),
    ([(4, 0, 0), (11, 11, 0)], 1),   # the short not flagged
    ([(4, 3, 0), (11, 11, 0)], 2),   # a healthy cell taken in its place
    ([(4, 4, 1), (11, 11, 0)], 1),   # right cell, but the part reported bad
    ([(4, 3, 1), (11, 0, 1)], 5),
])
def test_flag_count_of_known_statuses_in_both_orders(copies, expected):
    assert repair.flag_count(copies) == expected
    assert repair.flag_count(copies[::-1]) == expected


@pytest.mark.parametrize("garbled", [
    [(4, 4)], [(4, 4, 0, 0)], [(4, 4, 2)], [(4, 4, -1)], [(4, 17, 0)], [(4, -1, 0)], [(0, 0, 0)],
    [(4, "4", 0)], [(4, 4, True)], [(4, 4.0, 0)], [(4, None, 0)], ["440"],
])
def test_a_garbled_status_fails(garbled):
    with pytest.raises(ValueError):
        repair.flag_count([(11, 11, 0), *garbled])


def test_sv_wrapper_index_list_is_read():
    path = CASE.parent / "repair_bench_indices.sv"
    path.write_text("module m;\n  localparam int SEARCHED [2] = '{7, 19};\nendmodule\n")
    try:
        assert repair.bench_indices(path) == [7, 19]
        path.write_text("module m;\nendmodule\n")
        with pytest.raises(ValueError):
            repair.bench_indices(path)
    finally:
        path.unlink()


# the repaired DAC on known cells

def measured_with(cell, current):
    """Ideal cells seen the same at the bus and at out, one unary cell carrying current, the mirror
    ideal but for a small offset that keeps the searches off a tie."""
    bus = model.ideal_cells()
    bus.unary[repair.cell_number(cell) - 1] = current
    offset = 0.2 * model.CDAC_UNIT
    return {"bus": bus, "out": bus, "conductance": None, "out_voltage": 0.0, "out_voltages": (0.0, 0.0),
            "mirror": {0: {"gain": 1.0, "offset": offset}, 1: {"gain": 1.0, "offset": offset}}}


@pytest.mark.parametrize("cell, current", [("u4", 30e-6), ("u11", 1e-12), ("u9", 64 * model.LSB + 12 * model.LSB)])
def test_a_dead_or_far_cell_is_replaced_and_the_dac_stays_linear(cell, current):
    result = repair.repaired(measured_with(cell, current))
    assert (result["replaced"], result["fail"]) == (repair.cell_number(cell), 0)
    assert result["inl"] < 0.2 and result["dnl"] < 0.2


def test_without_the_repair_the_same_cells_miss_by_far():
    measured = measured_with("u4", 30e-6)
    inl, _ = model.inl_dnl(model.output_currents(measured["out"], None))
    assert inl > 10


def test_a_healthy_dac_replaces_nothing():
    result = repair.repaired(measured_with("u4", 64 * model.LSB + 2 * model.LSB))
    assert (result["replaced"], result["fail"]) == (0, 0)
    assert result["inl"] < 0.2


# the open copy's points from its own deck of a few cells and the shorted copy's full deck

def points(scale, cells_measured, led=(1.0, 0.9), iref=1.01e-6):
    return {"led": np.array(led), "cells": {
        "out": {cell: [scale * index * 1e-9, scale * index * 1.01e-9] for index, cell in enumerate(cells_measured, 1)},
        "bus": {cell: scale * index * 0.99e-9 for index, cell in enumerate(cells_measured, 1)},
        "leakage": {"out": 2e-11}, "iref": iref}}


def test_merged_points_take_the_changed_cells_from_the_partial_deck():
    full = points(1.0, ["u1", "u2", "u4", "u11"])
    partial = {"led": np.array([1.1, 0.95]), "cells": {
        "out": {"u1": [1e-9 + 5e-12, 1.01e-9], "u4": [7e-9, 8e-9], "u11": [1e-12, 2e-12]},
        "bus": {"u1": 0.99e-9, "u4": 6e-9, "u11": 3e-12}, "leakage": {"out": 3e-11}, "iref": 1.02e-6}}
    merged = repair.merged_points(full, partial, ["u4", "u11"])
    assert merged["cells"]["out"]["u4"] == [7e-9, 8e-9] and merged["cells"]["bus"]["u11"] == 3e-12
    assert merged["cells"]["out"]["u2"] == full["cells"]["out"]["u2"]
    assert merged["cells"]["out"]["u1"] == full["cells"]["out"]["u1"]
    assert merged["cells"]["iref"] == 1.02e-6 and list(merged["led"]) == [1.1, 0.95]
    # the full deck's own record is left as it was
    assert full["cells"]["out"]["u4"] == pytest.approx([3e-9, 3.03e-9], abs=1e-18)


def test_merged_points_refuse_a_checked_cell_that_moved():
    full = points(1.0, ["u1", "u4", "u11"])
    partial = points(1.0, ["u1", "u4", "u11"])
    partial["cells"]["bus"]["u1"] += 2 * repair.AGREED
    with pytest.raises(SystemExit, match="u1 moved"):
        repair.merged_points(full, partial, ["u4", "u11"])


def test_merged_points_need_the_checked_cell_in_both_decks():
    with pytest.raises(KeyError):
        repair.merged_points(points(1.0, ["u2", "u4"]), points(1.0, ["u4"]), ["u4"])


# the engine's limit flags in make repair's log

def test_limit_flags_are_read_per_word():
    log = "chatter\nword 7 = -255 d1 = -255 d2 = -255\nlimit 7 = 1\nword 19 = 3 d1 = 1 d2 = 5\nlimit 19 = 0\n"
    assert repair.engine_limits(log) == {7: 1, 19: 0}


@pytest.mark.parametrize("garbled", ["limit 7 = 1\nlimit 7 = 1\n", "limit 7 = 2\n"])
def test_garbled_limit_flags_fail(garbled):
    with pytest.raises(ValueError):
        repair.engine_limits(garbled)


def test_wrapper_searches_the_shorted_cell_and_the_spare():
    indices = repair.bench_indices(Path(repair.spicedeck.ROOT) / repair.SEARCH_SOURCES[-1])
    assert indices == [model.WORD_NAMES.index(repair.SHORTED), model.WORD_NAMES.index("u16")]


# the sweep's thermometer over the serving cells

def test_sweep_turns_on_the_serving_cells_in_order():
    import sweep
    corrections = [64] * sweep.CODES
    healthy = sweep.code_steps(corrections)
    assert {line for line in healthy[3 * 64] if line.startswith("u")} == {"u1_o", "u2_o", "u3_o"}
    assert not any("u16_o" in step for step in healthy)
    repaired = sweep.code_steps(corrections, replaced=4)
    assert {line for line in repaired[3 * 64] if line.startswith("u")} == {"u1_o", "u2_o", "u3_o"}
    assert {line for line in repaired[4 * 64] if line.startswith("u")} == {"u1_o", "u2_o", "u3_o", "u5_o"}
    assert {line for line in repaired[1023] if line.startswith("u")} == {f"u{n}_o" for n in range(1, 17) if n != 4}
    # the L bits and the C-DAC word are those of the healthy sweep
    assert {line for line in repaired[1023] if not line.startswith("u")} == \
        {line for line in healthy[1023] if not line.startswith("u")}
    with pytest.raises(ValueError):
        sweep.code_steps(corrections, replaced=17)

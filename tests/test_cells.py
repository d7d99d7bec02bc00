"""Known answers for the operating-point decks that the model reads."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cells  # noqa: E402
import spicedeck  # noqa: E402


class Corner:
    vdd = 1.8
    name = "tt"

    def __init__(self, folder):
        self.folder = folder


def fake_run(monkeypatch, write=None, log=""):
    """ngspice stand-in: keeps each deck and writes what write() gives for it."""
    decks = {}

    def run(corner, name, text):
        decks[name] = text
        if write:
            write(corner.folder, text)
        return log

    monkeypatch.setattr(spicedeck, "run", run)
    monkeypatch.setattr(spicedeck, "deck", lambda corner, title, body, top=True, temp=None: body)
    return decks


def held_rows(columns):
    """wrdata rows of a held transient that ends each step on the given columns."""
    hold = spicedeck.HOLD
    rows = ["0 " + " ".join("0" for _ in columns)]
    for step, values in enumerate(zip(*columns)):
        settled = " ".join(f"{value:.12g}" for value in values)
        rows.append(f"{(step + 0.5) * hold:.12g} {settled}")
        rows.append(f"{(step + 1) * hold:.12g} {settled}")
    return "\n".join(rows) + "\n"


# cell currents

def known_cells_columns(low_scale=1.0, high_scale=1.01, base=5e-9, bus=True):
    """Columns of the cell-current transient in which each cell sinks a distinct current, scale times
    more at each voltage, and each bus current is 2 nA less than the cell's."""
    current = {cell: (index + 1) * 1e-9 for index, cell in enumerate(cells.CELLS)}
    out_column, a_column, b_column, iref_column = [], [], [], []
    blocks = [("out", low_scale), ("out", high_scale)] + ([("bus", low_scale)] if bus else [])
    for where, scale in blocks:
        out_column.append(-base)
        a_column.append(-base)
        b_column.append(-base)
        iref_column.append(1.0126e-6)
        for cell in (cells.ON_OUT if where == "out" else cells.CELLS):
            on_b = cells.BUS_LINE[cell].endswith("_b")
            out_column.append(-base - (current[cell] * scale if where == "out" else 0))
            a_column.append(-base - (current[cell] - 2e-9 if where == "bus" and not on_b else 0))
            b_column.append(-base - (current[cell] - 2e-9 if where == "bus" and on_b else 0))
            iref_column.append(1.0126e-6)
    return current, [out_column, a_column, b_column, iref_column]


def test_cell_currents_of_known_cells(tmp_path):
    current, columns = known_cells_columns()
    (tmp_path / "cells.txt").write_text(held_rows(columns))
    found = cells.cell_currents(tmp_path / "cells.txt")
    for cell in cells.ON_OUT:
        assert found["out"][cell] == pytest.approx([current[cell], current[cell] * 1.01], abs=1e-15)
    for cell in cells.CELLS:
        assert found["bus"][cell] == pytest.approx(current[cell] - 2e-9, abs=1e-15)
    assert found["leakage"]["out"] == pytest.approx(5e-9)
    assert found["iref"] == pytest.approx(1.0126e-6)


def test_cell_currents_refuse_a_short_run(tmp_path):
    (tmp_path / "cells.txt").write_text(held_rows([[0.0] * 5] * 4))
    with pytest.raises(SystemExit):
        cells.cell_currents(tmp_path / "cells.txt")


def test_cell_currents_refuse_a_missing_file(tmp_path):
    with pytest.raises((SystemExit, FileNotFoundError)):
        cells.cell_currents(tmp_path / "cells.txt")


def test_cell_currents_of_the_output_side_alone(tmp_path):
    current, columns = known_cells_columns(1.02, 1.03, bus=False)
    (tmp_path / "cells.txt").write_text(held_rows(columns))
    found = cells.cell_currents(tmp_path / "cells.txt", bus=False)
    assert "bus" not in found
    for cell in cells.ON_OUT:
        assert found["out"][cell] == pytest.approx([current[cell] * 1.02, current[cell] * 1.03], abs=1e-15)
    # a run with the bus block is too long for the output side alone, and the other way round
    with pytest.raises(SystemExit):
        cells.cell_currents(tmp_path / "cells.txt")


def test_cell_plan_puts_each_cell_on_out_twice_and_on_its_bus_once():
    blocks, steps = cells.cell_plan()
    assert len(steps) == 2 * (1 + len(cells.ON_OUT)) + 1 + len(cells.CELLS)
    assert [voltage for voltage, _ in blocks] == [0, 1, 0]
    assert cells.output_steps() == 2 * (1 + len(cells.ON_OUT))
    assert steps[0] == set() and steps[len(blocks[0][1])] == set() and steps[cells.output_steps()] == set()
    assert all(len(step) == 1 and next(iter(step)).endswith("_o") for step in steps[1:cells.output_steps()] if step)
    raised = [line for step in steps for line in step]
    for cell in cells.ON_OUT:
        assert raised.count(f"{cell}_o") == 2
    for cell in cells.CELLS:
        assert raised.count(cells.BUS_LINE[cell]) == 1
    assert all(len(step) <= 1 for step in steps)


def test_output_voltage_steps_between_the_blocks():
    value = spicedeck.held_value([0.9, 0.9, 0.9, 1.3, 1.3])
    hold, rise = spicedeck.HOLD, spicedeck.RISE
    assert value == f"pwl(0 0.9 {3 * hold:.10g} 0.9 {3 * hold + rise:.10g} 1.3)"
    assert spicedeck.held_value([0.9, 0.9]) == "0.9"


# the mirror's transfer

def test_mirror_gain_and_offset_of_a_known_line():
    bus = {"l2": 1e-6, "u15": 2.5e-6, "c6": 0.3e-6, "l5": 1.2e-6, "c5": 0.1e-6}
    # swap 0 gains 0.98 with 4 nA of offset; swap 1 gains 1.03 and takes 2 nA away
    into_hz = {0: [0.98 * 1e-6 + 4e-9, 0.98 * 2.8e-6 + 4e-9], 1: [1.03 * 1e-6 - 2e-9, 1.03 * 1.6e-6 - 2e-9]}
    mirror = cells.mirror_transfer(into_hz, bus)
    assert mirror[0]["gain"] == pytest.approx(0.98, rel=1e-9)
    assert mirror[0]["offset"] == pytest.approx(4e-9, rel=1e-6)
    assert mirror[1]["gain"] == pytest.approx(1.03, rel=1e-9)
    assert mirror[1]["offset"] == pytest.approx(-2e-9, rel=1e-6)


def test_mirror_refuses_loads_of_equal_current():
    bus = {"l2": 1e-6, "u15": 0.7e-6, "c6": 0.3e-6, "l5": 0.6e-6, "c5": 0.1e-6}
    with pytest.raises(SystemExit):
        cells.mirror_transfer({0: [1e-6, 1e-6], 1: [1e-6, 1e-6]}, bus)


# ref and the mirror's currents

def reference_log(levels=(0.612, 0.825), hz=(1e-6, 2.8e-6, 1.1e-6, 2.7e-6)):
    lines = [f"ref_{cell} = {level}" for cell, level in zip(cells.REF_CELLS, levels)]
    lines += [f"hz_{swap}_{load} = {value}" for (swap, load), value in zip(((0, 0), (0, 1), (1, 0), (1, 1)), hz)]
    return "\n".join(lines) + "\n"


def test_reference_points_read_the_levels_and_the_mirror(tmp_path, monkeypatch):
    decks = fake_run(monkeypatch, log=reference_log())
    levels, into_hz = cells.reference_points(Corner(tmp_path))
    assert list(decks) == ["reference"]
    assert levels == {"u15": 0.612, "l2": 0.825}
    assert into_hz == {0: [1e-6, 2.8e-6], 1: [1.1e-6, 2.7e-6]}


@pytest.mark.parametrize("log", [reference_log()[:reference_log().index("ref_l2")],
                                 reference_log().replace("hz_1_1", "hz_1_2"),
                                 reference_log().replace("0.825", "nan"), ""])
def test_reference_points_refuse_a_missing_figure(tmp_path, monkeypatch, log):
    fake_run(monkeypatch, log=log)
    with pytest.raises(SystemExit):
        cells.reference_points(Corner(tmp_path))


def reference_control():
    text = cells.reference_deck(Corner(Path(".")))
    return text, text[text.index(".control"):].split("\n")


def test_reference_deck_takes_ref_then_the_mirror():
    text, control = reference_control()
    # u15's lines are on first; L bit 2 swaps in by alter before the second operating point
    assert "veq eq 0 {vdd}" in text and "vpd pd 0 0" in text
    order = [next(index for index, line in enumerate(control) if line.startswith(word))
             for word in ("let ref_u15", "alter v_l2_a dc = 1.8", "let ref_l2", "alter veq dc = 0", "let hz_0_0",
                          "let hz_0_1", "alter vswap dc = 1.8", "let hz_1_0", "let hz_1_1")]
    assert order == sorted(order)
    assert "alter v_u15_a dc = 0" in control


def test_reference_deck_holds_hz_on_the_right_bus():
    text, control = reference_control()
    # both holding paths start open, so ref is taken with the buses free
    assert f"rbusa x1.busa busa_hold {cells.OPEN}" in text and f"rbusb x1.busb busb_hold {cells.OPEN}" in text
    assert "ebusa busa_hold busa_meter x1.ref 0 1" in text

    def last(before, name):
        return [line for line in control[:before] if line.startswith(f"alter {name}")][-1]
    swap0 = control.index("let hz_0_0 = i(vbusb)")
    assert last(swap0, "rbusb") == f"alter rbusb = {cells.SHUT}" and last(swap0, "rbusa") == f"alter rbusa = {cells.OPEN}"
    assert last(swap0, "vswap") == "alter vswap dc = 0"
    swap1 = control.index("let hz_1_0 = i(vbusa)")
    assert last(swap1, "rbusa") == f"alter rbusa = {cells.SHUT}" and last(swap1, "rbusb") == f"alter rbusb = {cells.OPEN}"
    assert last(swap1, "vswap") == "alter vswap dc = 1.8"
    # the loads of swap 1 are on the b lines alone
    assert last(swap1, "v_l2_b") == "alter v_l2_b dc = 1.8" and last(swap1, "v_u15_a") == "alter v_u15_a dc = 0"


# the LED curve and the cell currents

def write_cells(currents=None, drift=False):
    currents = cells.LED_CURRENTS if currents is None else currents

    def write(folder, text):
        (folder / "led.txt").write_text("\n".join(f"{i:.9e} {1.35 - 1e4 * i:.9f}" for i in currents) + "\n")
        _, columns = known_cells_columns()
        (folder / "cells.txt").write_text(held_rows(columns))
        if drift:
            _, columns = known_cells_columns(1.02, 1.03, bus=False)
            (folder / "cells_drift.txt").write_text(held_rows(columns))
    return write


def test_cell_points_read_the_led_and_both_temperatures(tmp_path, monkeypatch):
    decks = fake_run(monkeypatch, write_cells(drift=True))
    found = cells.cell_points(Corner(tmp_path), 0.7, drift_temp=47)
    assert list(decks) == ["cells"]
    assert found["led"] == pytest.approx(1.35 - 1e4 * cells.LED_CURRENTS)
    first = cells.ON_OUT[0]
    assert found["cells"]["out"][first] == pytest.approx([1e-9, 1.01e-9], abs=1e-15)
    assert found["drifted"]["out"][first] == pytest.approx([1.02e-9, 1.03e-9], abs=1e-15)
    assert "vbusa x1.busa 0 0.7" in decks["cells"]


def test_cell_points_without_drift_run_one_transient(tmp_path, monkeypatch):
    decks = fake_run(monkeypatch, write_cells())
    found = cells.cell_points(Corner(tmp_path), 0.7)
    assert "drifted" not in found
    control = decks["cells"][decks["cells"].index(".control"):]
    assert control.count("\ntran ") == 1 and "option temp" not in control


def test_cell_points_refuse_a_sweep_that_missed_a_current(tmp_path, monkeypatch):
    fake_run(monkeypatch, write_cells(cells.LED_CURRENTS[:-1]))
    with pytest.raises(SystemExit):
        cells.cell_points(Corner(tmp_path), 0.7)


def cells_control(drift_temp=None):
    text = cells.cells_deck(Corner(Path(".")), 0.7, drift_temp)
    return text[text.index(".control"):].split("\n")


def test_cells_deck_takes_the_led_curve_before_the_cells():
    control = cells_control(47)
    order = [next(index for index, line in enumerate(control) if line.startswith(word))
             for word in ("dc iload 5.000000000e-07", "wrdata led.txt", "set led_low", "alter @vout[pwl]", "tran ",
                          "wrdata cells.txt", "option temp = 47", "wrdata cells_drift.txt")]
    assert order == sorted(order)


def test_cells_deck_forces_out_at_the_led_voltages():
    pwl = [line for line in cells_control() if line.startswith("alter @vout[pwl]")][0].split()
    # low for the first block, high for the second, low again for the bus block
    hold, rise, block = spicedeck.HOLD, spicedeck.RISE, 1 + len(cells.ON_OUT)
    assert pwl[4:-1] == ["0", "$led_low", f"{block * hold:.10g}", "$led_low", f"{block * hold + rise:.10g}", "$led_high",
                         f"{2 * block * hold:.10g}", "$led_high", f"{2 * block * hold + rise:.10g}", "$led_low"]


def test_cells_deck_stops_the_drift_run_before_the_bus_block():
    runs = [line for line in cells_control(47) if line.startswith("tran ")]
    assert runs == [spicedeck.held_analysis(len(cells.cell_plan()[1])), spicedeck.held_analysis(cells.output_steps())]


def test_a_plan_of_chosen_cells_keeps_the_array_order():
    blocks, steps = cells.cell_plan(["u11", "u4", "dm"])
    assert [block[1][1:] for block in blocks] == [[("u4", "out"), ("u11", "out")], [("u4", "out"), ("u11", "out")],
                                                  [("u4", "bus"), ("u11", "bus"), ("dm", "bus")]]
    assert steps == [set(), {"u4_o"}, {"u11_o"}, set(), {"u4_o"}, {"u11_o"}, set(), {"u4_a"}, {"u11_a"}, {"dm_b"}]
    assert cells.output_steps(["u4"]) == 4


@pytest.mark.parametrize("chosen", [[], ["u99"], ["u4", "u4"], ["busa"]])
def test_a_plan_of_unknown_or_no_cells_fails(chosen):
    with pytest.raises(ValueError):
        cells.cell_plan(chosen)

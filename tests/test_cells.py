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

def test_cell_currents_of_known_cells(tmp_path, monkeypatch):
    out_cells, all_cells = cells.ON_OUT, cells.CELLS
    low, high = 0.9, 1.3
    # each cell sinks a distinct current, 1% more at the higher voltage; buses sink 2 nA less
    current = {cell: (index + 1) * 1e-9 for index, cell in enumerate(all_cells)}
    base = 5e-9
    out_column, a_column, b_column, iref_column = [], [], [], []
    for voltage, with_bus in ((low, True), (high, False)):
        scale = 1.0 if voltage == low else 1.01
        out_column.append(-base)
        a_column.append(-base)
        b_column.append(-base)
        iref_column.append(1.0126e-6)
        for cell in out_cells:
            out_column.append(-base - current[cell] * scale)
            a_column.append(-base)
            b_column.append(-base)
            iref_column.append(1.0126e-6)
        if with_bus:
            for cell in all_cells:
                on_b = cells.BUS_LINE[cell].endswith("_b")
                out_column.append(-base)
                a_column.append(-base - (0 if on_b else current[cell] - 2e-9))
                b_column.append(-base - (current[cell] - 2e-9 if on_b else 0))
                iref_column.append(1.0126e-6)
    decks = fake_run(monkeypatch, lambda folder, text: (folder / "cells.txt").write_text(
        held_rows([out_column, a_column, b_column, iref_column])))

    out, bus, leakage, iref = cells.cell_currents(Corner(tmp_path), 0.7, [low, high])

    assert list(decks) == ["cells"]
    assert "vout out 0 pwl(" in decks["cells"]
    for cell in out_cells:
        assert out[cell] == pytest.approx([current[cell], current[cell] * 1.01], abs=1e-15)
    for cell in all_cells:
        assert bus[cell] == pytest.approx(current[cell] - 2e-9, abs=1e-15)
    assert leakage["out"] == pytest.approx(base)
    assert iref == pytest.approx(1.0126e-6)


def test_cell_currents_refuse_a_short_run(tmp_path, monkeypatch):
    fake_run(monkeypatch, lambda folder, text: (folder / "cells.txt").write_text(
        held_rows([[0.0] * 5, [0.0] * 5, [0.0] * 5, [0.0] * 5])))
    with pytest.raises(SystemExit):
        cells.cell_currents(Corner(tmp_path), 0.7, [0.9, 1.3])


def test_output_voltage_steps_between_the_blocks():
    value = spicedeck.held_value([0.9, 0.9, 0.9, 1.3, 1.3])
    hold, rise = spicedeck.HOLD, spicedeck.RISE
    assert value == f"pwl(0 0.9 {3 * hold:.10g} 0.9 {3 * hold + rise:.10g} 1.3)"
    assert spicedeck.held_value([0.9, 0.9]) == "0.9"


# reference voltages

def test_bus_levels_read_each_cell_in_turn(tmp_path, monkeypatch):
    decks = fake_run(monkeypatch, log="ref_u15 = 0.612\nref_l2 = 0.825\n")
    levels = cells.bus_levels(Corner(tmp_path))
    assert levels == {"u15": 0.612, "l2": 0.825}
    control = decks["ref"][decks["ref"].index(".control"):]
    # u15's lines are on first; L bit 2 swaps in by alter before the second operating point
    assert control.index("ref_u15") < control.index("alter v_l2_a dc = 1.8") < control.index("ref_l2")
    assert "alter v_u15_a dc = 0" in control


@pytest.mark.parametrize("log", ["ref_u15 = 0.612\n", "ref_u15 = 0.612\nref_l2 = nan\n", ""])
def test_bus_levels_refuse_a_missing_level(tmp_path, monkeypatch, log):
    fake_run(monkeypatch, log=log)
    with pytest.raises(SystemExit):
        cells.bus_levels(Corner(tmp_path))


# LED stand-in

def test_led_curve_returns_the_swept_voltages(tmp_path, monkeypatch):
    currents = np.linspace(0.5e-6, 45e-6, 10)
    volts = np.linspace(1.35, 0.87, 10)
    decks = fake_run(monkeypatch, lambda folder, text: (folder / "led.txt").write_text(
        "\n".join(f"{i:.9e} {v:.9f}" for i, v in zip(currents, volts)) + "\n"))
    swept, found = cells.led_curve(Corner(tmp_path), currents)
    assert found == pytest.approx(volts)
    assert swept == pytest.approx(currents)
    assert "dc iload 5.000000000e-07" in decks["led"]


def test_led_curve_refuses_a_sweep_that_missed_a_current(tmp_path, monkeypatch):
    currents = np.linspace(0.5e-6, 45e-6, 10)
    fake_run(monkeypatch, lambda folder, text: (folder / "led.txt").write_text(
        "\n".join(f"{i:.9e} 1.0" for i in currents[:-1]) + "\n"))
    with pytest.raises(SystemExit):
        cells.led_curve(Corner(tmp_path), currents)


@pytest.mark.parametrize("currents", [[1e-6, 3e-6, 4e-6], [5e-6, 1e-6], [1e-6]])
def test_led_curve_refuses_uneven_or_falling_currents(tmp_path, monkeypatch, currents):
    fake_run(monkeypatch)
    with pytest.raises(SystemExit):
        cells.led_curve(Corner(tmp_path), currents)

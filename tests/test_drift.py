"""Known answers for the drift and unit-current figures of the linearity bench."""

import os
import shutil
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import drift  # noqa: E402
import spicedeck  # noqa: E402
from calibration import model  # noqa: E402

# a small offset keeps the searches of ideal cells off a tie
KNOWN_OFFSET = 0.2 * model.CDAC_UNIT
NO_WORDS = np.zeros(model.WORD_COUNT, dtype=np.int64)


def with_ratio(ratio):
    """Ideal cells whose unary cells all carry ratio more than 64 L-DAC units."""
    cells = model.ideal_cells()
    cells.unary = cells.unary * (1 + ratio)
    return cells


def at_out(cells):
    return {"out": cells, "conductance": None, "out_voltage": 0.0}


def flat_voltages():
    return np.zeros(model.CODES)


# Every unary step grows by 64 r LSB against the binary steps. With the C-DAC held at mid-code the
# endpoint line meets the worst codes 63 and 960 at +-60480 r / (1023 + 960 r) LSB, and the major
# carries step by 1 + 64512 r / (1023 + 960 r) LSB.
def known_inl(ratio):
    return abs(60480 * ratio / (1023 + 960 * ratio))


def known_dnl(ratio):
    return abs(64512 * ratio / (1023 + 960 * ratio))


# drift temperature

@pytest.mark.parametrize("corner, expected", [(27, 47), (0, 20), (70, 50), ("27", 47), (35, 55)])
def test_drift_temperature_heads_for_the_middle(corner, expected):
    assert drift.drift_temperature(corner) == expected


@pytest.mark.parametrize("bad", [None, "", "warm", "nan", float("nan"), 125, -40])
def test_drift_temperature_refuses_a_missing_or_foreign_temperature(bad):
    with pytest.raises(ValueError):
        drift.drift_temperature(bad)


# unit current

def test_unit_current_of_ideal_cells():
    assert drift.unit_current(model.ideal_cells()) == pytest.approx(40e-9, rel=1e-12)


def test_unit_current_counts_1023_units():
    cells = model.ideal_cells()
    cells.unary = cells.unary * 1.5
    assert drift.unit_current(cells) == pytest.approx(40e-9 * (960 * 1.5 + 63) / 1023, rel=1e-12)
    cells.lbits = cells.lbits * 1.5
    assert drift.unit_current(cells) == pytest.approx(60e-9, rel=1e-12)


def test_unit_current_leaves_out_the_cell_not_serving():
    # u16 stays on the dump unless it replaces a cell, which then carries nothing to out
    cells = model.ideal_cells()
    cells.unary[15] *= 5
    assert drift.unit_current(cells) == pytest.approx(40e-9, rel=1e-12)
    cells = model.ideal_cells()
    cells.unary[3] = 0.0
    assert drift.unit_current(cells, replaced=4) == pytest.approx(40e-9, rel=1e-12)
    assert drift.unit_current(cells) == pytest.approx(40e-9 * (1023 - 64) / 1023, rel=1e-12)
    with pytest.raises(ValueError):
        drift.unit_current(cells, replaced=17)


def test_drift_skips_the_replaced_cell():
    cells = model.ideal_cells()
    cells.unary[3] = 0.0
    drifted = at_out(cells)
    inl, dnl = drift.drift_inl_dnl(NO_WORDS, drifted, flat_voltages(), replaced=4)
    assert inl < 1e-9 and dnl < 1e-9
    inl, _ = drift.drift_inl_dnl(NO_WORDS, drifted, flat_voltages())
    assert inl > 10


def test_unit_current_leaves_out_dummy_and_cdac():
    cells = model.ideal_cells()
    cells.dummy *= 3
    cells.cdac = cells.cdac * 3
    assert drift.unit_current(cells) == pytest.approx(40e-9, rel=1e-12)


def test_unit_current_refuses_a_dead_array():
    cells = model.ideal_cells()
    cells.unary = -cells.unary
    cells.lbits = -cells.lbits
    with pytest.raises(ValueError):
        drift.unit_current(cells)


@pytest.mark.parametrize("unit, expected", [(40.8e-9, 2.0), (39.2e-9, 2.0), (40e-9, 0.0), (44e-9, 10.0)])
def test_unit_error_either_side(unit, expected):
    assert drift.unit_error_pct(unit) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("bad", [None, float("nan"), float("inf"), 0.0, -40e-9, True, "40n"])
def test_unit_error_refuses_a_missing_current(bad):
    with pytest.raises(ValueError):
        drift.unit_error_pct(bad)


# drift of the unary to binary ratio

@pytest.mark.parametrize("ratio", [0.008, -0.008, 0.004])
def test_drift_of_known_ratio_without_words(ratio):
    inl, dnl = drift.drift_inl_dnl(NO_WORDS, at_out(with_ratio(ratio)), flat_voltages())
    assert inl == pytest.approx(known_inl(ratio), rel=1e-6)
    assert dnl == pytest.approx(known_dnl(ratio), rel=1e-6)


def test_words_of_the_same_cells_leave_no_drift():
    cells = with_ratio(0.012)
    _, words, status = model.calibrate(cells, offset=KNOWN_OFFSET)
    assert status == (0, 0)
    inl, dnl = drift.drift_inl_dnl(words, at_out(cells), flat_voltages())
    assert known_inl(0.012) > 0.65
    # rounding of the words alone may move adjacent codes by 0.25 LSB
    assert inl < 0.2 and dnl < 0.3


@pytest.mark.parametrize("before, after", [(0.012, 0.004), (0.004, 0.012), (0.0, -0.008), (-0.008, 0.0)])
def test_drift_follows_the_change_of_ratio(before, after):
    # words of the earlier ratio cancel it, so the change alone remains, give or take their rounding;
    # words applied with the wrong sign would leave the sum of both ratios
    _, words, _ = model.calibrate(with_ratio(before), offset=KNOWN_OFFSET)
    inl, dnl = drift.drift_inl_dnl(words, at_out(with_ratio(after)), flat_voltages())
    change = after - before
    assert inl == pytest.approx(known_inl(change), abs=0.15)
    assert dnl == pytest.approx(known_dnl(change), abs=0.15)


def test_drift_takes_the_drifted_cells_conductance():
    # a conductance on the unary cells alone adds r = g dv / (64 LSB) to their ratio
    cells = model.ideal_cells()
    conductance = model.Cells(unary=np.full(model.UNARY_CELLS, 64 * model.LSB * 0.008 / 0.1), lbits=np.zeros(6), dummy=0.0,
                              cdac=np.zeros(7))
    drifted = {"out": cells, "conductance": conductance, "out_voltage": 0.9}
    inl, dnl = drift.drift_inl_dnl(NO_WORDS, drifted, np.full(model.CODES, 1.0))
    assert inl == pytest.approx(known_inl(0.008), rel=1e-6)
    assert dnl == pytest.approx(known_dnl(0.008), rel=1e-6)


def test_drift_refuses_garbled_input():
    cells = at_out(with_ratio(0.004))
    with pytest.raises(ValueError):
        drift.drift_inl_dnl(NO_WORDS[:19], cells, flat_voltages())
    with pytest.raises(ValueError):
        drift.drift_inl_dnl(NO_WORDS.astype(float), cells, flat_voltages())
    with pytest.raises(ValueError):
        drift.drift_inl_dnl(NO_WORDS, {**cells, "conductance": model.ideal_cells()}, flat_voltages()[:1000])
    with pytest.raises(KeyError):
        drift.drift_inl_dnl(NO_WORDS, {"out": cells["out"]}, flat_voltages())


def test_unmoved_currents_are_refused():
    before = model.ideal_cells()
    with pytest.raises(ValueError):
        drift.check_moved(before, model.ideal_cells())
    after = model.ideal_cells()
    after.lbits[0] *= 1 + 1e-9
    drift.check_moved(before, after)
    drift.check_moved(after, before)


# the deck at another temperature keeps the sample

DEVICES = "\n".join(
    f"vm{n} m{n} 0 0.6\nx{n} m{n} d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit device"
    for n in range(1, 5))
BODY = ("iref vdd d 1u\nvdd vdd 0 1.8\n"
        "xref d d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=12 mult=25 m=25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 units take iref, as in the bias\n"
        + DEVICES + "\n.control\nset num_threads=1\nop\n"
        + "".join(f"print i(vm{n})\n" for n in range(1, 5)) + ".endc\n")


def kit_header(folder, temp, seed):
    """The mismatch section of the kit's typical corner, as signoff writes a sample's header."""
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    text = (kit / "sky130.lib.spice").read_text()
    section = text.split("\n.lib tt_mm\n", 1)[1].split("\n.endl tt_mm", 1)[0]
    lines = [line.replace(".include ", f".include {kit}/", 1) for line in section.split("\n") if line.startswith(".")]
    path = folder / f"header_{temp}_{seed}.spice"
    path.write_text("\n".join(lines + [f".option seed={seed}", f".temp {temp}", ".param vdd=1.8"]) + "\n")
    return path


@pytest.mark.skipif(not shutil.which("ngspice") or not os.environ.get("PDK_ROOT"), reason="needs ngspice and the kit")
def test_deck_at_another_temperature_keeps_the_draws(tmp_path, monkeypatch):
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")

    def currents(name, temp, seed, override=None):
        corner = SimpleNamespace(folder=tmp_path, header=kit_header(tmp_path, temp, seed), netlist=netlist)
        log = spicedeck.run(corner, name, spicedeck.deck(corner, name, BODY, top=False, temp=override))
        return np.array([spicedeck.values(log, f"i(vm{n})")[0] for n in range(1, 5)])

    cold = currents("cold", 27, 1)
    moved = currents("moved", 27, 1, override=47)
    warm = currents("warm", 47, 1)
    other = currents("other_sample", 27, 2)
    assert np.array_equal(moved, warm)
    assert np.all(np.abs(moved / cold - 1) > 1e-4)
    # the pattern across the four devices is the sample's, not the temperature's
    spread = np.std(cold / cold.mean())
    assert spread > 0.003
    assert np.max(np.abs(moved / moved.mean() - cold / cold.mean())) < 0.1 * spread
    assert np.max(np.abs(other / other.mean() - cold / cold.mean())) > 0.5 * spread


# unit current at the row's reference

def test_unit_scaled_to_one_microamp():
    assert drift.unit_at_reference(40.4e-9, 1.01e-6) == pytest.approx(40e-9, rel=1e-12)
    assert drift.unit_at_reference(39.6e-9, 0.99e-6) == pytest.approx(40e-9, rel=1e-12)


def test_unit_scaled_the_right_way_round():
    # a pin current above 1 uA must pull the unit down, not up
    assert drift.unit_at_reference(40.4e-9, 1.01e-6) < 40.4e-9
    assert drift.unit_at_reference(40.4e-9, 2e-6) == pytest.approx(20.2e-9, rel=1e-12)


@pytest.mark.parametrize("unit, iref", [(40e-9, -1.01e-6), (40e-9, 0.0), (40e-9, float("nan")), (None, 1e-6),
                                        (40e-9, None), (-40e-9, 1e-6)])
def test_unit_scaling_refuses_a_missing_or_reversed_current(unit, iref):
    with pytest.raises(ValueError):
        drift.unit_at_reference(unit, iref)

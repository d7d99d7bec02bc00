"""Known answers for the cells bench's measurements."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import cell_statistics as bench  # noqa: E402
from cell_statistics import model  # noqa: E402

ARRAY = (ROOT / "spice" / "scitrim_array.sp").read_text()


# Spread and cell figures

def test_spread_known_answer():
    mean, sigma = bench.spread([1.0, 2.0, 3.0], "cells")
    assert mean == 2.0
    assert sigma == pytest.approx(0.5)


@pytest.mark.parametrize("values", [[1.0, 2.0], [1.0, np.nan, 2.0], [1.0, -1.0, 2.0], [[1.0, 2.0, 3.0]], []])
def test_spread_rejects_garbled_input(values):
    with pytest.raises(ValueError):
        bench.spread(values, "cells")


def test_cell_figures_known_answer():
    rng = np.random.default_rng(1)
    unit = 40e-9 * (1 + 0.014 * rng.standard_normal(400))
    unit = unit / unit.mean() * 40e-9
    unary = np.full(50, 64 * 40e-9 * 1.01)
    cdac = np.full(50, 5e-9)
    figures = bench.cell_figures(unit, unary, cdac, 1e-6)
    assert figures["lsb"] == pytest.approx(40e-9)
    assert figures["ratio"] == pytest.approx(0.01)
    assert figures["sigma_unit"] == pytest.approx(0.014, rel=0.15)
    assert figures["sigma_unary"] == pytest.approx(0.0, abs=1e-12)
    assert figures["unit_iref"] == pytest.approx(0.0, abs=1e-12)
    # a C-DAC unit of half its 10 nA
    assert figures["cdac_iref"] == pytest.approx(-0.5)
    assert figures["cdac_unit"] == pytest.approx(5e-9)


@pytest.mark.parametrize("iref", [0.0, -1e-6, math.nan, math.inf])
def test_cell_figures_reject_bad_reference(iref):
    with pytest.raises(ValueError):
        bench.cell_figures([40e-9] * 3, [2.56e-6] * 3, [10e-9] * 3, iref)


# hz capacitance

def test_capacitance_known_answer():
    omega = 2 * math.pi * bench.PROBE_FREQUENCY
    cap = 0.5e-12
    susceptance = omega * cap - 1 / (omega * bench.HOLD_INDUCTANCE)
    assert bench.capacitance(1e-8, susceptance) == pytest.approx(cap, rel=1e-9)
    assert bench.capacitance(1e-8, 2 * susceptance) == pytest.approx(2 * cap, rel=1e-3)


@pytest.mark.parametrize("conductance, susceptance", [(1e-8, -3e-6), (3e-6, 3e-6), (None, 3e-6), (1e-8, math.nan)])
def test_capacitance_rejects_garbled_input(conductance, susceptance):
    with pytest.raises(ValueError):
        bench.capacitance(conductance, susceptance)


# Comparator offset on the ramp

def decision_rise(offset):
    """Rise time of a comparator with the given offset: 10 ns after the first edge whose ramp exceeds it."""
    edge = 0
    while bench.ramp(bench.FIRST_EDGE + edge * bench.CLOCK) <= offset:
        edge += 1
    return bench.FIRST_EDGE + edge * bench.CLOCK + 10e-9


@pytest.mark.parametrize("offset", [5e-3, -7e-3, 0.2e-3, 15.3e-3])
def test_offset_known_answer(offset):
    step = 2 * bench.RAMP / bench.RAMP_CYCLES
    assert bench.offset_from_rise(decision_rise(offset)) == pytest.approx(offset, abs=step / 2 + 1e-12)


def test_offset_order_and_sign():
    assert bench.offset_from_rise(decision_rise(4e-3)) > bench.offset_from_rise(decision_rise(-4e-3))
    assert bench.offset_from_rise(decision_rise(-4e-3)) < 0


@pytest.mark.parametrize("rise", [
    None, math.nan,
    # at the held start, so the offset lies below the ramp
    bench.FIRST_EDGE + 2 * bench.CLOCK + 10e-9,
    # before any decision
    0.2e-6,
    # far from a clock edge
    bench.FIRST_EDGE + 20 * bench.CLOCK + 0.6e-6,
])
def test_offset_rejects_bad_rise(rise):
    with pytest.raises(ValueError):
        bench.offset_from_rise(rise)


# Noise

def test_input_noise_known_answer():
    assert bench.input_noise(1e-3, 5.0) == pytest.approx(2e-4)


@pytest.mark.parametrize("output, gain", [(1e-3, 0.0), (None, 5.0), (math.nan, 5.0), (1e-3, -5.0)])
def test_input_noise_rejects_garbled_input(output, gain):
    with pytest.raises(ValueError):
        bench.input_noise(output, gain)


@pytest.mark.parametrize("caps", [(0.6e-12, 0.5e-12), (0.5e-12, 0.6e-12)])
def test_worst_noise_in_either_order(caps):
    stats = model.Statistics(noise=1e-4, hz_cap=caps)
    # 0.1 mV on 0.6 pF over 0.5 us
    assert bench.worst_noise_current(stats) == pytest.approx(1.2e-10)


# Cells cut to their current path

def test_current_path_of_the_array():
    text = bench.path_subcircuits(ROOT / "spice" / "scitrim_array.sp")
    assert text.count(".subckt") == 3
    assert ".subckt path_scitrim_unary vdd vss vbn vcn out gate_o\n" in text
    assert ".subckt path_scitrim_cell4 vdd vss vb vcn out gate_o units=1 wsw=0.42\n" in text
    assert "mult=64 m=64" in text
    assert "Xdrive" not in text and "Xbus" not in text and "Xdump" not in text


def test_current_path_rejects_garbled_cells():
    with pytest.raises(ValueError):
        bench.current_path(ARRAY, "scitrim_missing")
    without_out = "\n".join(line for line in ARRAY.split("\n") if not line.startswith("Xout out gate_o d"))
    with pytest.raises(ValueError):
        bench.current_path(without_out, "scitrim_unary")
    moved = ARRAY.replace("Xout out gate_o d vss sky130_fd_pr__nfet_01v8 w=2 l=0.5",
                          "Xout out gate_a d vss sky130_fd_pr__nfet_01v8 w=2 l=0.5")
    with pytest.raises(ValueError):
        bench.current_path(moved, "scitrim_unary")

"""From this corner's operating points to the model's words and its predicted output."""

import sys

import numpy as np

import cells
import spicedeck

sys.path.insert(0, str(spicedeck.ROOT))
from model import scitrim_model as model  # noqa: E402

SEARCHED = model.WORD_NAMES


def as_cells(currents):
    return model.Cells(unary=[currents[name] for name in spicedeck.UNARY],
                       lbits=[currents[name] for name in spicedeck.LBITS],
                       dummy=currents.get("dm", model.LSB),
                       cdac=[currents[name] for name in spicedeck.CBITS])


def output_side(out, low, high):
    """Each cell's current into out at the low voltage, and its conductance between the two voltages."""
    return (as_cells({name: values[0] for name, values in out.items()}),
            as_cells({name: (values[1] - values[0]) / (high - low) for name, values in out.items()} | {"dm": 0.0}))


def measure(corner, drift_temp=None, reference=None):
    """Cell currents at the bus and at two output voltages, the mirror's transfer and the LED curve.

    With drift_temp, measured["drifted"] holds the same sample's output-side cells at that
    temperature, at the same out and bus voltages. The LED stand-in's voltage rises by 21 to 38 mV
    from 27 to 47 C at tt, which through the cells' conductance moves the drift INL by under 0.001
    LSB, so the voltages of the corner's temperature serve. reference takes the levels and mirror
    currents of cells.reference_points from an earlier deck of the same sample in place of a new one.
    """
    levels, into_hz = reference if reference is not None else cells.reference_points(corner)
    return assemble(levels, into_hz, cells.cell_points(corner, levels["u15"], drift_temp), drift_temp)


def assemble(levels, into_hz, points, drift_temp=None):
    """What measure returns, from the reference deck's levels and mirror currents and the cells deck's points."""
    led_voltage = points["led"]
    low, high = float(led_voltage[-1]), float(led_voltage[0])
    found = points["cells"]
    out_cells, conductance = output_side(found["out"], low, high)
    measured = {
        "levels": levels,
        "bus": as_cells(found["bus"]),
        "out": out_cells,
        "conductance": conductance,
        "out_voltage": low,
        "out_voltages": (low, high),
        "mirror": cells.mirror_transfer(into_hz, found["bus"]),
        "leakage": found["leakage"],
        "iref": found["iref"],
    }
    if drift_temp is not None:
        drifted, drifted_conductance = output_side(points["drifted"]["out"], low, high)
        measured["drifted"] = {"out": drifted, "conductance": drifted_conductance, "out_voltage": low,
                               "temp": drift_temp}
    return measured


def code_voltages(measured):
    """out's voltage at each code, interpolated between zero and full scale on the LED stand-in."""
    low, high = measured["out_voltages"]
    return high + (low - high) * np.arange(model.CODES) / (model.CODES - 1)


def search(measured, name):
    """The model's two searches of one cell, each swap state with its own mirror gain and offset."""
    pairs = dict(zip(SEARCHED, model.search_pairs(measured["bus"])))
    i_a, i_b = pairs[name]
    mirror = measured["mirror"]
    d1 = model.search(i_a, i_b, measured["bus"].cdac, 0, mirror[0]["gain"], mirror[0]["offset"])
    d2 = model.search(i_a, i_b, measured["bus"].cdac, 1, mirror[1]["gain"], mirror[1]["offset"])
    return d1, d2, int(d1 + d2)


def words(measured):
    """Search words, the repair's status (replaced cell, fail bit) and the stored words of the serving cells."""
    found = [search(measured, name) for name in SEARCHED]
    w = np.array([word for _, _, word in found], dtype=np.int64)
    at_limit = [model.search_at_limit(d1) or model.search_at_limit(d2) for d1, d2, _ in found]
    status = model.repair_status(w, at_limit)
    return w, model.stored_words(w, status[0]), status


def predicted_output(measured, stored, voltages, replaced=0):
    """The model's output at each code, with each cell's conductance at the swept output voltage."""
    return model.output_currents(measured["out"], stored, measured["conductance"], voltages - measured["out_voltage"],
                                 replaced=replaced)

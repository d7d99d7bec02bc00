"""Words taken at one temperature against cells at another, and the unit current of the main array."""

import math

import numpy as np

import calibration
from calibration import model

SPAN = (0.0, 70.0)
STEP = 20.0
UNITS = model.SERVING_CELLS * 64 + 2 ** model.L_BITS - 1
UNIT_TARGET = 40e-9


def drift_temperature(temp):
    """20 C from the calibration temperature toward the middle of the wearable's range."""
    try:
        value = float(temp)
    except (TypeError, ValueError):
        raise ValueError(f"no temperature in {temp!r}") from None
    low, high = SPAN
    # a NaN fails this test too
    if not low <= value <= high:
        raise ValueError(f"{temp!r} C lies outside the range of {low:g} to {high:g} C")
    return value + STEP if value <= (low + high) / 2 else value - STEP


def unit_current(out, replaced=0):
    """Mean current of one unit device: the serving unary cells and L bits at out, over their 1023 units."""
    serving = np.array(model.serving_cells(replaced)) - 1
    unit = (float(np.sum(out.unary[serving])) + float(np.sum(out.lbits))) / UNITS
    if not unit > 0:
        raise ValueError("the main array sinks no current into out")
    return unit


def unit_at_reference(unit, iref, reference=1e-6):
    """The unit current scaled to the reference current that the row names, from the pin's own current.

    The bench's source has 100 MOhm from vdd in parallel, so the pin takes about 1% more than 1 uA, and
    the unit current follows iref/25.
    """
    for name, value in (("unit current", unit), ("pin current", iref)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or not value > 0:
            raise ValueError(f"the {name} {value!r} is not a positive number")
    return unit * reference / iref


def unit_error_pct(unit, target=UNIT_TARGET):
    """Distance of the unit current from its target, in percent."""
    if isinstance(unit, bool) or not isinstance(unit, (int, float)) or not math.isfinite(unit) or not unit > 0:
        raise ValueError(f"the unit current {unit!r} is not a positive number")
    return abs(unit / target - 1) * 100


def check_moved(before, after):
    """Refuse output-side currents that did not move at all, as from a deck that kept the old temperature."""
    first = np.concatenate([before.unary, before.lbits])
    second = np.concatenate([after.unary, after.lbits])
    if np.array_equal(first, second):
        raise ValueError("no cell current moved with temperature")


def drift_inl_dnl(words, drifted, voltages, replaced=0):
    """Model INL and DNL in LSB of the cells at the drift temperature, corrected by the words taken earlier.

    drifted holds out, conductance and out_voltage as calibration.measure gives them under "drifted",
    and voltages is the voltage at out at each code.
    """
    return model.inl_dnl(calibration.predicted_output(drifted, words, np.asarray(voltages, dtype=float), replaced))

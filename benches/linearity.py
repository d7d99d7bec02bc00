"""Linearity bench: the model's words from this corner's cell currents, then all 1024 codes on transistors."""

import os
import sys

import numpy as np

import calibration
import drift
import spicedeck
import sweep
from calibration import model


def main():
    corner = spicedeck.Corner()
    # The words serve wherever the temperature goes, so the same sample's cells are measured again
    # 20 C toward the middle of the range, to be corrected by this temperature's words.
    measured = calibration.measure(corner, drift.drift_temperature(os.environ.get("SIGNOFF_TEMP")))
    drifted = measured["drifted"]
    drift.check_moved(measured["out"], drifted["out"])
    w, words, (replaced, fail) = calibration.words(measured)
    corrections = model.correction_words(words, replaced)

    currents, voltages = sweep.output_currents(corner, "calibrated", corrections, replaced)
    inl, dnl = model.inl_dnl(currents)

    # A code costs about 75 Newton iterations even as a held step, so the raw DAC is not swept on
    # transistors a second time; the model gives it from the same cells at the swept output voltages.
    predicted = calibration.predicted_output(measured, words, np.array(voltages), replaced)
    model_inl, model_dnl = model.inl_dnl(predicted)
    raw_inl, raw_dnl = model.inl_dnl(calibration.predicted_output(measured, None, np.array(voltages), replaced))

    drift_inl, drift_dnl = drift.drift_inl_dnl(words, drifted, voltages, replaced)
    unit = drift.unit_current(measured["out"], replaced)
    unit_at_1ua = drift.unit_at_reference(unit, float(measured["iref"]))

    cdac = measured["out"].cdac
    cdac_step = abs(cdac[6] - cdac[:6].sum() - model.CDAC_UNIT) / model.LSB

    spicedeck.print_number("model_raw_inl_lsb", raw_inl)
    spicedeck.print_number("model_raw_dnl_lsb", raw_dnl)
    spicedeck.print_number("inl_lsb", inl)
    spicedeck.print_number("dnl_lsb", dnl)
    spicedeck.print_number("model_inl_lsb", model_inl)
    spicedeck.print_number("model_dnl_lsb", model_dnl)
    spicedeck.print_number("model_gap_lsb", abs(model_inl - inl))
    spicedeck.print_number("cdac_step_lsb", cdac_step)
    spicedeck.print_number("drift_temp_c", drifted["temp"])
    spicedeck.print_number("drift_inl_lsb", drift_inl)
    spicedeck.print_number("drift_dnl_lsb", drift_dnl)
    spicedeck.print_number("iref_ua", measured["iref"] * 1e6)
    spicedeck.print_number("unit_na", unit * 1e9)
    spicedeck.print_number("unit_at_1ua_na", unit_at_1ua * 1e9)
    spicedeck.print_number("unit_error_pct", drift.unit_error_pct(unit_at_1ua))
    for name, value in zip(model.WORD_NAMES, w):
        print(f"search word {name} = {value}")
    # a healthy sample replaces no cell and keeps the fail bit low
    print(f"repair status: replaced cell {replaced}, fail {fail}")


if __name__ == "__main__":
    sys.exit(main())

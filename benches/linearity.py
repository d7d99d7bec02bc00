"""Linearity bench: the model's words from this corner's cell currents, then all 1024 codes on transistors."""

import sys

import numpy as np

import calibration
import spicedeck
import sweep
from calibration import model


def main():
    corner = spicedeck.Corner()
    measured = calibration.measure(corner)
    w, words = calibration.words(measured)
    corrections = model.correction_words(words)

    currents, voltages = sweep.output_currents(corner, "calibrated", corrections)
    inl, dnl = model.inl_dnl(currents)

    # Each DC point that flips a driver costs about 130 Newton iterations, so the raw DAC is not swept
    # on transistors a second time; the model gives it from the same cells at the swept output voltages.
    predicted = calibration.predicted_output(measured, words, np.array(voltages))
    model_inl, model_dnl = model.inl_dnl(predicted)
    raw_inl, raw_dnl = model.inl_dnl(calibration.predicted_output(measured, None, np.array(voltages)))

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
    for name, value in zip(model.WORD_NAMES, w):
        print(f"search word {name} = {value}")


if __name__ == "__main__":
    sys.exit(main())

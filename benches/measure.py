"""Measurements on simulated waveforms and words, shared by the command benches."""

import math

import numpy as np

LSB = 40e-9


def _finite(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not a number")
    return array


def settling_time(time, current, start, band):
    """Time from start until the current last leaves final +- band.

    The final value is the mean of the last tenth of the window, and the waveform must stay in the band there.
    """
    time = _finite("time", time)
    current = _finite("current", current)
    if time.size != current.size or time.size < 3:
        raise ValueError("time and current must have the same length, at least 3")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not run backwards")
    if not time[0] <= start < time[-1]:
        raise ValueError("start lies outside the waveform")
    if not band > 0:
        raise ValueError("band must be positive")
    after = time >= start
    tail = time >= time[-1] - 0.1 * (time[-1] - start)
    final = current[tail].mean()
    outside = np.abs(current[after] - final) > band
    if (np.abs(current[tail] - final) > band).any():
        raise ValueError("the waveform ends outside the band, so it never settled")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(time[after][last + 1] - start)


def endpoint_errors(codes, currents):
    """Error of each code from the line through the lowest and highest code, in fitted LSB."""
    codes = _finite("codes", codes)
    currents = _finite("currents", currents)
    if codes.size != currents.size or codes.size < 2:
        raise ValueError("codes and currents must pair up, at least two of them")
    if len(set(codes.tolist())) != codes.size:
        raise ValueError("a code appears twice")
    low, high = int(np.argmin(codes)), int(np.argmax(codes))
    step = (currents[high] - currents[low]) / (codes[high] - codes[low])
    if not step > 0:
        raise ValueError("the output does not rise with the code")
    line = currents[low] + (codes - codes[low]) * step
    return (currents - line) / step, step


def word_error(transistor_word, model_word):
    """Codes between the word that the transistors searched and the model's word."""
    for name, value in (("transistor word", transistor_word), ("model word", model_word)):
        if value is None or isinstance(value, bool) or not math.isfinite(value):
            raise ValueError(f"the {name} is missing or not a number")
    return abs(float(transistor_word) - float(model_word))

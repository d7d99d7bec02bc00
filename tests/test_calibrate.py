"""Known answers for the words that the full calibration bench reads from its log."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import calibrate  # noqa: E402
import calibration  # noqa: E402
from calibration import model  # noqa: E402


def log_of(words, done=True, order=None):
    lines = ["some ngspice chatter"]
    for index in order or range(len(words)):
        # half units, as the engine prints them
        first = 2 * (words[index] // 2) + 1
        lines.append(f"word {index} = {words[index]} d1 = {first} d2 = {2 * words[index] - first}")
    if done:
        lines.append("calibration done status replaced = 0 fail = 0")
    return "\n".join(lines) + "\n"


WORDS = [3 * index - 20 for index in range(model.WORD_COUNT)]


def test_word_from_half_unit_searches():
    # the engine's own line from a tt run: d1 = -0.5 and d2 = +1.5 units
    text = log_of([0] * model.WORD_COUNT).replace("word 0 = 0 d1 = 1 d2 = -1", "word 0 = 1 d1 = -1 d2 = 3")
    assert calibrate.transistor_words(text)[0] == 1


def test_words_in_engine_order_whatever_the_log_order():
    reverse = list(range(model.WORD_COUNT))[::-1]
    assert calibrate.transistor_words(log_of(WORDS, order=reverse)).tolist() == WORDS


def test_missing_word_fails():
    text = log_of(WORDS).replace("word 7 =", "ward 7 =")
    with pytest.raises(ValueError, match="u4"):
        calibrate.transistor_words(text)


def test_repeated_word_fails():
    text = log_of(WORDS) + "word 3 = 1 d1 = 0 d2 = 1\n"
    with pytest.raises(ValueError, match="twice"):
        calibrate.transistor_words(text)


def test_word_not_the_sum_of_its_searches_fails():
    text = log_of(WORDS).replace("word 0 = -20 d1 = -19 d2 = -21", "word 0 = -20 d1 = -19 d2 = 21")
    assert text != log_of(WORDS)
    with pytest.raises(ValueError, match="not"):
        calibrate.transistor_words(text)


def test_calibration_that_never_ends_fails():
    with pytest.raises(ValueError, match="busy"):
        calibrate.transistor_words(log_of(WORDS, done=False))


def test_code_voltages_run_from_zero_to_full_scale():
    voltages = calibration.code_voltages({"out_voltages": (0.9, 1.3)})
    assert voltages.size == model.CODES
    assert voltages[0] == pytest.approx(1.3)
    assert voltages[-1] == pytest.approx(0.9)
    assert np.all(np.diff(voltages) < 0)


def test_controller_status_as_busy_falls():
    text = log_of(WORDS).replace("replaced = 0 fail = 0", "replaced = 4 fail = 1")
    assert calibrate.controller_status(text) == (4, 1)


def test_controller_status_missing_twice_or_out_of_range_fails():
    with pytest.raises(ValueError, match="busy never fell"):
        calibrate.controller_status(log_of(WORDS, done=False))
    twice = log_of(WORDS) + "calibration done status replaced = 0 fail = 0\n"
    with pytest.raises(ValueError, match="2 times"):
        calibrate.controller_status(twice)
    with pytest.raises(ValueError, match="out of range"):
        calibrate.controller_status(log_of(WORDS).replace("replaced = 0", "replaced = 17"))
    with pytest.raises(ValueError, match="busy never fell"):
        calibrate.controller_status(log_of(WORDS).replace("fail = 0", "fail = x"))

"""Known answers for the search bench's stop time, its digital clock and the words it reads from its log."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cosim  # noqa: E402
import search  # noqa: E402


def log_of(words):
    """The wrapper's lines for (index, d1, d2) in half units, with ngspice chatter around them."""
    lines = ["Note: Starting dynamic gmin stepping"]
    for index, first, second in words:
        lines.append(f"word {index} = {(first + second) // 2} d1 = {first} d2 = {second}")
    return "\n".join(lines + ["No. of Data Rows : 1200"]) + "\n"


# the lines of a tt run, u15 then l5 then l2
TT = [(18, -3, 11), (3, -3, 5), (0, -1, 3)]


def test_words_in_units():
    found = search.engine_words(log_of(TT))
    assert found == {"u15": (-1.5, 5.5, 4), "l5": (-1.5, 2.5, 1), "l2": (-0.5, 1.5, 1)}


def test_negative_word_keeps_its_sign():
    found = search.engine_words(log_of([(18, -21, 13), (3, -3, 5), (0, -1, 3)]))
    assert found["u15"] == (-10.5, 6.5, -4)


def test_missing_word_fails():
    with pytest.raises(SystemExit, match="no word for l2"):
        search.engine_words(log_of(TT[:2]))


def test_repeated_word_fails():
    with pytest.raises(SystemExit, match="twice"):
        search.engine_words(log_of(TT + [(0, -1, 3)]))


def test_word_not_the_sum_of_its_searches_fails():
    text = log_of(TT).replace("word 3 = 1 d1 = -3 d2 = 5", "word 3 = 1 d1 = -3 d2 = 7")
    with pytest.raises(SystemExit, match="not"):
        search.engine_words(text)


def test_garbled_line_is_no_word():
    text = log_of(TT).replace("word 18 = 4", "word 18 = four")
    with pytest.raises(SystemExit, match="u15"):
        search.engine_words(text)


def test_stop_follows_the_last_word_by_one_cycle():
    # wake-up, then three cells of 38 cycles; the tt run printed its last word at 177.5 us
    assert search.CELL_CYCLES == 38
    assert search.LAST_WORD_US == pytest.approx(177.5)
    assert search.STOP_US == pytest.approx(178.5)


def rows(path):
    return [line.split() for line in path.read_text().splitlines()]


def test_clock_table_edges(tmp_path):
    table = tmp_path / "clock.txt"
    cycles = cosim.clock_table(table, 1.5, 4.0)
    assert cycles == 4
    found = rows(table)
    # the analog clock's edges cross mid-swing 1 ns into their ramp and reach the RTL 1 ns later
    assert found[:4] == [["0", "0s", "0s"], ["5.02e-07", "1s", "0s"], ["1.002e-06", "0s", "0s"],
                         ["1.502e-06", "1s", "1s"]]
    assert found[-1] == ["3.502e-06", "1s", "1s"]
    times = [float(row[0]) for row in found]
    assert times == sorted(times) and len(set(times)) == len(times)


def test_clock_table_reset_between_edges(tmp_path):
    table = tmp_path / "clock.txt"
    cosim.clock_table(table, 1.2, 2.0)
    assert ["1.202e-06", "0s", "1s"] in rows(table)


def test_clock_table_reset_after_stop_fails(tmp_path):
    with pytest.raises(ValueError, match="released"):
        cosim.clock_table(tmp_path / "clock.txt", 5.0, 4.0)


def test_engine_circuit_with_table_has_no_analog_clock():
    text = cosim.engine_circuit("/lib/search_bench.so", 1.8, 1.5, clock_file="/run/clock.txt")
    assert "vclk" not in text and "vreset" not in text
    assert 'd_source(input_file="/run/clock.txt")' in text
    assert "abridge_in [cmp] [cmp_digital] to_logic" in text
    assert "acontroller [clk_digital rst_n_digital cmp_digital]" in text


def test_engine_circuit_without_table_keeps_the_analog_clock():
    text = cosim.engine_circuit("/lib/calibrate_bench.so", 1.8, 1.5)
    assert "vclk clk_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)" in text
    assert "abridge_in [clk rst_n cmp] [clk_digital rst_n_digital cmp_digital] to_logic" in text

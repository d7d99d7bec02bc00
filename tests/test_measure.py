"""Known answers for the benches' own measurements."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import spicedeck  # noqa: E402
import sweep  # noqa: E402


def ringing_step(tau, delay=1e-6, final=41e-6):
    time = np.linspace(0, 20e-6, 20001)
    current = np.where(time < delay, 0.0, final * (1 - np.exp(-(time - delay) / tau)))
    return time, current


# settling time

def test_settling_of_first_order_step():
    tau = 0.5e-6
    time, current = ringing_step(tau)
    expected = tau * math.log(41e-6 / 20e-9)
    assert measure.settling_time(time, current, 1e-6, 20e-9) == pytest.approx(expected, rel=0.01)


def test_settling_doubles_with_tau():
    first = measure.settling_time(*ringing_step(0.4e-6), 1e-6, 20e-9)
    second = measure.settling_time(*ringing_step(0.8e-6), 1e-6, 20e-9)
    assert second / first == pytest.approx(2.0, rel=0.01)


def test_settling_counts_from_the_step_not_from_zero():
    time, current = ringing_step(0.5e-6, delay=5e-6)
    assert measure.settling_time(time, current, 5e-6, 20e-9) == pytest.approx(0.5e-6 * math.log(41e-6 / 20e-9), rel=0.01)


def test_settling_sees_a_late_glitch():
    time, current = ringing_step(0.2e-6)
    current = current.copy()
    current[(time > 8e-6) & (time < 8.1e-6)] += 100e-9
    assert measure.settling_time(time, current, 1e-6, 20e-9) == pytest.approx(7.1e-6, abs=0.01e-6)


def test_settling_of_a_falling_step():
    time, current = ringing_step(0.5e-6)
    assert measure.settling_time(time, 41e-6 - current, 1e-6, 20e-9) == pytest.approx(0.5e-6 * math.log(41e-6 / 20e-9), rel=0.01)


@pytest.mark.parametrize("bad", [
    ([], []),
    ([0, 1e-6, 2e-6], [0, 1e-6]),
    ([0, 1e-6, 2e-6], [0, float("nan"), 1e-6]),
    ([0, 2e-6, 1e-6], [0, 1e-6, 1e-6]),
])
def test_settling_refuses_garbled_input(bad):
    with pytest.raises(ValueError):
        measure.settling_time(bad[0], bad[1], 0.0, 20e-9)


def test_settling_refuses_a_waveform_that_never_settles():
    time = np.linspace(0, 10e-6, 1001)
    current = np.sin(time * 2e6) * 1e-6
    current[-1] = 1e-6
    with pytest.raises(ValueError):
        measure.settling_time(time, current, 0.0, 20e-9)


# endpoint errors

def test_endpoint_errors_of_a_known_bow():
    codes = np.array([0, 1, 63, 64, 511, 512, 1022, 1023])
    lsb = 40e-9
    bow = 0.6 * (1 - ((codes - 511.5) / 511.5) ** 2)
    currents = 0.64e-6 + codes * lsb + bow * lsb
    errors, step = measure.endpoint_errors(codes, currents)
    assert step == pytest.approx(lsb, rel=1e-9)
    assert errors == pytest.approx(bow, abs=1e-9)
    assert errors[4] > 0


def test_endpoint_errors_keep_their_sign_and_order():
    codes = np.array([0, 10, 20, 30])
    lsb = 40e-9
    currents = codes * lsb + np.array([0, -0.3, 0.7, 0]) * lsb
    errors, _ = measure.endpoint_errors(codes, currents)
    assert errors == pytest.approx([0, -0.3, 0.7, 0], abs=1e-9)
    reversed_errors, _ = measure.endpoint_errors(codes[::-1], currents[::-1])
    assert reversed_errors == pytest.approx([0, 0.7, -0.3, 0], abs=1e-9)


def test_endpoint_errors_use_the_fitted_lsb():
    codes = np.array([0, 512, 1023])
    currents = np.array([0, 1.0 + 512 * 2.0, 1023 * 2.0])
    errors, step = measure.endpoint_errors(codes, currents)
    assert step == pytest.approx(2.0)
    assert errors[1] == pytest.approx(0.5)


@pytest.mark.parametrize("codes,currents", [
    ([0], [1.0]),
    ([0, 1, 2], [0.0, 1.0]),
    ([0, 1, 1], [0.0, 1.0, 1.0]),
    ([0, 1023], [1.0, 0.5]),
    ([0, 512, 1023], [0.0, float("inf"), 1.0]),
])
def test_endpoint_errors_refuse_bad_input(codes, currents):
    with pytest.raises(ValueError):
        measure.endpoint_errors(codes, currents)


# word error

def test_word_error_is_symmetric_and_exact():
    assert measure.word_error(-7, -8) == 1
    assert measure.word_error(-8, -7) == 1
    assert measure.word_error(12, 14) == 2
    assert measure.word_error(-3, 3) == 6


@pytest.mark.parametrize("bad", [None, float("nan"), True])
def test_word_error_refuses_a_missing_word(bad):
    with pytest.raises(ValueError):
        measure.word_error(bad, 3)
    with pytest.raises(ValueError):
        measure.word_error(3, bad)


# held steps of the static sweep


def test_held_sources_ramp_only_the_lines_that_change():
    cards = spicedeck.held_sources([{"l0_o"}, set(), {"l0_o", "u1_o"}], 1.8).split("\n")
    hold, rise = spicedeck.HOLD, spicedeck.RISE
    l0 = next(card for card in cards if card.startswith("v_l0_o "))
    corners = [float(word) for word in l0.split("pwl(")[1].rstrip(")").split()]
    assert corners == pytest.approx([0, 1.8, hold, 1.8, hold + rise, 0, 2 * hold, 0, 2 * hold + rise, 1.8])
    assert "v_u2_o u2_o_drive 0 0" in cards
    assert sum(card.startswith("r_") for card in cards) == len(spicedeck.LINES)


def test_code_steps_follow_the_code_and_the_word():
    steps = sweep.code_steps([64] * 1023 + [5])
    assert steps[0] == {"c6_o"}
    assert steps[1] == {"l0_o", "c6_o"}
    assert steps[64] == {"u1_o", "c6_o"}
    assert steps[1023] == {f"u{n}_o" for n in range(1, 16)} | {f"l{k}_o" for k in range(6)} | {"c0_o", "c2_o"}


def test_held_sources_take_each_step_its_own_hold():
    hold, rise, short = spicedeck.HOLD, spicedeck.RISE, 50e-6
    cards = spicedeck.held_sources([set(), {"l0_o"}, set()], 1.8, [hold, short, short]).split("\n")
    l0 = next(card for card in cards if card.startswith("v_l0_o "))
    corners = [float(word) for word in l0.split("pwl(")[1].rstrip(")").split()]
    assert corners == pytest.approx([0, 0, hold, 0, hold + rise, 1.8, hold + short, 1.8, hold + short + rise, 0])
    assert spicedeck.held_analysis(3, [hold, short, short]).split()[2] == f"{hold + 2 * short:.10g}"


def test_held_steps_refuse_holds_that_do_not_fit():
    for holds in ([spicedeck.HOLD], [spicedeck.HOLD, 2 * spicedeck.HOLD], [spicedeck.HOLD, spicedeck.RISE / 2]):
        with pytest.raises(SystemExit, match="held steps need"):
            spicedeck.held_value([0.0, 1.8], holds)


def test_sweep_visits_every_code_once_moving_one_line_a_step():
    order = sweep.visiting_order()
    assert sorted(order) == list(range(sweep.CODES))
    assert order[:4] == [0, 1, 3, 2]
    # the height rises with L bit 5 high and the L bits run back down
    assert order[63:66] == [32, 96, 97]
    assert order[-1] == 15 * 64
    for before, code in zip(order, order[1:]):
        moved = before ^ code
        assert moved & (moved - 1) == 0 or (before >> 6) + 1 == code >> 6 and before & 63 == code & 63


def test_sweep_holds_long_where_a_unary_cell_or_l5_moves():
    order = sweep.visiting_order()
    holds = sweep.hold_lengths(order)
    long_steps = [step for step, hold in enumerate(holds) if hold == spicedeck.HOLD]
    # the first code, 16 flips of L bit 5 and 15 new heights
    assert len(long_steps) == 1 + 16 + 15
    assert holds[1] == sweep.SHORT_HOLD and holds[32] == spicedeck.HOLD and holds[64] == spicedeck.HOLD
    assert set(holds) == {spicedeck.HOLD, sweep.SHORT_HOLD}


def test_held_points_follow_unequal_holds(tmp_path):
    holds = [spicedeck.HOLD, 50e-6, spicedeck.HOLD]
    ends = spicedeck.held_ends(3, holds)
    lines = ["0 0 1"]
    for step, end in enumerate(ends):
        lines.append(f"{end - 0.5 * holds[step]:.12g} {step + 1:.12g} 1")
        lines.append(f"{end:.12g} {step + 1:.12g} {step}")
    (tmp_path / "held.txt").write_text("\n".join(lines) + "\n")
    currents, volts = spicedeck.held_points(tmp_path / "held.txt", 3, holds=holds)
    assert currents == [1, 2, 3] and volts == [0, 1, 2]
    # read with equal holds, the second step's end is missing
    with pytest.raises(SystemExit, match="no time point at the end of held step 1"):
        spicedeck.held_points(tmp_path / "held.txt", 3)


def test_swept_points_come_back_in_code_order(tmp_path):
    order = sweep.visiting_order()
    holds = sweep.hold_lengths(order)
    lines = ["0 0 0"]
    for step, end in enumerate(spicedeck.held_ends(sweep.CODES, holds)):
        code = order[step]
        current, volts = 40e-9 * code, 1.2 - 1e-4 * code
        lines.append(f"{end - holds[step] / 2:.12g} {current:.12g} {volts:.12g}")
        lines.append(f"{end:.12g} {current:.12g} {volts:.12g}")
    (tmp_path / "sweep.txt").write_text("\n".join(lines) + "\n")
    currents, voltages = sweep.swept_points(tmp_path / "sweep.txt")
    assert currents == pytest.approx([40e-9 * code for code in range(sweep.CODES)])
    assert voltages[1023] == pytest.approx(1.2 - 0.1023)
    # a sweep written in code order with equal holds is refused at its second step
    hold = spicedeck.HOLD
    (tmp_path / "plain.txt").write_text("0 0 0\n" + "".join(f"{(code + 0.5) * hold:.12g} {code} 1\n"
                                                          f"{(code + 1) * hold:.12g} {code} 1\n"
                                                          for code in range(sweep.CODES)))
    with pytest.raises(SystemExit, match="no time point at the end of held step 1"):
        sweep.swept_points(tmp_path / "plain.txt")


def held_file(tmp_path, ends, last_move=0.0):
    """wrdata rows of a held transient: a ramp point, a settling point and the end of each step."""
    hold = spicedeck.HOLD
    lines = ["0 0 1"]
    for step, value in enumerate(ends):
        lines.append(f"{step * hold + spicedeck.RISE:.12g} {value + 5e-9:.12g} 1")
        lines.append(f"{(step + 0.6) * hold:.12g} {value - last_move:.12g} 1")
        lines.append(f"{(step + 1) * hold:.12g} {value:.12g} {step}")
    path = tmp_path / "held.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_held_points_take_the_end_of_each_step(tmp_path):
    currents, volts = spicedeck.held_points(held_file(tmp_path, [1e-6, 2e-6, 3e-6]), 3)
    assert currents == pytest.approx([1e-6, 2e-6, 3e-6])
    assert volts == [0, 1, 2]


def test_held_points_refuse_a_step_that_still_moves(tmp_path):
    with pytest.raises(SystemExit, match="did not settle"):
        spicedeck.held_points(held_file(tmp_path, [1e-6, 2e-6], last_move=3 * spicedeck.SETTLED), 2)


def test_held_points_refuse_a_missing_step(tmp_path):
    with pytest.raises(SystemExit, match="no time point"):
        spicedeck.held_points(held_file(tmp_path, [1e-6, 2e-6]), 3)


def test_held_points_refuse_a_file_whose_first_row_is_a_step_end(tmp_path):
    (tmp_path / "late.txt").write_text(f"{spicedeck.HOLD:.12g} 0 1\n")
    with pytest.raises(SystemExit, match="held step 0 has no time point after its ramp"):
        spicedeck.held_points(tmp_path / "late.txt", 1)


def test_held_points_refuse_a_run_past_the_last_step(tmp_path):
    path = held_file(tmp_path, [1e-6, 2e-6])
    path.write_text(path.read_text() + f"{3 * spicedeck.HOLD:.12g} 3e-6 2\n")
    with pytest.raises(SystemExit, match="past its last"):
        spicedeck.held_points(path, 2)

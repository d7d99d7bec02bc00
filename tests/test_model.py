"""Known answers for the calibration model."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import scitrim_model as model  # noqa: E402

UNIT = model.CDAC_UNIT
TOP = 64 * model.LSB
# a small offset keeps the exact known-answer currents off a tie
KNOWN_OFFSET = 0.2 * UNIT


def argument(i_a, i_b, on_a, on_b, swap, gain, offset):
    """Comparator input with a continuous ideal C-DAC current on each bus."""
    bus_a = i_a + on_a * UNIT
    bus_b = i_b + on_b * UNIT
    diode, hz = (bus_b, bus_a) if swap else (bus_a, bus_b)
    return gain * diode - hz + offset


def index_of(name):
    return model.WORD_NAMES.index(name)


# Known answers, one cell 1 LSB off

@pytest.mark.parametrize("error", [1.0, -1.0])
def test_unary_cell_one_lsb_off(error):
    bus = model.cells_with_error("u1", error)
    i_a, i_b = model.search_pairs(bus)[index_of("u1")]
    d1, d2, w = model.swapped_search(i_a, i_b, bus.cdac, offset=KNOWN_OFFSET)
    assert abs(d1 + 4 * error) <= 0.5 and abs(d2 + 4 * error) <= 0.5

    w_all, words, status = model.calibrate(bus, offset=KNOWN_OFFSET)
    expected_w = np.zeros(20, dtype=np.int64)
    expected_w[index_of("u1")] = -8 * error
    assert list(w_all) == list(expected_w)
    assert status == (0, 0)

    c, u, total, mean = model.corrections(w_all)
    assert u[0] == -32 * error
    assert mean == -2 * error
    assert words[index_of("u1")] == -30 * error
    assert model.correction_word(64, words) == (60 if error > 0 else 68)
    assert model.correction_word(0, words) == 64
    assert np.sign(words[index_of("u1")]) == -np.sign(error)

    out = model.cells_with_error("u1", error)
    calibrated, _ = model.inl_dnl(model.output_currents(out, words))
    raw, _ = model.inl_dnl(model.output_currents(out))
    assert raw > 0.9
    assert calibrated < 0.2
    assert calibrated < raw


@pytest.mark.parametrize("error", [1.0, -1.0])
def test_l_bit_one_lsb_off(error):
    bus = model.cells_with_error("l3", error)
    w_all, words, status = model.calibrate(bus, offset=KNOWN_OFFSET)

    # bit 3 reads high, and every later search sees it in its reference
    assert w_all[index_of("l2")] == 0
    assert w_all[index_of("l3")] == -8 * error
    assert w_all[index_of("l4")] == 8 * error
    assert w_all[index_of("l5")] == 8 * error
    assert all(w_all[4:] == 8 * error)

    c, u, total, mean = model.corrections(w_all)
    assert c == [0, -32 * error, 0, 0]
    assert u == [0] * 16 and mean == 0
    assert words[index_of("l3")] == -32 * error
    assert model.correction_word(8, words) == (60 if error > 0 else 68)
    assert model.correction_word(4, words) == 64
    assert np.sign(words[index_of("l3")]) == -np.sign(error)

    out = model.cells_with_error("l3", error)
    calibrated, _ = model.inl_dnl(model.output_currents(out, words))
    raw, _ = model.inl_dnl(model.output_currents(out))
    assert calibrated < raw
    assert calibrated < 0.2


# Repair

DEAD = -64.0


def full_scale():
    return model.output_currents(model.ideal_cells())[-1]


def test_serving_cells():
    assert model.serving_cells() == list(range(1, 16))
    assert model.serving_cells(16) == list(range(1, 16))
    assert model.serving_cells(1) == list(range(2, 17))
    assert model.serving_cells(8) == [1, 2, 3, 4, 5, 6, 7, 9, 10, 11, 12, 13, 14, 15, 16]
    for garbled in (-1, 17, 2.5, True):
        with pytest.raises(ValueError):
            model.serving_cells(garbled)


def test_search_at_limit():
    assert model.search_at_limit(127.5) and model.search_at_limit(-127.5)
    assert not model.search_at_limit(126.5) and not model.search_at_limit(0.5)
    ideal = model.ideal_cells().cdac
    d1, d2, w = model.swapped_search(0.0, TOP, ideal)
    assert (d1, d2, w) == (127.5, 127.5, 255)


@pytest.mark.parametrize("cell", [1, 8, 15, 16])
def test_dead_cell_is_replaced(cell):
    name = f"u{cell}"
    bus = model.cells_with_error(name, DEAD)
    w, words, status = model.calibrate(bus, offset=KNOWN_OFFSET)
    expected = np.zeros(20, dtype=np.int64)
    expected[index_of(name)] = 255
    assert list(w) == list(expected)
    assert status == (cell, 0)
    # the other cells are ideal, so only the dead cell's unused word is off
    assert list(words) == list(4 * expected)
    assert all(model.correction_word(code, words, cell) == 64 for code in (0, 64, 511, 1023))

    currents = model.output_currents(bus, words, replaced=cell)
    assert model.inl_dnl(currents) == pytest.approx((0.0, 0.0), abs=1e-9)
    # fifteen full cells at full scale, the dead one on the dump
    assert currents[-1] == pytest.approx(full_scale(), rel=1e-12)
    if cell < 16:
        # left in the thermometer, the cell would break every code from its own up
        assert model.inl_dnl(model.output_currents(bus, words))[1] > 40
    high = {name for name, level in model.select_lines(1023, words, replaced=cell).items() if level}
    serving = {f"u{n}_o" for n in range(1, 17) if n != cell}
    assert high & {f"u{n}_o" for n in range(1, 17)} == serving
    high = {name for name, level in model.select_lines(8 * 64, words, replaced=cell).items() if level}
    assert {n for n in range(1, 17) if f"u{n}_o" in high} == set(model.serving_cells(cell)[:8])


def test_shorted_cell_is_replaced():
    bus = model.cells_with_error("u4", 200.0)
    w, words, status = model.calibrate(bus, offset=KNOWN_OFFSET)
    assert w[index_of("u4")] == -255 and status == (4, 0)
    assert model.inl_dnl(model.output_currents(bus, words, replaced=4))[0] < 1e-9


@pytest.mark.parametrize("error, w_expected, replaced", [
    (9.0, -72, 0), (-9.0, 72, 0), (11.0, -88, 3), (-11.0, 88, 3),
])
def test_forty_unit_rule(error, w_expected, replaced):
    bus = model.cells_with_error("u3", error)
    w, words, status = model.calibrate(bus, offset=KNOWN_OFFSET)
    assert w[index_of("u3")] == w_expected and np.count_nonzero(w) == 1
    c, u, total, mean = model.corrections(w, replaced)
    assert u[2] == 4 * w_expected
    assert status == (replaced, 0)
    calibrated = model.inl_dnl(model.output_currents(bus, words, replaced=replaced))
    raw = model.inl_dnl(model.output_currents(bus, replaced=replaced))
    # one rounding of the words is left, up to a quarter LSB between neighbours
    assert calibrated[0] < 0.2 and calibrated[1] < 0.25
    assert raw[1] > (0.0 if replaced else 8.0)
    if replaced:
        assert mean == 0 and list(words[4:]) == [4 * w_expected if n == 3 else 0 for n in range(1, 17)]
    else:
        # 9 LSB is within the C-DAC's reach: the word carries it, centred over 15 cells
        assert mean == round(4 * w_expected / 16) and words[index_of("u3")] == 4 * w_expected - mean


@pytest.mark.parametrize("w_u5, failed", [(80, False), (81, True), (-80, False), (-81, True)])
def test_rule_edge(w_u5, failed):
    w = np.zeros(20, dtype=np.int64)
    w[index_of("u5")] = w_u5
    assert model.repair_status(w, [False] * 20) == ((5, 0) if failed else (0, 0))
    # c_5 = -4 moves every unary correction down by 4, so the rule reads u_n, not w_n alone
    w[index_of("l5")] = -1
    assert model.repair_status(w, [False] * 20) == ((5, 0) if w_u5 < 0 else (0, 0))


def test_search_at_limit_fails_a_cell_in_range():
    w = np.zeros(20, dtype=np.int64)
    limits = [False] * 20
    limits[index_of("u12")] = True
    assert model.repair_status(w, limits) == (12, 0)
    limits[index_of("u2")] = True
    assert model.repair_status(w, limits) == (2, 1)


def test_two_dead_cells_fail():
    bus = model.cells_with_error("u4", DEAD)
    bus.unary[9] = 0.0
    w, words, status = model.calibrate(bus, offset=KNOWN_OFFSET)
    assert w[index_of("u4")] == 255 and w[index_of("u10")] == 255
    # best effort: the lowest failed cell is still taken out
    assert status == (4, 1)


def test_dead_l_bit_0_fails():
    bus = model.cells_with_error("l0", -1.0)
    w, words, status = model.calibrate(bus, offset=KNOWN_OFFSET)
    # every search sees one LSB short in its reference
    assert list(w) == [-8] * 20
    c, u, total, mean = model.corrections(w)
    assert c == [-32, -64, -128, -256]
    assert u == [-512] * 16
    assert status == (1, 1)


def test_l_bit_search_at_limit_fails():
    w = np.zeros(20, dtype=np.int64)
    limits = [False] * 20
    limits[index_of("l5")] = True
    assert model.repair_status(w, limits) == (0, 1)


def test_centring_leaves_out_the_spare():
    w = np.zeros(20, dtype=np.int64)
    w[index_of("u16")] = 40
    assert list(model.stored_words(w)) == [0] * 19 + [160]
    # with u1 replaced, u16 serves and its 160 eighths enter the mean, m = 10
    w[index_of("u1")] = 255
    c, u, total, mean = model.corrections(w, 1)
    assert (total, mean) == (160, 10)
    # L shares 160 2^k / 1024 = 0.625, 1.25, 2.5, 5, rounded to 1, 1, 3, 5
    assert list(model.stored_words(w, 1)) == [-1, -1, -3, -5, 1010] + [-10] * 14 + [150]
    # u1 kept in the mean would pull every word by 64
    assert model.corrections(w, 0)[2:] == (1020, 64)


def test_repair_status_rejects_garbled_input():
    w = np.zeros(20, dtype=np.int64)
    with pytest.raises(ValueError):
        model.repair_status(w, [False] * 19)
    with pytest.raises(ValueError):
        model.repair_status(w, [2] + [0] * 19)
    with pytest.raises(ValueError):
        model.repair_status(np.zeros(19, dtype=np.int64), [False] * 19)
    with pytest.raises(ValueError):
        model.stored_words(w, 17)


# Swapped search

@pytest.mark.parametrize("difference", [0.9, -0.9, 6.8, -6.8])
@pytest.mark.parametrize("gain, offset", [(1.0, 0.0), (1.005, 0.4), (0.995, -0.4)])
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
@pytest.mark.parametrize("exchanged", [False, True])
def test_search_centre_of_bracket(difference, gain, offset, order, exchanged):
    i_a, i_b = TOP, TOP + difference * UNIT
    if exchanged:
        i_a, i_b = i_b, i_a
    expected = 2 * (i_b - i_a) / UNIT
    ideal = model.ideal_cells().cdac
    d1, d2, w = model.swapped_search(i_a, i_b, ideal, gain, offset * UNIT, order)

    for d, swap in zip((d1, d2), order):
        assert (2 * d) % 2 == 1
        code = abs(d) - 0.5
        on_a = d > 0
        low = argument(i_a, i_b, code * on_a, code * (not on_a), swap, gain, offset * UNIT)
        high = argument(i_a, i_b, (code + 1) * on_a, (code + 1) * (not on_a), swap, gain,
                        offset * UNIT)
        # the balance lies between the bracket's ends
        assert low * high <= 0
    assert abs(w - expected) <= 1


def test_search_beats_truncation():
    # a plain successive approximation returns 6 twice here, w = 12 against 13.6
    ideal = model.ideal_cells().cdac
    d1, d2, w = model.swapped_search(TOP, TOP + 6.8 * UNIT, ideal)
    assert (d1, d2, w) == (6.5, 6.5, 13)
    d1, d2, w = model.swapped_search(TOP + 6.8 * UNIT, TOP, ideal)
    assert (d1, d2, w) == (-6.5, -6.5, -13)


def test_gain_and_offset_cancel():
    ideal = model.ideal_cells().cdac
    difference = 3.3
    for gain in (0.97, 1.0, 1.03):
        for offset in (-2.0, 0.0, 2.0):
            d1, d2, w = model.swapped_search(TOP, TOP + difference * UNIT, ideal, gain,
                                             offset * UNIT)
            # each half moves with gain and offset, the sum keeps only a second-order term
            assert abs(w - 2 * difference) <= 1 + abs(gain - 1) * difference
            if offset:
                assert abs(d1 - d2) > 1


def test_search_saturates():
    ideal = model.ideal_cells().cdac
    assert model.swapped_search(TOP, TOP + 200 * UNIT, ideal)[2] == 255
    assert model.swapped_search(TOP + 200 * UNIT, TOP, ideal)[2] == -255


def test_search_trace_order():
    trace = []
    model.swapped_search(TOP, TOP + 6.8 * UNIT, model.ideal_cells().cdac, trace=trace)
    assert len(trace) == 16
    assert trace[0] == (0, 0, 0, 0)
    assert trace[1][:3] == (0, 0x40, 0)
    assert trace[8][:3] == (1, 0, 0)
    assert all((swap, a & b) == (index >= 8, 0) for index, (swap, a, b, _) in enumerate(trace))


def test_noise_needs_generator():
    with pytest.raises(ValueError):
        model.search(TOP, TOP, model.ideal_cells().cdac, 0, noise=1e-9)


# Word arithmetic

def test_round_shift_halves_go_up():
    assert [model.round_shift(value, 4) for value in (-24, -9, -8, -7, 7, 8, 24)] == \
        [-1, -1, 0, 0, 0, 1, 2]


def test_words_by_hand():
    w = np.zeros(20, dtype=np.int64)
    w[:4] = [2, -2, 4, 0]
    c, u, total, mean = model.corrections(w)
    assert c == [8, 0, 24, 32]
    assert u == [64] * 16 and total == 960 and mean == 60
    # L shares 960 2^k / 1024 = 3.75, 7.5, 15, 30, rounded to 4, 8, 15, 30
    assert list(model.stored_words(w)) == [4, -8, 9, 2] + [4] * 16


def test_words_reject_garbled_input():
    with pytest.raises(ValueError):
        model.stored_words(np.zeros(19, dtype=np.int64))
    with pytest.raises(ValueError):
        model.stored_words(np.full(20, 256))
    with pytest.raises(ValueError):
        model.stored_words(np.full(20, 0.5))
    with pytest.raises(ValueError):
        model.correction_word(1024, np.zeros(20, dtype=np.int64))
    with pytest.raises(ValueError):
        model.correction_word(5, np.full(20, 1 << 15))


def test_correction_clips():
    assert model.correction_word(1023, np.full(20, -(1 << 15))) == 0
    assert model.correction_word(1023, np.full(20, (1 << 15) - 1)) == 127
    assert model.correction_word(0, np.full(20, (1 << 15) - 1)) == 64


def test_stored_words_fit_any_search_words():
    rng = np.random.default_rng(7)
    for w in [np.full(20, -256), np.full(20, 255), *rng.integers(-256, 256, (200, 20))]:
        for replaced in (0, 1, 16, int(rng.integers(1, 17))):
            words = model.stored_words(w, replaced)
            assert np.all(np.abs(words) < 1 << 15)


def test_unary_ratio_becomes_gain():
    cells = model.ideal_cells()
    cells.unary *= 1.01
    result = model.linearity(cells, cells, offset=KNOWN_OFFSET)
    assert result["raw_inl"] > 0.5
    # what stays is the final rounding and the quantisation of the words
    assert result["inl"] < 0.25
    # the shared part is taken out, so the C-DAC sees little of it
    assert np.all(np.abs(result["words"]) <= 2 * model.EIGHTHS)


def test_words_hex_round_trip(tmp_path):
    words = model.stored_words(model.calibrate(model.cells_with_error("u1", 1.0),
                                               offset=KNOWN_OFFSET)[0])
    path = tmp_path / "words.hex"
    model.write_words_hex(path, words)
    text = path.read_text().split()
    assert len(text) == 20 and text[index_of("u1")] == "ffe2" and text[index_of("u2")] == "0002"
    assert list(model.read_words_hex(path)[0]) == list(words)
    with pytest.raises(ValueError):
        model.write_words_hex(path, np.full(20, 1 << 15))


# Select lines

def test_line_order_matches_top():
    names = model.LINE_NAMES
    assert len(names) == 70
    assert names[:4] == ["u1_o", "u1_a", "u2_o", "u2_a"]
    assert names[28:32] == ["u15_o", "u15_a", "u16_o", "u16_a"]
    assert names[32:40] == ["l0_o", "l0_b", "l1_o", "l1_b", "l2_o", "l2_a", "l2_b", "l3_o"]
    assert names[48:52] == ["dm_b", "c0_o", "c0_a", "c0_b"]
    assert names[-1] == "c6_b"


def test_lines_normal_and_calibration():
    words = model.stored_words(model.calibrate(model.cells_with_error("u1", 1.0),
                                               offset=KNOWN_OFFSET)[0])
    high = {name for name, level in model.select_lines(64 + 5, words).items() if level}
    correction = model.correction_word(64 + 5, words)
    assert high == {"u1_o", "l0_o", "l2_o"} | {f"c{k}_o" for k in range(7) if correction >> k & 1}

    high = {name for name, level in model.select_lines(cal=True, cell=1, cdac_a=3).items() if level}
    assert high == {"l3_a", "l0_b", "l1_b", "l2_b", "dm_b", "c0_a", "c1_a"}
    high = {name for name, level in model.select_lines(cal=True, cell=4, cdac_b=64).items()
            if level}
    assert high == {"u1_a", "dm_b", "c6_b"} | {f"l{k}_b" for k in range(6)}


# Endpoint linearity

CODES = np.arange(1024)


def test_inl_of_known_bow():
    x = CODES / 1023
    for sign in (1, -1):
        currents = 1e-6 + 40e-9 * (CODES + sign * 0.6 * 4 * x * (1 - x))
        inl, dnl = model.endpoint_fit(currents)
        assert model.inl_dnl(currents)[0] == pytest.approx(0.6, abs=1e-5)
        assert np.sign(inl[511]) == sign
        assert np.max(np.abs(dnl)) < 0.003


def test_dnl_of_one_step():
    for step in (0.3, -0.3):
        currents = 40e-9 * (CODES + step * (CODES >= 512))
        fitted = 1 + step / 1023
        inl, dnl = model.inl_dnl(currents)
        assert dnl == pytest.approx(abs((1 + step) / fitted - 1), rel=1e-9)
        assert inl == pytest.approx(abs(step) * 511 / 1023 / fitted, rel=1e-9)
        assert np.argmax(np.abs(model.endpoint_fit(currents)[1])) == 511


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_at_either_end(sign):
    deviation = np.zeros(1024)
    deviation[1], deviation[1022] = 0.5 * sign, -0.3 * sign
    assert model.inl_dnl(CODES + deviation)[0] == pytest.approx(0.5)
    assert model.inl_dnl(CODES + deviation[::-1])[0] == pytest.approx(0.5)

    steps = np.ones(1023)
    steps[0], steps[1], steps[-1] = 1 + 0.4 * sign, 1 - 0.1 * sign, 1 - 0.3 * sign
    currents = np.concatenate([[0.0], np.cumsum(steps)])
    assert model.inl_dnl(currents)[1] == pytest.approx(0.4)
    currents = np.concatenate([[0.0], np.cumsum(steps[::-1])])
    assert model.inl_dnl(currents)[1] == pytest.approx(0.4)


@pytest.mark.parametrize("currents", [
    np.arange(1023.0),
    np.arange(1025.0),
    np.where(CODES == 300, np.nan, CODES * 1.0),
    np.where(CODES == 0, np.inf, CODES * 1.0),
    np.arange(1024.0)[::-1],
    np.zeros(1024),
    np.arange(1024.0).reshape(32, 32),
])
def test_linearity_rejects_garbled_input(currents):
    with pytest.raises(ValueError):
        model.endpoint_fit(currents)


def test_cells_reject_garbled_input():
    ideal = model.ideal_cells()
    with pytest.raises(ValueError):
        model.Cells(ideal.unary[:15], ideal.lbits, ideal.dummy, ideal.cdac)
    with pytest.raises(ValueError):
        model.Cells(ideal.unary, ideal.lbits, np.nan, ideal.cdac)
    with pytest.raises(ValueError):
        model.Cells(ideal.unary, ideal.lbits, ideal.dummy, np.append(ideal.cdac, 1e-6))


def test_output_conductance():
    cells = model.ideal_cells()
    slope = model.Cells(np.full(16, 1e-9), np.zeros(6), 0.0, np.zeros(7))
    voltage = np.full(1024, 0.5)
    moved = model.output_currents(cells, None, slope, voltage) - model.output_currents(cells)
    assert moved == pytest.approx(0.5e-9 * (CODES >> 6), abs=1e-18)
    with pytest.raises(ValueError):
        model.output_currents(cells, None, slope)


# Mismatch samples

def test_calibration_on_mismatch_samples():
    for seed in range(20):
        rng = np.random.default_rng(seed)
        bus = model.random_cells(rng, ratio=0.01)
        result = model.linearity(bus, bus, gain=1.01, offset=0.5 * UNIT)
        assert result["inl"] < min(0.75, result["raw_inl"])
        assert result["dnl"] < 0.5


def test_command_line(tmp_path, capsys):
    w = ["0"] * 4 + ["-8"] + ["0"] * 15
    assert model.main(["words", *w, "--hex", str(tmp_path / "words.hex")]) == 0
    assert "-3.750" in capsys.readouterr().out
    assert (tmp_path / "words.hex").read_text().split()[4] == "ffe2"


# Yield over many samples

NO_MISMATCH = dict(sigma_unit=0.0, sigma_unary=0.0, sigma_cdac_unit=0.0)


def test_many_samples_match_the_scalar_model():
    stats = model.Statistics(ratio=0.01, offset_mean=2e-3, offset_sigma=4e-3, hz_cap=(0.48e-12, 0.40e-12))
    unary, lbits, dummy, cdac = model.random_cells_many(np.random.default_rng(3), 40, stats)
    # defects the repair must see: dead, shorted, 11 LSB low, two dead, a dead L bit 0
    unary[1, 7] = 0.0
    unary[2, 15] = 0.0
    unary[3, 0] *= 3.0
    unary[4, 2] -= 11 * model.LSB
    unary[5, [3, 9]] = 0.0
    lbits[6, 0] = 0.0
    w, at_limit = model.calibrate_many(np.random.default_rng(5), unary, lbits, dummy, cdac, stats)
    offsets = stats.offset_mean + stats.offset_sigma * np.random.default_rng(5).standard_normal(40)
    replaced, fail = model.repair_status_many(w, at_limit)
    assert list(replaced[:7]) == [0, 8, 16, 1, 3, 4, 1]
    assert list(fail[:7]) == [0, 0, 0, 0, 0, 1, 1]
    words = model.stored_words_many(w, replaced)
    totals = model.correction_totals_many(words, replaced)
    corrections = model.correction_words_many(totals)
    currents = model.output_currents_many(unary, lbits, cdac, corrections, replaced)
    inl, dnl = model.inl_dnl_many(currents)
    for sample in range(40):
        cells = model.Cells(unary[sample], lbits[sample], dummy[sample], cdac[sample])
        expected, limits = [], []
        for i_a, i_b in model.search_pairs(cells):
            d1 = model.search(i_a, i_b, cells.cdac, 0, 1.0, float(stats.offset_current(offsets[sample], 0)))
            d2 = model.search(i_a, i_b, cells.cdac, 1, 1.0, float(stats.offset_current(offsets[sample], 1)))
            expected.append(int(d1 + d2))
            limits.append(model.search_at_limit(d1) or model.search_at_limit(d2))
        assert list(w[sample]) == expected
        assert list(at_limit[sample]) == limits
        status = model.repair_status(np.array(expected), limits)
        assert (replaced[sample], fail[sample]) == status
        assert list(words[sample]) == list(model.stored_words(np.array(expected), status[0]))
        assert list(corrections[sample]) == list(model.correction_words(words[sample], status[0]))
        scalar = model.output_currents(cells, words[sample], replaced=status[0])
        assert currents[sample] == pytest.approx(scalar, rel=1e-12)
        assert (inl[sample], dnl[sample]) == pytest.approx(model.inl_dnl(scalar), rel=1e-9)


def test_spare_has_its_own_draw_and_stays_on_the_dump():
    stats = model.Statistics(sigma_unary=0.01)
    unary, lbits, dummy, cdac = model.random_cells_many(np.random.default_rng(4), 8, stats)
    assert unary.shape == (8, 16)
    assert len(set(unary[:, 15])) == 8 and not np.allclose(unary[:, 15], unary[:, 14])
    corrections = np.full((8, 1024), 64)
    before = model.output_currents_many(unary, lbits, cdac, corrections)
    unary[:, 15] *= 2
    assert np.array_equal(model.output_currents_many(unary, lbits, cdac, corrections), before)
    unary[:, 14] *= 2
    assert not np.array_equal(model.output_currents_many(unary, lbits, cdac, corrections), before)


def test_search_many_known_words():
    # offset 51 mV reads as 61.2 nA into hz in swap 0 and 40.8 nA in swap 1
    stats = model.Statistics(**NO_MISMATCH, offset_mean=0.051, hz_cap=(0.6e-12, 0.4e-12))
    cells = [array[None] for array in (model.ideal_cells().unary, model.ideal_cells().lbits)]
    dummy, cdac = np.array([model.LSB]), model.ideal_cells().cdac[None]
    w, _ = model.calibrate_many(np.random.default_rng(1), *cells, dummy, cdac, stats)
    assert list(w[0]) == [2] * 20
    stats = model.Statistics(**NO_MISMATCH, offset_mean=0.051, hz_cap=(0.5e-12, 0.5e-12))
    w, _ = model.calibrate_many(np.random.default_rng(1), *cells, dummy, cdac, stats)
    assert list(w[0]) == [0] * 20
    halves = model.search_many(np.array([TOP]), np.array([TOP + 6.8 * UNIT]), cdac, 0, 1.0, 0.0)
    assert list(halves) == [13]
    halves = model.search_many(np.array([TOP + 6.8 * UNIT]), np.array([TOP]), cdac, 1, 1.0, 0.0)
    assert list(halves) == [-13]


def test_yield_without_mismatch_is_whole():
    result = model.yield_run(model.Statistics(**NO_MISMATCH), samples=200)
    assert result["yield_pct"] == 100.0
    assert result["repaired_pct"] == 0.0 and result["fail_pct"] == 0.0
    assert not np.any(result["replaced"]) and not np.any(result["fail"])
    assert result["inl_p999"] < 0.2 and result["dnl_p999"] < 0.3
    assert model.cdac_margin(result) > 60


def test_yield_counts_a_failed_repair_as_lost():
    # unary sigma 5.1 LSB puts the 40-unit rule at 2 sigma: about 4.5% of cells fail
    result = model.yield_run(model.Statistics(sigma_unit=0.0, sigma_unary=0.08, sigma_cdac_unit=0.0),
                             samples=300)
    assert 30 < result["repaired_pct"] < 80 and 5 < result["fail_pct"] < 40
    lost = np.mean((result["inl"] > 0.75) | (result["dnl"] > 0.5) | (result["fail"] == 1)) * 100
    assert result["yield_pct"] == pytest.approx(100 - lost)
    assert np.all(result["replaced"][result["fail"] == 1] > 0)


def test_yield_falls_with_large_sigma():
    stats = model.Statistics(sigma_unit=0.10, sigma_unary=0.10 / 8, sigma_cdac_unit=0.10)
    result = model.yield_run(stats, samples=500)
    assert 10 < result["yield_pct"] < 80
    assert result["inl_p999"] > 0.75
    again = model.yield_run(stats, samples=500)
    assert all(np.array_equal(again[key], value) for key, value in result.items())
    assert result["inl"].size == 500 and result["dnl"].size == 500
    kept = (result["inl"] <= 0.75) & (result["dnl"] <= 0.5) & (result["fail"] == 0)
    assert np.mean(kept) * 100 == result["yield_pct"]


def test_yield_falls_with_noise():
    # 0.05 V at 0.45 pF is 45 nA a decision, several C-DAC units
    result = model.yield_run(model.Statistics(**NO_MISMATCH, noise=0.05), samples=200)
    assert result["yield_pct"] < 5


def test_offset_cancels_only_with_equal_capacitances():
    equal = model.yield_run(model.Statistics(**NO_MISMATCH, offset_mean=0.051, hz_cap=(0.5e-12, 0.5e-12)),
                            samples=100)
    unequal = model.yield_run(model.Statistics(**NO_MISMATCH, offset_mean=0.051, hz_cap=(0.6e-12, 0.4e-12)),
                              samples=100)
    assert equal["cdac_need_up"] < 1
    assert unequal["cdac_need_up"] > 5


def test_systematic_ratio_needs_range():
    # a 5% ratio leaves each unary word 12.8 units short; the mean moves 15/16 of it into the
    # L words, 60/64 of which sit at code 60
    result = model.yield_run(model.Statistics(**NO_MISMATCH, ratio=0.05), samples=50)
    assert result["cdac_need_up"] == pytest.approx(12.8 * 15 / 16 * 60 / 64, abs=1.0)
    assert result["yield_pct"] == 100.0


def test_noise_current():
    stats = model.Statistics(noise=1e-4, hz_cap=(0.5e-12, 0.25e-12))
    assert stats.noise_current(0) == pytest.approx(1e-10)
    assert stats.noise_current(1) == pytest.approx(0.5e-10)
    warm = model.Statistics(noise=0.0, hz_cap=(0.5e-12, 0.5e-12), temp_k=300)
    assert warm.noise_current(0) == pytest.approx(np.sqrt(model.BOLTZMANN * 300 * 0.5e-12) / 0.5e-6)
    assert stats.offset_current(4e-3, 0) == pytest.approx(-4e-9)


@pytest.mark.parametrize("up, down, margin", [(10.0, 20.0, 44.0), (20.0, 10.0, 43.0), (70.0, 0.0, -7.0)])
def test_cdac_margin(up, down, margin):
    assert model.cdac_margin({"cdac_need_up": up, "cdac_need_down": down}) == margin


@pytest.mark.parametrize("changes", [
    {"sigma_unit": -0.01}, {"sigma_unary": np.nan}, {"lsb": 0.0}, {"cdac_unit": -1e-8},
    {"hz_cap": (0.5e-12,)}, {"hz_cap": (0.5e-12, 0.0)}, {"noise": np.inf}, {"ratio": np.nan},
])
def test_statistics_reject_garbled_input(changes):
    with pytest.raises(ValueError):
        model.Statistics(**changes)


def test_many_sample_arrays_reject_garbled_input():
    with pytest.raises(ValueError):
        model.stored_words_many(np.zeros((3, 19), dtype=np.int64))
    with pytest.raises(ValueError):
        model.stored_words_many(np.full((3, 20), 256))
    with pytest.raises(ValueError):
        model.inl_dnl_many(np.zeros((2, 1024)))
    with pytest.raises(ValueError):
        model.inl_dnl_many(np.arange(1023.0)[None])
    with pytest.raises(ValueError):
        model.yield_run(model.Statistics(), samples=0)
    w = np.zeros((3, 20), dtype=np.int64)
    with pytest.raises(ValueError):
        model.repair_status_many(w, np.zeros((3, 19), dtype=bool))
    with pytest.raises(ValueError):
        model.repair_status_many(w, np.zeros((3, 20), dtype=np.int64))
    with pytest.raises(ValueError):
        model.stored_words_many(w, np.array([0, 17, 1]))
    with pytest.raises(ValueError):
        model.correction_totals_many(w, np.array([0, 1]))

"""Scitrim model: swapped search, repair, word arithmetic, correction words and endpoint linearity."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

CODES = 1024
UNARY_CELLS = 16
SERVING_CELLS = 15
SPARE_CELL = 16
L_BITS = 6
CDAC_BITS = 7
CDAC_MID = 64
CDAC_MAX = 127

LSB = 40e-9
CDAC_UNIT = 10e-9

# Words are signed integers in eighths of a C-DAC unit (half units with two
# more fractional bits). Word index 0..3 holds L bits 2..5, index 4..19 holds
# unary cells 1..16, which is also the calibration and shift-out order.
EIGHTHS = 8
WORD_COUNT = 20
WORD_BITS = 16
SEARCH_WORD_BITS = 9

# A unary cell whose correction before centring lies outside +-40 C-DAC units
# is taken out; mismatch needs about 10 units at 4 sigma.
REPAIR_LIMIT_EIGHTHS = 320
REPLACED_BITS = 5
WORD_NAMES = [f"l{k}" for k in range(2, 6)] + [f"u{n}" for n in range(1, UNARY_CELLS + 1)]

LINE_NAMES = (
    [f"u{n}_{side}" for n in range(1, UNARY_CELLS + 1) for side in "oa"]
    + [f"l{k}_{side}" for k in range(2) for side in "ob"]
    + [f"l{k}_{side}" for k in range(2, L_BITS) for side in "oab"]
    + ["dm_b"]
    + [f"c{k}_{side}" for k in range(CDAC_BITS) for side in "oab"]
)


@dataclass
class Cells:
    """Currents of every cell in amperes, as seen at one node (a bus or the output)."""

    unary: np.ndarray
    lbits: np.ndarray
    dummy: float
    cdac: np.ndarray = field(default_factory=lambda: CDAC_UNIT * 2.0 ** np.arange(CDAC_BITS))

    def __post_init__(self):
        self.unary = checked_array(self.unary, UNARY_CELLS, "unary")
        self.lbits = checked_array(self.lbits, L_BITS, "lbits")
        self.cdac = checked_array(self.cdac, CDAC_BITS, "cdac")
        self.dummy = float(checked_array([self.dummy], 1, "dummy")[0])


def checked_array(values, length, name):
    array = np.asarray(values, dtype=float)
    if array.shape != (length,):
        raise ValueError(f"{name} needs {length} values, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def ideal_cells(lsb=LSB, cdac_unit=CDAC_UNIT):
    return Cells(
        unary=np.full(UNARY_CELLS, 64 * lsb),
        lbits=lsb * 2.0 ** np.arange(L_BITS),
        dummy=lsb,
        cdac=cdac_unit * 2.0 ** np.arange(CDAC_BITS),
    )


def cells_with_error(name, error_lsb, lsb=LSB):
    """Ideal cells except one (u1..u16 or l0..l5) off by error_lsb, positive high."""
    cells = ideal_cells(lsb)
    kind, index = name[0], int(name[1:])
    if kind == "u" and 1 <= index <= UNARY_CELLS:
        cells.unary[index - 1] += error_lsb * lsb
    elif kind == "l" and 0 <= index < L_BITS:
        cells.lbits[index] += error_lsb * lsb
    else:
        raise ValueError(f"no cell named {name}")
    return cells


def random_cells(rng, sigma_unary=0.02, sigma_unit=0.014, sigma_cdac_unit=0.02, ratio=0.0,
                 lsb=LSB, cdac_unit=CDAC_UNIT):
    """Cells with Gaussian mismatch. Binary bits are parallel unit cells, so their
    relative sigma falls with the square root of the unit count; ratio is a
    systematic excess of every unary cell over the binary cells."""
    units = 2.0 ** np.arange(L_BITS)
    cdac_units = 2.0 ** np.arange(CDAC_BITS)
    return Cells(
        unary=64 * lsb * (1 + ratio + sigma_unary * rng.standard_normal(UNARY_CELLS)),
        lbits=units * lsb * (1 + sigma_unit / np.sqrt(units) * rng.standard_normal(L_BITS)),
        dummy=lsb * (1 + sigma_unit * rng.standard_normal()),
        cdac=cdac_units * cdac_unit * (1 + sigma_cdac_unit / np.sqrt(cdac_units)
                                       * rng.standard_normal(CDAC_BITS)),
    )


# Swapped search

def compare(i_a, i_b, cdac, trial_a, trial_b, swap, gain=1.0, offset=0.0):
    """Comparator decision for one trial, 1 when the mirror's copy of the diode-side
    bus exceeds the hz-side bus. The offset is a current into hz.

    The sums run bit 0 to 6 in plain floats, the same order as the Icarus bench's
    comparator, so both reach the same decision on the same currents."""
    bus_a = float(i_a)
    bus_b = float(i_b)
    for bit in range(CDAC_BITS):
        if trial_a >> bit & 1:
            bus_a += float(cdac[bit])
        if trial_b >> bit & 1:
            bus_b += float(cdac[bit])
    diode, hz = (bus_b, bus_a) if swap else (bus_a, bus_b)
    return int(float(gain) * diode - hz + float(offset) > 0.0)


def search(i_a, i_b, cdac, swap, gain=1.0, offset=0.0, noise=0.0, rng=None, trace=None):
    """One search with the crossbar at swap. Returns d in units, +-(code + 1/2),
    positive when the C-DAC helps busa.

    The first comparison, with the C-DAC off, picks the smaller side, which the
    C-DAC then helps. A trial bit is kept while the comparison still reads as
    the first one did, that is, while the helped side does not exceed the other."""
    if noise and rng is None:
        raise ValueError("comparator noise needs a random generator")

    def decide(trial_a, trial_b):
        total_offset = offset + (noise * rng.standard_normal() if noise else 0.0)
        result = compare(i_a, i_b, cdac, trial_a, trial_b, swap, gain, total_offset)
        if trace is not None:
            trace.append((swap, trial_a, trial_b, result))
        return result

    first = decide(0, 0)
    helped_a = first == swap
    code = 0
    for bit in range(CDAC_BITS - 1, -1, -1):
        trial = code | 1 << bit
        result = decide(trial, 0) if helped_a else decide(0, trial)
        if result == first:
            code = trial
    half_units = 2 * code + 1
    return (half_units if helped_a else -half_units) / 2


def swapped_search(i_a, i_b, cdac, gain=1.0, offset=0.0, order=(0, 1), noise=0.0, rng=None,
                   trace=None):
    """Both searches of one cell, busa measured against busb. Returns (d1, d2, w) with
    w = d1 + d2 in units, close to 2 (i_b - i_a) over the C-DAC unit."""
    d1, d2 = (search(i_a, i_b, cdac, swap, gain, offset, noise, rng, trace) for swap in order)
    return d1, d2, int(d1 + d2)


def search_at_limit(d):
    """True when a search ended at the C-DAC's limit, code 127, |d| = 127.5 units."""
    return abs(d) == CDAC_MAX + 0.5


def search_pairs(bus):
    """(busa, busb) currents of each of the 20 searches, in word order."""
    pairs = []
    for k in range(2, L_BITS):
        pairs.append((bus.lbits[k], np.sum(bus.lbits[:k]) + bus.dummy))
    reference = np.sum(bus.lbits) + bus.dummy
    for n in range(UNARY_CELLS):
        pairs.append((bus.unary[n], reference))
    return [(float(a), float(b)) for a, b in pairs]


def calibrate(bus, gain=1.0, offset=0.0, noise=0.0, rng=None):
    """Swap-summed words w (units), stored words (eighths) and the repair status
    (replaced, fail) from bus currents."""
    w, at_limit = [], []
    for a, b in search_pairs(bus):
        d1, d2, word = swapped_search(a, b, bus.cdac, gain, offset, noise=noise, rng=rng)
        w.append(word)
        at_limit.append(search_at_limit(d1) or search_at_limit(d2))
    w = np.array(w, dtype=np.int64)
    status = repair_status(w, at_limit)
    return w, stored_words(w, status[0]), status


# Word arithmetic

def round_shift(value, shift):
    """value / 2**shift rounded to an integer, halves toward +inf (floor(x + 1/2))."""
    return (value + (1 << (shift - 1))) >> shift


def checked_search_words(w):
    values = np.asarray(w)
    if values.shape != (WORD_COUNT,):
        raise ValueError(f"need {WORD_COUNT} search words, got shape {values.shape}")
    if not np.issubdtype(values.dtype, np.integer):
        raise ValueError("search words are integers of units")
    limit = 1 << (SEARCH_WORD_BITS - 1)
    if np.any(values < -limit) or np.any(values >= limit):
        raise ValueError(f"search words must fit {SEARCH_WORD_BITS} bits signed")
    return [int(v) for v in values]


def checked_replaced(replaced):
    if isinstance(replaced, bool) or int(replaced) != replaced or not 0 <= replaced <= UNARY_CELLS:
        raise ValueError(f"replaced cell {replaced!r} outside 0..{UNARY_CELLS}")
    return int(replaced)


def serving_cells(replaced=0):
    """The 15 serving unary cells in thermometer order, 1..16 less the replaced one."""
    replaced = checked_replaced(replaced)
    out = replaced if replaced else SPARE_CELL
    return [n for n in range(1, UNARY_CELLS + 1) if n != out]


def corrections(w, replaced=0):
    """Corrections in eighths: c_2..c_5, u_1..u_16, their sum S over the 15 serving
    cells and the mean m = S / 16 rounded (the L-DAC is the 16th segment)."""
    halves = [4 * v for v in checked_search_words(w)]
    c = []
    for k in range(4):
        c.append(halves[k] + sum(c))
    l_total = sum(c)
    u = [halves[4 + n] + l_total for n in range(UNARY_CELLS)]
    total = sum(u[n - 1] for n in serving_cells(replaced))
    return c, u, total, round_shift(total, 4)


def repair_status(w, at_limit):
    """(replaced, fail) from the 20 search words and whether either search of each
    cell ended at the C-DAC's limit.

    A unary cell fails at the limit or with u_n outside +-REPAIR_LIMIT_EIGHTHS.
    The lowest failed cell is replaced; fail rises with two or more failed cells
    or with an L-bit search at the limit."""
    limits = np.asarray(at_limit)
    if limits.shape != (WORD_COUNT,) or limits.dtype.kind not in "bi" \
            or not np.all((limits == 0) | (limits == 1)):
        raise ValueError(f"need {WORD_COUNT} at-limit flags")
    limits = [bool(flag) for flag in limits]
    _, u, _, _ = corrections(w)
    failed = [n for n in range(1, UNARY_CELLS + 1)
              if limits[3 + n] or abs(u[n - 1]) > REPAIR_LIMIT_EIGHTHS]
    replaced = failed[0] if failed else 0
    fail = int(len(failed) >= 2 or any(limits[:4]))
    return replaced, fail


def stored_words(w, replaced=0):
    """The 20 stored words in eighths: c_k - m 2^k / 64 and u_n - m.

    The L bits' share of the mean is rounded straight from the sum, as
    S 2^k / 1024, so each stored quantity is rounded once. The word of the cell
    not serving is made the same way and never used."""
    c, u, total, mean = corrections(w, replaced)
    l_words = [c[k - 2] - round_shift(total, 10 - k) for k in range(2, L_BITS)]
    u_words = [value - mean for value in u]
    return np.array(l_words + u_words, dtype=np.int64)


def checked_stored_words(words):
    values = np.asarray(words)
    if values.shape != (WORD_COUNT,) or not np.issubdtype(values.dtype, np.integer):
        raise ValueError(f"need {WORD_COUNT} integer stored words, got {values.shape}")
    limit = 1 << (WORD_BITS - 1)
    if np.any(values < -limit) or np.any(values >= limit):
        raise ValueError(f"stored words must fit {WORD_BITS} bits signed")
    return [int(v) for v in values]


def correction_word(code, words, replaced=0):
    """C-DAC word of one code: 64 plus the stored words of the first h serving
    cells and of the set L bits 2..5, rounded once to a unit and clipped to 0..127."""
    values = checked_stored_words(words)
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} outside 0..{CODES - 1}")
    total = CDAC_MID * EIGHTHS
    total += sum(values[3 + n] for n in serving_cells(replaced)[:code >> 6])
    total += sum(values[k - 2] for k in range(2, L_BITS) if code >> k & 1)
    return min(max(round_shift(total, 3), 0), CDAC_MAX)


def correction_words(words, replaced=0):
    return np.array([correction_word(code, words, replaced) for code in range(CODES)],
                    dtype=np.int64)


# Select lines

def select_lines(code=0, words=None, cal=False, cell=0, cdac_a=0, cdac_b=0, replaced=0):
    """Level of every select line, in the analog top's order. cell is the word index
    of the cell under search (0..3 L bits 2..5, 4..19 unary cells 1..16)."""
    lines = dict.fromkeys(LINE_NAMES, 0)
    if not cal:
        for n in serving_cells(replaced)[:code >> 6]:
            lines[f"u{n}_o"] = 1
        for k in range(L_BITS):
            lines[f"l{k}_o"] = code >> k & 1
        correction = correction_word(code, words, replaced)
        for k in range(CDAC_BITS):
            lines[f"c{k}_o"] = correction >> k & 1
        return lines

    if cell < 4:
        measured = cell + 2
        lines[f"l{measured}_a"] = 1
        for k in range(measured):
            lines[f"l{k}_b"] = 1
        lines["dm_b"] = 1
    elif cell < WORD_COUNT:
        lines[f"u{cell - 3}_a"] = 1
        for k in range(L_BITS):
            lines[f"l{k}_b"] = 1
        lines["dm_b"] = 1
    for k in range(CDAC_BITS):
        lines[f"c{k}_a"] = cdac_a >> k & 1
        lines[f"c{k}_b"] = (cdac_b & ~cdac_a) >> k & 1
    return lines


def pack_lines(lines):
    """Lines as one integer, the first line of the analog order in the top bit."""
    value = 0
    for name in LINE_NAMES:
        value = value << 1 | lines[name]
    return value


# Output current and linearity

def selection_matrix(corrections_by_code, replaced=0):
    """Rows are codes; columns are unary cells 1..16, L bits and C-DAC bits."""
    serving = np.array(serving_cells(replaced)) - 1
    matrix = np.zeros((CODES, UNARY_CELLS + L_BITS + CDAC_BITS))
    for code in range(CODES):
        matrix[code, serving[:code >> 6]] = 1
        for k in range(L_BITS):
            matrix[code, UNARY_CELLS + k] = code >> k & 1
        for k in range(CDAC_BITS):
            matrix[code, UNARY_CELLS + L_BITS + k] = corrections_by_code[code] >> k & 1
    return matrix


def output_currents(out, words=None, conductance=None, output_voltage=None, replaced=0):
    """Output current at every code, from the cells' output-side currents.

    The thermometer runs over the serving cells, so the cell not serving carries
    nothing to out. Without words the C-DAC stays at its mid-code (the raw DAC). Each cell's
    current may move with the output voltage as conductance (S, a Cells of
    per-cell values) times output_voltage (V at each code, relative to the
    voltage at which the currents were taken)."""
    if words is None:
        by_code = np.full(CODES, CDAC_MID, dtype=np.int64)
    else:
        by_code = correction_words(words, replaced)
    matrix = selection_matrix(by_code, replaced)
    currents = matrix @ np.concatenate([out.unary, out.lbits, out.cdac])
    if conductance is not None:
        if output_voltage is None:
            raise ValueError("conductance needs the output voltage at each code")
        voltage = checked_array(output_voltage, CODES, "output_voltage")
        slope = matrix @ np.concatenate([conductance.unary, conductance.lbits, conductance.cdac])
        currents = currents + slope * voltage
    return currents


def endpoint_fit(currents):
    """INL at every code and DNL at every step, in LSB of the line through codes
    0 and 1023."""
    values = checked_array(currents, CODES, "currents")
    lsb = (values[-1] - values[0]) / (CODES - 1)
    if not lsb > 0:
        raise ValueError("currents do not rise from code 0 to code 1023")
    inl = (values - values[0] - lsb * np.arange(CODES)) / lsb
    dnl = np.diff(values) / lsb - 1
    return inl, dnl


def inl_dnl(currents):
    inl, dnl = endpoint_fit(currents)
    return float(np.max(np.abs(inl))), float(np.max(np.abs(dnl)))


def linearity(bus, out, gain=1.0, offset=0.0, noise=0.0, rng=None, conductance=None,
              output_voltage=None):
    """Calibrate on the bus currents, then sweep the output currents of the
    repaired DAC. The raw DAC uses the same serving cells."""
    w, words, (replaced, fail) = calibrate(bus, gain, offset, noise, rng)
    inl, dnl = inl_dnl(output_currents(out, words, conductance, output_voltage, replaced))
    raw_inl, raw_dnl = inl_dnl(output_currents(out, None, conductance, output_voltage, replaced))
    return {"w": w, "words": words, "replaced": replaced, "fail": fail, "inl": inl, "dnl": dnl,
            "raw_inl": raw_inl, "raw_dnl": raw_dnl}


# Yield over many samples
# The functions below run the same search, words and correction as those above on arrays with
# one row per sample, so a yield run of 10,000 samples takes seconds.

INTEGRATION = 0.5e-6
BOLTZMANN = 1.380649e-23


@dataclass
class Statistics:
    """Cell spread and comparator figures of one corner, as the cells bench measures them.

    Relative sigmas are fractions; ratio is the unary cells' systematic excess over 64 unit cells.
    The comparator's input offset is a voltage with a mean and a spread over instances, its noise an
    rms voltage at the decision, and hz_cap the capacitance on hz in swap states 0 and 1. temp_k
    adds the equalise switch's kT/C on hz; zero leaves it out."""

    lsb: float = LSB
    sigma_unit: float = 0.014
    sigma_unary: float = 0.014 / 8
    ratio: float = 0.0
    cdac_unit: float = CDAC_UNIT
    sigma_cdac_unit: float = 0.02
    offset_mean: float = 0.0
    offset_sigma: float = 0.0
    noise: float = 0.0
    hz_cap: tuple = (0.45e-12, 0.45e-12)
    gain: float = 1.0
    temp_k: float = 0.0

    def __post_init__(self):
        for name in ("lsb", "cdac_unit", "gain"):
            value = getattr(self, name)
            if not np.isfinite(value) or not value > 0:
                raise ValueError(f"{name} must be a positive number, got {value!r}")
        for name in ("sigma_unit", "sigma_unary", "sigma_cdac_unit", "offset_sigma", "noise", "temp_k"):
            value = getattr(self, name)
            if not np.isfinite(value) or value < 0:
                raise ValueError(f"{name} must be a number of at least zero, got {value!r}")
        for name in ("ratio", "offset_mean"):
            if not np.isfinite(getattr(self, name)):
                raise ValueError(f"{name} is not a number")
        caps = np.asarray(self.hz_cap, dtype=float)
        if caps.shape != (2,) or not np.all(np.isfinite(caps)) or not np.all(caps > 0):
            raise ValueError(f"hz_cap needs two positive capacitances, got {self.hz_cap!r}")
        self.hz_cap = (float(caps[0]), float(caps[1]))

    def offset_current(self, voltage, swap):
        """The current into hz that an input offset voltage stands for in one swap state.

        The comparator reads hz - ref after 0.5 us of integration, so an offset Vos moves the
        balance by Vos C / T, and cmp rises only once the integrated current exceeds it."""
        return -np.asarray(voltage) * self.hz_cap[swap] / INTEGRATION

    def noise_current(self, swap):
        """rms current at one decision: the preamp's noise and, at temp_k above zero, the kT/C
        that hz keeps when the equalise switch opens, both over C / T."""
        voltage = math.sqrt(self.noise ** 2 + BOLTZMANN * self.temp_k / self.hz_cap[swap])
        return voltage * self.hz_cap[swap] / INTEGRATION


def random_cells_many(rng, count, stats):
    """Bus and output currents of count samples: unary (count, 16) with the spare, L bits (count, 6),
    dummy (count,) and C-DAC bits (count, 7). Bits of 2^k unit cells have sigma / sqrt(2^k)."""
    units = 2.0 ** np.arange(L_BITS)
    cdac_units = 2.0 ** np.arange(CDAC_BITS)
    unary = 64 * stats.lsb * (1 + stats.ratio + stats.sigma_unary * rng.standard_normal((count, UNARY_CELLS)))
    lbits = units * stats.lsb * (1 + stats.sigma_unit / np.sqrt(units) * rng.standard_normal((count, L_BITS)))
    dummy = stats.lsb * (1 + stats.sigma_unit * rng.standard_normal(count))
    cdac = cdac_units * stats.cdac_unit * (1 + stats.sigma_cdac_unit / np.sqrt(cdac_units)
                                           * rng.standard_normal((count, CDAC_BITS)))
    return unary, lbits, dummy, cdac


def search_many(i_a, i_b, cdac, swap, gain, offset, noise=0.0, rng=None):
    """search() on arrays: one search per row, returning d in half units, +-(2 code + 1).

    The C-DAC bits are added to each bus from bit 0 up and the comparison is written as in
    compare(), so every decision without noise matches the scalar search bit for bit."""
    if noise and rng is None:
        raise ValueError("comparator noise needs a random generator")
    i_a = np.asarray(i_a, dtype=float)
    i_b = np.asarray(i_b, dtype=float)
    count = i_a.shape[0]
    offset = np.broadcast_to(np.asarray(offset, dtype=float), (count,))

    def decide(trial_a, trial_b):
        bus_a = i_a.copy()
        bus_b = i_b.copy()
        for bit in range(CDAC_BITS):
            bus_a = bus_a + np.where(trial_a >> bit & 1 == 1, cdac[:, bit], 0.0)
            bus_b = bus_b + np.where(trial_b >> bit & 1 == 1, cdac[:, bit], 0.0)
        diode, hz = (bus_b, bus_a) if swap else (bus_a, bus_b)
        total_offset = offset + noise * rng.standard_normal(count) if noise else offset
        return (float(gain) * diode - hz + total_offset > 0.0).astype(np.int64)

    none = np.zeros(count, dtype=np.int64)
    first = decide(none, none)
    helped_a = first == swap
    code = np.zeros(count, dtype=np.int64)
    for bit in range(CDAC_BITS - 1, -1, -1):
        trial = code | 1 << bit
        result = decide(np.where(helped_a, trial, 0), np.where(helped_a, 0, trial))
        code = np.where(result == first, trial, code)
    half_units = 2 * code + 1
    return np.where(helped_a, half_units, -half_units)


def search_pairs_many(unary, lbits, dummy):
    """(busa, busb) of each of the 20 searches in word order, as arrays of shape (count, 20)."""
    below = np.cumsum(lbits, axis=1) - lbits + dummy[:, None]
    reference = np.sum(lbits, axis=1) + dummy
    i_a = np.concatenate([lbits[:, 2:], unary], axis=1)
    i_b = np.concatenate([below[:, 2:], np.repeat(reference[:, None], UNARY_CELLS, axis=1)], axis=1)
    return i_a, i_b


def corrections_many(w):
    """corrections() on an array of search words (count, 20): c (count, 4) and u (count, 16)."""
    w = np.asarray(w)
    if w.ndim != 2 or w.shape[1] != WORD_COUNT or not np.issubdtype(w.dtype, np.integer):
        raise ValueError(f"need integer search words of shape (count, {WORD_COUNT})")
    limit = 1 << (SEARCH_WORD_BITS - 1)
    if np.any(w < -limit) or np.any(w >= limit):
        raise ValueError(f"search words must fit {SEARCH_WORD_BITS} bits signed")
    halves = 4 * w.astype(np.int64)
    c = np.zeros((w.shape[0], 4), dtype=np.int64)
    for k in range(4):
        c[:, k] = halves[:, k] + np.sum(c[:, :k], axis=1)
    u = halves[:, 4:] + np.sum(c, axis=1)[:, None]
    return c, u


def checked_replaced_many(replaced, count):
    if replaced is None:
        return np.zeros(count, dtype=np.int64)
    values = np.asarray(replaced)
    if values.shape != (count,) or not np.issubdtype(values.dtype, np.integer) \
            or np.any(values < 0) or np.any(values > UNARY_CELLS):
        raise ValueError(f"need {count} replaced cells in 0..{UNARY_CELLS}")
    return values.astype(np.int64)


def serving_index_many(replaced):
    """Column index (0..15) of each sample's 15 serving cells in thermometer order, (count, 15)."""
    out = np.where(replaced == 0, SPARE_CELL, replaced)
    position = np.arange(SERVING_CELLS)[None, :]
    return position + (position >= out[:, None] - 1)


def repair_status_many(w, at_limit):
    """repair_status() on arrays: replaced (count,) and fail (count,)."""
    c, u = corrections_many(w)
    limits = np.asarray(at_limit)
    if limits.shape != w.shape or limits.dtype != bool:
        raise ValueError(f"need boolean at-limit flags of shape {w.shape}")
    failed = limits[:, 4:] | (np.abs(u) > REPAIR_LIMIT_EIGHTHS)
    replaced = np.where(failed.any(axis=1), np.argmax(failed, axis=1) + 1, 0)
    fail = ((failed.sum(axis=1) >= 2) | limits[:, :4].any(axis=1)).astype(np.int64)
    return replaced.astype(np.int64), fail


def stored_words_many(w, replaced=None):
    """stored_words() on an array of search words (count, 20), in the same integer steps."""
    c, u = corrections_many(w)
    serving = serving_index_many(checked_replaced_many(replaced, u.shape[0]))
    total = np.sum(np.take_along_axis(u, serving, axis=1), axis=1)
    mean = round_shift(total, 4)
    l_words = np.stack([c[:, k - 2] - round_shift(total, 10 - k) for k in range(2, L_BITS)], axis=1)
    return np.concatenate([l_words, u - mean[:, None]], axis=1)


def correction_totals_many(words, replaced=None):
    """Unrounded correction of every code in eighths, 512 plus the active words, shape (count, 1024)."""
    codes = np.arange(CODES)
    serving = serving_index_many(checked_replaced_many(replaced, words.shape[0]))
    unary_sums = np.concatenate([np.zeros((words.shape[0], 1), dtype=np.int64),
                                 np.cumsum(np.take_along_axis(words[:, 4:], serving, axis=1), axis=1)],
                                axis=1)
    totals = CDAC_MID * EIGHTHS + unary_sums[:, codes >> 6]
    for k in range(2, L_BITS):
        totals = totals + np.where(codes >> k & 1 == 1, words[:, k - 2][:, None], 0)
    return totals


def correction_words_many(totals):
    return np.clip(round_shift(totals, 3), 0, CDAC_MAX)


def output_currents_many(unary, lbits, cdac, corrections, replaced=None):
    """Output current of every code and sample, shape (count, 1024), the thermometer over each
    sample's serving cells."""
    codes = np.arange(CODES)
    serving = serving_index_many(checked_replaced_many(replaced, unary.shape[0]))
    unary_sums = np.concatenate([np.zeros((unary.shape[0], 1)),
                                 np.cumsum(np.take_along_axis(unary, serving, axis=1), axis=1)], axis=1)
    currents = unary_sums[:, codes >> 6]
    for k in range(L_BITS):
        currents = currents + np.where(codes >> k & 1 == 1, lbits[:, k][:, None], 0.0)
    for k in range(CDAC_BITS):
        currents = currents + np.where(corrections >> k & 1 == 1, cdac[:, k][:, None], 0.0)
    return currents


def inl_dnl_many(currents):
    """Worst INL and DNL of each sample by endpoint fit, in LSB."""
    values = np.asarray(currents, dtype=float)
    if values.ndim != 2 or values.shape[1] != CODES or not np.all(np.isfinite(values)):
        raise ValueError(f"currents must be finite with {CODES} codes a row")
    lsb = (values[:, -1] - values[:, 0]) / (CODES - 1)
    if not np.all(lsb > 0):
        raise ValueError("currents do not rise from code 0 to code 1023")
    inl = (values - values[:, :1] - lsb[:, None] * np.arange(CODES)) / lsb[:, None]
    dnl = np.diff(values, axis=1) / lsb[:, None] - 1
    return np.max(np.abs(inl), axis=1), np.max(np.abs(dnl), axis=1)


def calibrate_many(rng, unary, lbits, dummy, cdac, stats):
    """Swap-summed search words (count, 20) with each sample's comparator offset and each
    decision's noise, the offset and noise scaled by each swap state's hz capacitance, and
    whether either search of each cell ended at the C-DAC's limit (count, 20)."""
    count = unary.shape[0]
    offset = stats.offset_mean + stats.offset_sigma * rng.standard_normal(count)
    i_a, i_b = search_pairs_many(unary, lbits, dummy)
    w = np.zeros((count, WORD_COUNT), dtype=np.int64)
    at_limit = np.zeros((count, WORD_COUNT), dtype=bool)
    for index in range(WORD_COUNT):
        halves = [search_many(i_a[:, index], i_b[:, index], cdac, swap, stats.gain,
                              stats.offset_current(offset, swap), stats.noise_current(swap), rng)
                  for swap in (0, 1)]
        w[:, index] = (halves[0] + halves[1]) // 2
        at_limit[:, index] = (np.abs(halves[0]) == 2 * CDAC_MAX + 1) | (np.abs(halves[1]) == 2 * CDAC_MAX + 1)
    return w, at_limit


def yield_run(stats, samples=10000, seed=1, inl_limit=0.75, dnl_limit=0.5, chunk=1000):
    """Calibrated INL and DNL over fixed-seed samples, and the C-DAC range that the corrections use.

    Every sample has 16 unary cells, the spare with its own draw, and is repaired by the model's
    rule; a sample with the fail bit counts as lost. Returns the yield in percent, the shares of
    samples repaired and failed, the 99.9th percentiles of INL and DNL, each sample's INL and DNL,
    and the range needed at 4 sigma above and below mid-code in C-DAC units, from the mean and
    sigma of every code's unrounded correction over the samples, so the systematic ratio counts in
    full."""
    if samples < 1 or chunk < 1:
        raise ValueError("need at least one sample")
    rng = np.random.default_rng(seed)
    inl_all, dnl_all, replaced_all, fail_all = [], [], [], []
    total = np.zeros(CODES)
    square = np.zeros(CODES)
    done = 0
    while done < samples:
        count = min(chunk, samples - done)
        unary, lbits, dummy, cdac = random_cells_many(rng, count, stats)
        w, at_limit = calibrate_many(rng, unary, lbits, dummy, cdac, stats)
        replaced, fail = repair_status_many(w, at_limit)
        words = stored_words_many(w, replaced)
        totals = correction_totals_many(words, replaced)
        inl, dnl = inl_dnl_many(output_currents_many(unary, lbits, cdac, correction_words_many(totals),
                                                     replaced))
        inl_all.append(inl)
        dnl_all.append(dnl)
        replaced_all.append(replaced)
        fail_all.append(fail)
        units = totals / EIGHTHS - CDAC_MID
        total += units.sum(axis=0)
        square += (units ** 2).sum(axis=0)
        done += count
    inl = np.concatenate(inl_all)
    dnl = np.concatenate(dnl_all)
    replaced = np.concatenate(replaced_all)
    fail = np.concatenate(fail_all)
    mean = total / samples
    sigma = np.sqrt(np.maximum(square / samples - mean ** 2, 0.0))
    return {
        "samples": samples,
        "yield_pct": 100.0 * float(np.mean((inl <= inl_limit) & (dnl <= dnl_limit) & (fail == 0))),
        "repaired_pct": 100.0 * float(np.mean(replaced != 0)),
        "fail_pct": 100.0 * float(np.mean(fail != 0)),
        "inl_p999": float(np.percentile(inl, 99.9)),
        "dnl_p999": float(np.percentile(dnl, 99.9)),
        "cdac_need_up": float(np.max(mean + 4 * sigma)),
        "cdac_need_down": float(np.max(4 * sigma - mean)),
        "inl": inl,
        "dnl": dnl,
        "replaced": replaced,
        "fail": fail,
    }


def cdac_margin(result):
    """Units left at 4 sigma: mid-code has 63 units above it and 64 below."""
    return min(CDAC_MAX - CDAC_MID - result["cdac_need_up"], CDAC_MID - result["cdac_need_down"])


# Files

def write_words_hex(path, words):
    """Stored words for $readmemh, one 16-bit two's complement word a line. Several
    sets (an N x 20 array) follow one another."""
    sets = np.atleast_2d(np.asarray(words))
    mask = (1 << WORD_BITS) - 1
    lines = []
    for values in sets:
        lines += [f"{value & mask:04x}" for value in checked_stored_words(values)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_words_hex(path):
    values = [int(line, 16) for line in Path(path).read_text().split()]
    if not values or len(values) % WORD_COUNT:
        raise ValueError(f"{path} does not hold whole sets of {WORD_COUNT} words")
    signed = [v - (1 << WORD_BITS) if v >> (WORD_BITS - 1) else v for v in values]
    return np.array(signed, dtype=np.int64).reshape(-1, WORD_COUNT)


# Command line

def print_words(w, words, status):
    print(f"{'cell':>5} {'w':>5} {'stored':>9} {'hex':>5}")
    for name, search_word, word in zip(WORD_NAMES, w, words):
        print(f"{name:>5} {search_word:5d} {word / EIGHTHS:9.3f} {int(word) & 0xFFFF:04x}")
    print(f"replaced {status[0]}, fail {status[1]}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    words_command = commands.add_parser("words", help="stored words from 20 search words")
    words_command.add_argument("w", type=int, nargs=WORD_COUNT,
                               help="search words in units, L bits 2..5 then unary cells 1..16")
    words_command.add_argument("--at-limit", type=int, nargs="*", default=[], metavar="INDEX",
                               help="word indices whose search ended at the C-DAC's limit")
    words_command.add_argument("--hex", type=Path, help="write the stored words for $readmemh")

    random_command = commands.add_parser("random", help="calibrate one mismatch sample")
    random_command.add_argument("--seed", type=int, default=1)
    random_command.add_argument("--sigma-unary", type=float, default=0.02)
    random_command.add_argument("--sigma-unit", type=float, default=0.014)
    random_command.add_argument("--sigma-cdac-unit", type=float, default=0.02)
    random_command.add_argument("--ratio", type=float, default=0.0)
    random_command.add_argument("--gain", type=float, default=1.0, help="mirror gain, diode to output")
    random_command.add_argument("--offset", type=float, default=0.0, help="comparator offset (A)")
    random_command.add_argument("--hex", type=Path, help="write the stored words for $readmemh")

    args = parser.parse_args(argv)
    if args.command == "words":
        w = np.array(args.w, dtype=np.int64)
        at_limit = [index in args.at_limit for index in range(WORD_COUNT)]
        status = repair_status(w, at_limit)
        words = stored_words(w, status[0])
    else:
        rng = np.random.default_rng(args.seed)
        cells = random_cells(rng, args.sigma_unary, args.sigma_unit, args.sigma_cdac_unit, args.ratio)
        result = linearity(cells, cells, args.gain, args.offset)
        w, words = result["w"], result["words"]
        status = (result["replaced"], result["fail"])
        print(f"raw INL {result['raw_inl']:.3f} LSB, DNL {result['raw_dnl']:.3f} LSB")
        print(f"calibrated INL {result['inl']:.3f} LSB, DNL {result['dnl']:.3f} LSB")
    print_words(w, words, status)
    if args.hex:
        write_words_hex(args.hex, words)
    return 0


if __name__ == "__main__":
    sys.exit(main())

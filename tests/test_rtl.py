"""Controller RTL against the model, in Icarus, and a Yosys read of every module.

Running this file as a script rewrites the vectors in tests/cases."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import scitrim_model as model  # noqa: E402

CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "tests" / "rtl" / "scitrim_bench.sv"
RTL = sorted((ROOT / "rtl").glob("*.sv"))
CLOCK_GATE_MODEL = ROOT / "rtl" / "clock_gate_model.sv"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CASE_FILES = ["rtl_search.txt", "rtl_words.txt", "rtl_lines.txt", "rtl_stored_words.hex"]
SEED = 20261219
KNOWN = [("u1", 1.0), ("u1", -1.0), ("l3", 1.0), ("l3", -1.0), ("u8", -64.0), ("u16", -64.0),
         ("u3", -11.0), ("l0", -1.0)]
KNOWN_OFFSET = 0.2 * model.CDAC_UNIT


# Vectors

def search_line(set_index, slot, wake, keep_awake, i_a, i_b, cdac, gain, offset, status=(0, 0)):
    """One search case; status is the repair status of the calibration that the case ends."""
    trace = []
    d1, d2, w = model.swapped_search(i_a, i_b, cdac, gain, offset, trace=trace)
    at_limit = int(model.search_at_limit(d1) or model.search_at_limit(d2))
    fields = [set_index, slot, wake, keep_awake]
    fields += [repr(float(value)) for value in (i_a, i_b, gain, offset, *cdac)]
    fields += [int(2 * d1), int(2 * d2), w, at_limit, *status]
    for swap, trial_a, trial_b, result in trace:
        fields += [swap, f"{trial_a:02x}", f"{trial_b:02x}", result]
    return " ".join(str(field) for field in fields), w


def search_cases(rng, word_sets):
    lines = []

    # known answers, each a whole calibration as the sequencer would run it
    for set_index, (name, error) in enumerate(KNOWN):
        bus = model.cells_with_error(name, error)
        pairs = model.search_pairs(bus)
        w_set, _, status = model.calibrate(bus, 1.0, KNOWN_OFFSET)
        for slot, (i_a, i_b) in enumerate(pairs):
            line, w = search_line(set_index, slot, int(slot == 0), int(slot < len(pairs) - 1),
                                  i_a, i_b, bus.cdac, 1.0, KNOWN_OFFSET, status)
            assert w == w_set[slot]
            lines.append(line)
        word_sets.append(model.stored_words(w_set, status[0]))

    # +-0.9 and +-6.8 units, with busa and busb exchanged
    ideal = model.ideal_cells()
    top = 64 * model.LSB
    for difference in (0.9, -0.9, 6.8, -6.8):
        for gain, offset in ((1.0, 0.0), (1.01, 0.3), (0.99, -0.3)):
            i_b = top + difference * model.CDAC_UNIT
            lines.append(search_line(-1, 19, 0, 0, top, i_b, ideal.cdac, gain,
                                     offset * model.CDAC_UNIT)[0])
            lines.append(search_line(-1, 19, 1, 0, i_b, top, ideal.cdac, gain,
                                     offset * model.CDAC_UNIT)[0])

    # out of range both ways, and with an offset at the limit in one search only
    for difference, offset in ((200.0, 0.0), (-200.0, 0.0), (127.2, 0.6), (-127.2, 0.6)):
        lines.append(search_line(-1, 19, 0, 0, top, top + difference * model.CDAC_UNIT,
                                 ideal.cdac, 1.0, offset * model.CDAC_UNIT)[0])

    # random cells, gains and offsets
    for index in range(240):
        base = top if index % 2 else 4 * model.LSB * 2 ** rng.integers(0, 4)
        i_a = base * (1 + 0.02 * rng.standard_normal())
        i_b = i_a + rng.normal(0, 10) * model.CDAC_UNIT
        units = 2.0 ** np.arange(model.CDAC_BITS)
        cdac = model.CDAC_UNIT * units * (1 + 0.02 / np.sqrt(units) * rng.standard_normal(7))
        gain = 1 + 0.03 * rng.uniform(-1, 1)
        offset = rng.uniform(-1, 1) * model.CDAC_UNIT
        slot = int(rng.integers(0, 20))
        lines.append(search_line(-1, slot, int(rng.integers(0, 2)), int(rng.integers(0, 2)),
                                 i_a, i_b, cdac, gain, offset)[0])
    return lines


def word_cases(rng, word_sets):
    """Search words, limit flags, the status and the stored words of each set."""
    sets = []
    for name, error in KNOWN:
        w, _, _ = model.calibrate(model.cells_with_error(name, error), 1.0, KNOWN_OFFSET)
        limits = [abs(int(v)) == 255 for v in w]
        sets.append((w, limits))
    none = [False] * 20
    sets += [(np.zeros(20, dtype=np.int64), none), (np.full(20, -256), none), (np.full(20, 255), none)]
    # the 40-unit rule at its edges, and limits in an L bit, in one cell, in two cells
    for w_u, at in ((80, None), (81, None), (-80, None), (-81, None), (0, 2), (0, 4), (0, 19)):
        w = np.zeros(20, dtype=np.int64)
        w[9] = w_u
        limits = [index == at for index in range(20)]
        sets.append((w, limits))
    sets.append((np.zeros(20, dtype=np.int64), [index in (7, 15) for index in range(20)]))
    for index in range(150):
        if index % 3 == 1:
            w = np.clip(np.round(rng.normal(0, 12, 20)), -256, 255).astype(np.int64)
        elif index % 3 == 2:
            # a few cells out of the rule, some with a search at the limit
            w = np.clip(np.round(rng.normal(0, 60, 20)), -256, 255).astype(np.int64)
            w[:4] = np.clip(np.round(rng.normal(0, 4, 4)), -256, 255)
        else:
            w = rng.integers(-256, 256, 20)
        sets.append((w, list(rng.random(20) < 0.04)))
    lines = []
    for w, limits in sets:
        replaced, fail = model.repair_status(w, limits)
        words = model.stored_words(w, replaced)
        lines.append(" ".join(str(int(value)) for value in [*w, *limits, replaced, fail, *words]))

    # calibrated sets for the line cases
    for index in range(14):
        cells = model.random_cells(rng, ratio=0.01 * rng.uniform(-1, 1))
        word_sets.append(model.calibrate(cells, 1 + 0.02 * rng.uniform(-1, 1),
                                         rng.uniform(-1, 1) * model.CDAC_UNIT)[1])
    return lines


def prefix_limit():
    """The largest unary word whose prefix sums over 15 serving cells fit 16 bits."""
    return ((1 << 15) - 1) // model.SERVING_CELLS


def line_cases(rng, word_sets):
    # Full-range words clip the correction both ways. The unary words stay within
    # +-2184, so that every prefix sum fits the controller's 16 bits.
    unary_limit = prefix_limit()
    for index in range(4):
        word_sets.append(np.concatenate([rng.integers(-(1 << 15), 1 << 15, 4),
                                         rng.integers(-unary_limit, unary_limit + 1, 16)]))
    word_sets.append(np.array([-(1 << 15)] * 4 + [-unary_limit] * 16))
    word_sets.append(np.array([(1 << 15) - 1] * 4 + [unary_limit] * 16))

    lines = []

    def add(set_index, code, cal, cell, cdac_a, cdac_b, replaced):
        words = word_sets[set_index]
        selected = model.select_lines(code, words, bool(cal), cell, cdac_a, cdac_b, replaced)
        correction = model.correction_word(code, words, replaced)
        lines.append(f"{set_index} {code:03x} {cal} {cell:02x} {cdac_a:02x} {cdac_b:02x} {replaced:02d} "
                     f"{correction:02x} {model.pack_lines(selected):018x}")

    # each set with no cell replaced, the end cells and one more
    fixed_codes = [0, 1, 63, 64, 65, 511, 512, 960, 1022, 1023]
    for set_index in range(len(word_sets)):
        for replaced in (0, 1, 16, int(rng.integers(2, 16))):
            for code in fixed_codes + [int(code) for code in rng.integers(0, 1024, 6)]:
                add(set_index, code, 0, 0, 0, 0, replaced)

    patterns = [(0, 0), (0x7F, 0), (0, 0x7F), (0x7F, 0x7F), (0x55, 0x2A), (0x2A, 0x55)]
    for cell in range(32):
        for cdac_a, cdac_b in patterns:
            add(0, int(rng.integers(0, 1024)), 1, cell, cdac_a, cdac_b, int(rng.integers(0, 17)))
    for index in range(64):
        add(int(rng.integers(0, len(word_sets))), int(rng.integers(0, 1024)), 1,
            int(rng.integers(0, 20)), int(rng.integers(0, 128)), int(rng.integers(0, 128)),
            int(rng.integers(0, 17)))
    return lines


def write_cases(folder):
    """Bench vectors. Every text file starts with its case count."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rng = np.random.default_rng(SEED)
    word_sets = []
    search = search_cases(rng, word_sets)
    words = word_cases(rng, word_sets)
    lines = line_cases(rng, word_sets)
    (folder / "rtl_search.txt").write_text("\n".join([str(len(search))] + search) + "\n")
    (folder / "rtl_words.txt").write_text("\n".join([str(len(words))] + words) + "\n")
    (folder / "rtl_lines.txt").write_text(
        "\n".join([f"{len(lines)} {len(word_sets)}"] + lines) + "\n")
    model.write_words_hex(folder / "rtl_stored_words.hex", np.array(word_sets))


# Icarus

def require(tool):
    path = shutil.which(tool)
    if path is None:
        pytest.fail(f"{tool} is not installed, so the controller bench cannot run")
    return path


def run_bench(cases, work, sources=RTL):
    require("iverilog")
    require("vvp")
    binary = Path(work) / "bench.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "scitrim_bench", "-o", str(binary), *map(str, sources),
                               str(BENCH)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(binary), f"+cases={cases}/"], capture_output=True,
                         text=True, timeout=600)
    output = ran.stdout + ran.stderr
    figures = dict(re.findall(r"^(\w+) = (\d+)$", output, re.M))
    assert {"checks", "failures", "unknown_outputs"} <= figures.keys(), output[-3000:]
    return {name: int(value) for name, value in figures.items()}, output


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return run_bench(CASES, tmp_path_factory.mktemp("bench"))


def test_cases_are_current(tmp_path):
    write_cases(tmp_path)
    for name in CASE_FILES:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), \
            f"{name} is stale, rerun python3 tests/test_rtl.py"


def test_rtl_matches_model(bench):
    figures, output = bench
    assert figures["failures"] == 0, output[-5000:]
    assert figures["checks"] > 20000, output[-2000:]


def test_no_unknown_output_after_reset(bench):
    figures, output = bench
    assert figures["unknown_outputs"] == 0, output[-2000:]


def test_bench_catches_a_wrong_vector(tmp_path):
    for name in CASE_FILES:
        shutil.copy(CASES / name, tmp_path / name)

    # second search case one unit off in w; last normal-mode line case one code off
    search = (tmp_path / "rtl_search.txt").read_text().splitlines()
    fields = search[2].split()
    fields[17] = str(int(fields[17]) + 1)
    search[2] = " ".join(fields)
    (tmp_path / "rtl_search.txt").write_text("\n".join(search) + "\n")

    lines = (tmp_path / "rtl_lines.txt").read_text().splitlines()
    fields = lines[1].split()
    fields[7] = f"{(int(fields[7], 16) + 1) % 128:02x}"
    lines[1] = " ".join(fields)
    (tmp_path / "rtl_lines.txt").write_text("\n".join(lines) + "\n")

    figures, output = run_bench(tmp_path, tmp_path)
    assert figures["failures"] == 2, output[-3000:]


def kit_liberty():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not (Path(pdk) / LIBERTY).is_file():
        pytest.fail("PDK_ROOT does not hold the kit's Liberty, which gives synthesis its clock gate")
    return Path(pdk) / LIBERTY


def test_synthesised_netlist_matches_model(tmp_path):
    """Yosys reads the RTL through slang, with the kit's clock gate from the Liberty, and its
    netlist passes the same bench with the gate's simulation model."""
    require("yosys")
    sources = [path for path in RTL if path != CLOCK_GATE_MODEL]
    netlists = []
    for top in ("scitrim_search", "scitrim_sums", "scitrim_lines"):
        netlist = tmp_path / f"{top}.v"
        script = (f"read_liberty -lib {kit_liberty()}; read_slang {' '.join(map(str, sources))} --top {top}; "
                  f"synth -top {top}; check -assert; write_verilog -noattr {netlist}")
        ran = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                             cwd=tmp_path, timeout=600)
        assert ran.returncode == 0, ran.stdout[-3000:] + ran.stderr[-3000:]
        netlists.append(netlist)
    figures, output = run_bench(CASES, tmp_path, [*netlists, CLOCK_GATE_MODEL])
    assert figures["failures"] == 0 and figures["unknown_outputs"] == 0, output[-5000:]


if __name__ == "__main__":
    write_cases(CASES)

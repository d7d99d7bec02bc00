"""The whole controller against the model in Icarus, through the rtl command bench.

Running this file as a script rewrites tests/cases/rtl_controller.txt."""

import importlib.util
import os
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
CASE_FILE = "rtl_controller.txt"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

# In the bench's order: power-up calibration, test-started calibration, the calibration that a
# rising test interrupts, the one that replaces it, and the one after a reset; then the repair
# cases, each a mismatch sample with defects in LSB, and the status that the model gives it
SAMPLES = [
    {"seed": 31, "ratio": 0.008, "gain": 1.02, "offset": 0.4},
    {"seed": 32, "ratio": -0.006, "gain": 0.985, "offset": -0.3},
    {"seed": 33, "ratio": 0.0, "gain": 1.0, "offset": 0.7},
    {"known": ("u1", 1.0), "gain": 1.0, "offset": 0.2},
    {"seed": 34, "ratio": 0.012, "gain": 1.01, "offset": -0.6},
    {"seed": 41, "defects": {"u1": -64.0}, "status": (1, 0)},
    {"seed": 42, "defects": {"u8": -64.0}, "status": (8, 0)},
    {"seed": 43, "defects": {"u15": 200.0}, "status": (15, 0)},
    {"seed": 44, "defects": {"u16": -64.0}, "status": (16, 0)},
    {"seed": 45, "defects": {"u9": 9.0}, "status": (0, 0)},
    {"seed": 46, "defects": {"u9": -9.0}, "status": (0, 0)},
    {"seed": 47, "defects": {"u11": 11.0}, "status": (11, 0)},
    {"seed": 48, "defects": {"u11": -11.0}, "status": (11, 0)},
    {"seed": 49, "defects": {"u4": -64.0, "u10": -64.0}, "status": (4, 1)},
    {"seed": 50, "defects": {"l0": -1.0}, "status": (1, 1)},
]
REPAIR_SIGMA_UNARY = 0.002
REPAIR_GAIN = 1.01
REPAIR_OFFSET = 0.3


def load_command():
    spec = importlib.util.spec_from_file_location("rtl_command", ROOT / "benches" / "rtl.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Vectors

def sample_cells(sample):
    if "known" in sample:
        return model.cells_with_error(*sample["known"])
    rng = np.random.default_rng(sample["seed"])
    if "defects" not in sample:
        return model.random_cells(rng, ratio=sample["ratio"])
    cells = model.random_cells(rng, sigma_unary=REPAIR_SIGMA_UNARY)
    for name, error in sample["defects"].items():
        index = int(name[1:])
        if name[0] == "u":
            cells.unary[index - 1] += error * model.LSB
        else:
            cells.lbits[index] += error * model.LSB
    return cells


def sample_gain_offset(sample):
    if "defects" in sample:
        return REPAIR_GAIN, REPAIR_OFFSET * model.CDAC_UNIT
    return sample["gain"], sample["offset"] * model.CDAC_UNIT


def sample_lines(sample):
    cells = sample_cells(sample)
    gain, offset = sample_gain_offset(sample)
    halves = [[], []]
    w = []
    at_limit = []
    for i_a, i_b in model.search_pairs(cells):
        d1, d2, word = model.swapped_search(i_a, i_b, cells.cdac, gain, offset)
        halves[0].append(int(2 * d1))
        halves[1].append(int(2 * d2))
        w.append(word)
        at_limit.append(int(model.search_at_limit(d1) or model.search_at_limit(d2)))
    w = np.array(w, dtype=np.int64)
    replaced, fail = model.repair_status(w, at_limit)
    words = model.stored_words(w, replaced)
    currents = [*cells.unary, *cells.lbits, cells.dummy, *cells.cdac, gain, offset]
    lines = [" ".join(repr(float(value)) for value in currents)]
    lines += [" ".join(str(int(value)) for value in row) for row in (w, *halves, words)]
    lines.append(f"{replaced} {fail}")
    for code in range(model.CODES):
        selected = model.pack_lines(model.select_lines(code, words, replaced=replaced))
        lines.append(f"{model.correction_word(code, words, replaced):02x} {selected:018x}")
    return lines


def write_cases(folder):
    """The sample count, then for each sample its currents with gain and offset, the search words
    w, d1 and d2 (half units), the stored words, the status (replaced, fail), and the correction
    and lines of every code."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [str(len(SAMPLES))]
    for sample in SAMPLES:
        lines += sample_lines(sample)
    (folder / CASE_FILE).write_text("\n".join(lines) + "\n")


def test_cases_are_current(tmp_path):
    write_cases(tmp_path)
    assert (tmp_path / CASE_FILE).read_text() == (CASES / CASE_FILE).read_text(), \
        f"{CASE_FILE} is stale, rerun python3 tests/test_controller.py"


def test_known_sample_stores_a_negative_word_for_the_high_cell():
    cells = sample_cells(SAMPLES[3])
    w, words, status = model.calibrate(cells, 1.0, SAMPLES[3]["offset"] * model.CDAC_UNIT)
    assert w[4] == -8 and words[4] == -30 and status == (0, 0)
    assert model.correction_word(64, words) == 60


@pytest.mark.parametrize("sample", [sample for sample in SAMPLES if "status" in sample],
                         ids=lambda sample: "_".join(f"{name}{error:+g}" for name, error in
                                                     sample["defects"].items()))
def test_repair_samples_have_their_status(sample):
    cells = sample_cells(sample)
    w, words, status = model.calibrate(cells, *sample_gain_offset(sample))
    assert status == sample["status"]
    calibrated = model.inl_dnl(model.output_currents(cells, words, replaced=status[0]))
    if not status[1]:
        assert calibrated[0] < 0.75 and calibrated[1] < 0.5
    if "u9" in sample["defects"]:
        # the cell 9 LSB off stays and its word carries it
        assert abs(words[model.WORD_NAMES.index("u9")]) > 250


# Parsing of the command bench

BENCH_OUTPUT = """calibrations = 6
checks = 90210
failures = 0
"""
RESET_OUTPUT = """samples = 40
unknown_outputs = 0
"""


def test_parse_known_answer():
    command = load_command()
    assert command.figures(BENCH_OUTPUT, RESET_OUTPUT) == {"failures": 0, "unknown_outputs": 0}
    failing = BENCH_OUTPUT.replace("failures = 0", "failures = 7")
    unknown = RESET_OUTPUT.replace("unknown_outputs = 0", "unknown_outputs = 3")
    assert command.figures(failing, unknown) == {"failures": 7, "unknown_outputs": 3}


@pytest.mark.parametrize("bench, reset", [
    (BENCH_OUTPUT.replace("failures = 0\n", ""), RESET_OUTPUT),
    (BENCH_OUTPUT, RESET_OUTPUT.replace("unknown_outputs = 0", "unknown_outputs = x")),
    (BENCH_OUTPUT.replace("failures = 0", "failures = 0 1"), RESET_OUTPUT),
    (BENCH_OUTPUT + "failures = 0\n", RESET_OUTPUT),
    (BENCH_OUTPUT.replace("checks = 90210", "checks = 0"), RESET_OUTPUT),
    (BENCH_OUTPUT, RESET_OUTPUT.replace("samples = 40", "samples = 0")),
    (BENCH_OUTPUT, ""),
    ("", RESET_OUTPUT),
])
def test_parse_rejects_garbled_or_missing_lines(bench, reset):
    command = load_command()
    with pytest.raises(SystemExit):
        command.figures(bench, reset)


# Icarus

@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    command = load_command()
    work = tmp_path_factory.mktemp("controller")
    return command.run_benches(CASES, work)


def test_controller_matches_model(benches):
    bench, reset = benches
    figures = load_command().figures(bench, reset)
    assert figures["failures"] == 0, bench[-5000:]
    assert figures["unknown_outputs"] == 0, reset[-3000:]


def test_bench_catches_a_wrong_word(tmp_path):
    shutil.copy(CASES / CASE_FILE, tmp_path / CASE_FILE)
    lines = (tmp_path / CASE_FILE).read_text().splitlines()

    # first sample's stored word of L bit 3 one eighth off
    fields = lines[5].split()
    fields[1] = str(int(fields[1]) + 1)
    lines[5] = " ".join(fields)
    (tmp_path / CASE_FILE).write_text("\n".join(lines) + "\n")
    command = load_command()
    bench, reset = command.run_benches(tmp_path, tmp_path)
    assert command.figures(bench, reset)["failures"] >= 1, bench[-3000:]


def test_synthesised_controller_passes_the_reset_test(tmp_path):
    """Yosys reads the controller through slang, with the kit's clock gate from the Liberty, and its
    netlist leaves no output unknown."""
    assert shutil.which("yosys"), "yosys is missing"
    command = load_command()
    pdk = os.environ.get("PDK_ROOT")
    assert pdk and (Path(pdk) / LIBERTY).is_file(), "PDK_ROOT does not hold the kit's Liberty"
    model = ROOT / "rtl" / "clock_gate_model.sv"
    sources = [path for path in command.RTL if path != model]
    netlist = tmp_path / "scitrim_controller.v"
    script = (f"read_liberty -lib {Path(pdk) / LIBERTY}; read_slang {' '.join(map(str, sources))} "
              f"--top scitrim_controller; synth -flatten -top scitrim_controller; check -assert; "
              f"write_verilog -noattr {netlist}")
    ran = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, cwd=tmp_path,
                         env=dict(os.environ, TMPDIR="/tmp"))
    assert ran.returncode == 0, ran.stdout[-3000:] + ran.stderr[-3000:]
    binary = tmp_path / "reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "controller_reset_bench", "-o", str(binary),
                               str(netlist), str(model), str(command.BENCHES["controller_reset_bench"])],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    output = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True).stdout
    reset = command.counts(output, ("samples", "unknown_outputs"), "reset test")
    assert reset["samples"] > 50 and reset["unknown_outputs"] == 0, output[-3000:]


if __name__ == "__main__":
    write_cases(CASES)

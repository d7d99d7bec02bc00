"""CI cost table: the CPU figures it reads from a run's logs."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import cost  # noqa: E402


def test_part_cpu_reads_the_childrens_line(tmp_path):
    path = tmp_path / "tests.cpu"
    path.write_text("0m1.000s 0m0.500s\n2m3.500s 0m10.250s\n")
    assert cost.part_cpu(path) == pytest.approx(133.75)


@pytest.mark.parametrize("text", ["", "0m1s 0m0s\n", "0m1s 0m0s\n12 s 3 s\n", "0m1s 0m0s\n1m2s\n"])
def test_part_cpu_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "tests.cpu"
    path.write_text(text)
    with pytest.raises(ValueError):
        cost.part_cpu(path)


def test_part_cpu_needs_its_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        cost.part_cpu(tmp_path / "missing.cpu")


def test_deck_and_flow_lines():
    log = "cost of deck sweep: 312.5 s CPU\nsearch word u1 = 4\ncost of deck led: 20.0 s CPU\n"
    assert cost.deck_costs(log) == [("sweep", 312.5), ("led", 20.0)]
    flow = ("Elapsed time: 0:04.12[h:]min:sec. CPU time: user 3.95 sys 0.05 (99%). Peak memory: 1KB.\n"
            "Elapsed time: 1:00.00[h:]min:sec. CPU time: user 100.00 sys 20.00 (99%). Peak memory: 1KB.\n")
    assert cost.flow_cpu(flow) == pytest.approx(124.0)


def test_run_kind_tells_a_fault_run_from_the_bench():
    assert cost.run_kind("build/signoff/scitrim/spec/linearity/tt_sample_1/command.log") == ("linearity", False)
    assert cost.run_kind("build/signoff/scitrim/fault/vbq/spec/cells/tt_sample_1/command.log") == ("cells", True)
    with pytest.raises(ValueError):
        cost.run_kind("build/signoff/scitrim/linearity/command.log")

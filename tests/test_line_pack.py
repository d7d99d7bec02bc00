"""The bench's line packing puts every select line where the analog top expects it."""

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import spicedeck  # noqa: E402


def test_every_line_lands_on_its_port(tmp_path):
    assert shutil.which("iverilog"), "iverilog is missing"
    binary = tmp_path / "pack.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "benches/line_pack.sv"),
                    str(ROOT / "tests/rtl/line_pack_bench.sv")], check=True)
    output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    seen = {}
    for row in output.split("\n"):
        words = row.split()
        if len(words) == 2 and len(words[1]) == 70:
            assert words[1].count("1") == 1, f"{words[0]} reaches {words[1].count('1')} lines"
            seen[words[0]] = words[1].index("1")
    assert len(seen) == len(spicedeck.LINES) == 70
    for position, name in enumerate(spicedeck.LINES):
        assert seen[name] == position, f"{name} lands on port {seen[name]}, not {position}"


def test_benches_and_model_name_the_lines_alike():
    sys.path.insert(0, str(ROOT))
    from model import scitrim_model
    assert list(scitrim_model.LINE_NAMES) == spicedeck.LINES

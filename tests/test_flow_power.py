"""Known answers for reading the routed controller's power."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import controller_power  # noqa: E402

REPORT = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             2.10e-06   1.00e-07   1.00e-09   2.20e-06  50.0%
Combinational          1.00e-06   1.10e-06   2.00e-09   2.20e-06  50.0%
----------------------------------------------------------------
Total                  3.10e-06   1.20e-06   3.00e-09   4.40e-06 100.0%
"""


def test_total_column_read():
    assert controller_power.total_watts(REPORT) == pytest.approx(4.4e-6)


def test_leakage_column_not_taken():
    assert controller_power.total_watts(REPORT) != pytest.approx(3.0e-9)


@pytest.mark.parametrize("log", [
    "",
    REPORT.replace("4.40e-06", "nan"),
    REPORT.replace("4.40e-06", "abc"),
    "Error: no liberty\n" + REPORT,
    REPORT.replace("Total                  3.10e-06", "Sum                    3.10e-06"),
])
def test_missing_or_garbled_power_fails(log):
    with pytest.raises(SystemExit):
        controller_power.total_watts(log)

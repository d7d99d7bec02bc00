"""Known answers for the controller's power: reading OpenSTA's report, and the synthesis and power run on
small designs whose clock power the kit's Liberty gives."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import controller_power  # noqa: E402

REPORT = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             2.10e-06   1.00e-07   1.00e-09   2.20e-06  50.0%
Combinational          1.00e-06   1.10e-06   2.00e-09   2.20e-06  50.0%
----------------------------------------------------------------
Total                  3.10e-06   1.20e-06   3.00e-09   4.40e-06 100.0%
"""

STAT = """=== flops ===

        Number of wires:                 12
        Number of cells:                 34
"""

STAT_NEW = """=== flops ===

       12 wires
       34 1.00E+03 cells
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


def test_cell_count_read():
    assert controller_power.cell_count(STAT_NEW) == 34


@pytest.mark.parametrize("stat", ["", STAT, STAT_NEW.replace("34 1.00E+03 cells", "many cells")])
def test_missing_cell_count_fails(stat):
    with pytest.raises(SystemExit):
        controller_power.cell_count(stat)


def test_synthesis_leaves_out_the_clock_gate_model():
    sources = controller_power.synthesis_sources()
    names = [path.name for path in sources]
    assert "clock_gate_model.sv" not in names
    assert "scitrim_controller.sv" in names and "scitrim_clock_gate.sv" in names


# 16 flip-flops on a clock, held still; the same 16 behind a closed clock gate
FLOPS = """module flops (input logic clk, input logic rst_n, input logic [15:0] d, output logic [15:0] q);
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) q <= '0;
    else        q <= d;
endmodule
"""

GATED = """module gated_flops (input logic clk, input logic rst_n, input logic enable, input logic [15:0] d,
                    output logic [15:0] q);
  logic gated;
  scitrim_clock_gate gate (.clk, .enable, .gated);
  always_ff @(posedge gated or negedge rst_n)
    if (!rst_n) q <= '0;
    else        q <= d;
endmodule
"""

SDC = """create_clock -name clk -period 1000 [get_ports clk]
set_input_delay 0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
"""

# A dfrtp_1 clock pin takes about 0.041 pJ a cycle at tt, 22.8 nA at 1 MHz and 1.8 V.
FLOP_NA = 22.8


def microamps(tmp_path, source, top, extra=()):
    path = tmp_path / f"{top}.sv"
    path.write_text(source)
    sdc = tmp_path / "clock.sdc"
    sdc.write_text(SDC)
    netlist, cells = controller_power.synthesise(tmp_path, [*extra, path], top)
    watts = controller_power.synthesised_watts(netlist, tmp_path, top, sdc, ["rst_n"])
    return watts / controller_power.VOLTS * 1e6, cells


def test_free_flops_draw_their_clock_pins(tmp_path):
    current, cells = microamps(tmp_path, FLOPS, "flops")
    assert cells == 16
    assert current == pytest.approx(16 * FLOP_NA * 1e-3, rel=0.3)


def test_gated_flops_draw_the_gate_alone(tmp_path):
    gate = ROOT / "rtl" / "scitrim_clock_gate.sv"
    current, cells = microamps(tmp_path, GATED, "gated_flops", [gate])
    assert cells == 17
    # enable held low: only the gate's own clock pin, about one flop's
    assert 0.3 * FLOP_NA * 1e-3 < current < 2 * FLOP_NA * 1e-3

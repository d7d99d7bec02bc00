"""The controller's supply current for the supply row: its own Yosys synthesis to the kit's cells, without
clock tree, then OpenSTA power at tt with the code held."""

import os
import re
import sys
from pathlib import Path

import flow

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"
VOLTS = 1.8
# simulation stand-in for the kit's clock gate, which synthesis takes from the Liberty
SIMULATION_ONLY = "clock_gate_model.sv"

SYNTH = """read_liberty -lib {liberty}
read_slang {sources} --top {top}
synth -flatten -top {top}
dfflibmap -liberty {liberty}
abc -liberty {liberty}
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
tee -o {stat} stat -liberty {liberty}
write_verilog -noattr -noexpr {netlist}
"""

# The clock from the flow's SDC at 1 MHz, and every input held still at its level: reset released and
# the full-scale code, test, sclk and cmp low. OpenSTA takes a held input as high half the time unless
# told its level, and so would open the clock gates half the time.
HELD_HIGH = ["rst_n", "code*"]

STA = """read_liberty {liberty}
read_verilog {netlist}
link_design {top}
{parasitics}source {sdc}
{clock}set_power_activity -input -activity 0 -duty 0
{held}report_power -digits 6
"""


def power_script(liberty, netlist, top, sdc, held_high, spef=None):
    """OpenSTA's power script; with spef the clock is propagated through the routed tree."""
    held = "".join(f"set_power_activity -input_ports [get_ports {{{name}}}] -activity 0 -duty 1\n"
                   for name in held_high)
    return STA.format(liberty=liberty, netlist=netlist, top=top, sdc=sdc, held=held,
                      parasitics=f"read_spef {spef}\n" if spef else "",
                      clock="set_propagated_clock [all_clocks]\n" if spef else "") + "exit\n"


def synthesis_sources(root=ROOT):
    sources = sorted(path for path in (Path(root) / "rtl").glob("*.sv") if path.name != SIMULATION_ONLY)
    if not sources:
        raise SystemExit(f"no RTL under {root}/rtl")
    return sources


def total_watts(log):
    """Total power in W from report_power's Total row (internal, switching, leakage, total)."""
    if re.search(r"(?m)^Error", log):
        raise SystemExit("OpenSTA reported an error")
    match = re.search(r"(?m)^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", log)
    if not match:
        raise SystemExit("OpenSTA gave no total power")
    try:
        watts = float(match[4])
    except ValueError:
        raise SystemExit(f"OpenSTA's total power {match[4]!r} is not a number") from None
    if not watts > 0:
        raise SystemExit(f"OpenSTA's total power is {match[4]}")
    return watts


def cell_count(stat):
    """Cells of the top in Yosys's stat report."""
    counts = re.findall(r"(?m)^\s+(\d+)\s+(?:\S+\s+)?cells\s*$", stat)
    if not counts:
        raise SystemExit("Yosys's stat gives no cell count")
    return int(counts[-1])


def synthesise(folder, sources=None, top=flow.TOP):
    """The controller, or another top, mapped to the kit's high-density cells; returns the netlist and
    its cell count."""
    pdk = flow.environment("PDK_ROOT")
    netlist = folder / "controller_synthesised.v"
    stat = folder / "controller_synthesised.stat"
    script = folder / "controller_synth.ys"
    script.write_text(SYNTH.format(liberty=pdk / flow.LIBRARY / LIBERTY, top=top, netlist=netlist, stat=stat,
                                   sources=" ".join(str(path) for path in sources or synthesis_sources())))
    flow.run_logged(["yosys", "-q", "-s", str(script)], folder, "controller_synth.log",
                    env=dict(os.environ, TMPDIR="/tmp"))
    if not netlist.is_file() or not stat.is_file():
        raise SystemExit(f"Yosys wrote no netlist or stat in {folder}")
    return netlist, cell_count(stat.read_text())


def synthesised_watts(netlist, folder, top=flow.TOP, sdc=flow.SDC, held_high=HELD_HIGH):
    pdk = flow.environment("PDK_ROOT")
    script = folder / "controller_power.tcl"
    script.write_text(power_script(pdk / flow.LIBRARY / LIBERTY, netlist, top, sdc, held_high))
    return total_watts(flow.run_logged(["sta", "-no_init", "-exit", str(script)], folder, "controller_power.log"))


def routed_watts(results, folder):
    """The routed controller's power, its clock tree and wires included, from the flow's results."""
    pdk = flow.environment("PDK_ROOT")
    script = folder / "routed_power.tcl"
    script.write_text(power_script(pdk / flow.LIBRARY / LIBERTY, results / "6_final.v", flow.TOP, flow.SDC,
                                   HELD_HIGH, results / "6_final.spef"))
    return total_watts(flow.run_logged(["sta", "-no_init", "-exit", str(script)], folder, "routed_power.log"))


def controller_microamps(folder):
    """Supply current of the synthesised controller, without clock tree, at 1 MHz with the code held."""
    folder = Path(folder).resolve()
    netlist, cells = synthesise(folder)
    print(f"controller synthesised to {cells} cells, without clock tree")
    return synthesised_watts(netlist, folder) / VOLTS * 1e6


if __name__ == "__main__":
    print(f"controller_synthesised_ua = "
          f"{controller_microamps(Path(os.environ.get('SIGNOFF_DIR') or Path.cwd())):.6g}")

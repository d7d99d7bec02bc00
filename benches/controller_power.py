"""The controller's supply current: Yosys to the kit's standard cells, then OpenSTA power at tt."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
VOLTS = 1.8
PERIOD_NS = 1000.0

STA = """read_liberty {liberty}
read_verilog {netlist}
link_design {top}
create_clock -name clk -period {period} [get_ports clk]
set_power_activity -input -activity 0
report_power -digits 6
"""


def synthesise(top, folder):
    netlist = folder / f"{top}.netlist.v"
    sources = " ".join(str(path) for path in sorted((ROOT / "rtl").glob("*.sv")))
    script = (f"read_slang {sources} --top {top}; synth -flatten -top {top}; "
              f"dfflibmap -liberty {LIBERTY}; abc -liberty {LIBERTY}; opt_clean; "
              f"setundef -zero; hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; "
              f"write_verilog -noattr {netlist}")
    done = subprocess.run(["yosys", "-q", "-p", script], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, TMPDIR="/tmp"))
    (folder / f"{top}.yosys.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not netlist.exists():
        raise SystemExit(f"yosys failed on {top}; see {folder / (top + '.yosys.log')}")
    return netlist


def power_watts(top, folder):
    netlist = synthesise(top, folder)
    script = folder / f"{top}.power.tcl"
    script.write_text(STA.format(liberty=LIBERTY, netlist=netlist, top=top, period=PERIOD_NS) + "exit\n")
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{top}.power.log").write_text(log)
    match = re.search(r"(?m)^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", log)
    if done.returncode != 0 or not match or re.search(r"(?m)^Error", log):
        raise SystemExit(f"OpenSTA gave no total power for {top}; see {folder / (top + '.power.log')}")
    return float(match[4])


def controller_microamps(tops, folder):
    return sum(power_watts(top, Path(folder)) for top in tops) / VOLTS * 1e6


if __name__ == "__main__":
    print(f"controller_ua = {controller_microamps(sys.argv[1:], Path.cwd()):.6g}")

"""The controller's supply current: OpenSTA power at tt on the controller routed by the flow bench's script."""

import os
import re
import sys
from pathlib import Path

import flow

LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"
VOLTS = 1.8

# the clock comes from the flow's SDC at 1 MHz; inputs held still
STA = """read_liberty {liberty}
read_verilog {netlist}
link_design {top}
read_spef {spef}
source {sdc}
set_propagated_clock [all_clocks]
set_power_activity -input -activity 0
report_power -digits 6
"""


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


def routed_watts(results, folder):
    pdk = flow.environment("PDK_ROOT")
    script = folder / "power.tcl"
    script.write_text(STA.format(liberty=pdk / flow.LIBRARY / LIBERTY, netlist=results / "6_final.v", top=flow.TOP,
                                 spef=results / "6_final.spef", sdc=flow.SDC) + "exit\n")
    return total_watts(flow.run_logged(["sta", "-no_init", "-exit", str(script)], folder, "power.log"))


def controller_microamps(folder):
    """The routed controller's supply current, from the flow that this sign-off run shares."""
    folder = Path(folder).resolve()
    return routed_watts(flow.shared_flow(folder), folder) / VOLTS * 1e6


if __name__ == "__main__":
    print(f"controller_ua = {controller_microamps(Path(os.environ.get('SIGNOFF_DIR') or Path.cwd())):.6g}")

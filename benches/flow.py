"""Flow bench: the controller through the kit's stock OpenROAD flow, then OpenSTA one corner at a time."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
TOP = "scitrim_controller"
PLATFORM = "sky130hd"
LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
# the Liberty of CORNERS in flow/config.mk
CORNERS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}

STA = """read_liberty {liberty}
read_verilog {netlist}
link_design {top}
read_spef {spef}
source {sdc}
set_propagated_clock [all_clocks]
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
puts "== setup"
report_worst_slack -max -digits 4
puts "== hold"
report_worst_slack -min -digits 4
"""

CHECKS = """read_db {odb}
puts "== antenna"
puts "antenna nets = [check_antennas -report_file {report}]"
puts "== cells"
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set cells 0
set taps 0
set area 0.0
foreach inst [$block getInsts] {{
  set master [$inst getMaster]
  if {{[string match "*__fill_*" [$master getName]]}} continue
  incr cells
  if {{[string match "*__tapvpwrvgnd_*" [$master getName]]}} {{ incr taps }}
  set area [expr {{$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}}]
}}
set die [$block getDieArea]
puts "cells = $cells"
puts "taps = $taps"
puts "cell area = $area"
puts "die area = [expr {{double([$die dx]) * [$die dy] / $dbu / $dbu}}]"
"""


class FlowError(SystemExit):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_dir():
        raise FlowError(f"{name} is unset or not a folder")
    return Path(value)


def run_logged(command, folder, log, env=None):
    done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=env)
    (folder / log).write_text(done.stdout)
    if done.returncode != 0:
        raise FlowError(f"{command[0]} failed with exit code {done.returncode}; see {folder / log}")
    return done.stdout


def stage_folder(work, kind):
    return Path(work) / kind / PLATFORM / TOP / "base"


def flow_environment(given):
    """The flow's environment, without the make flags of a make that started the bench.

    Under the project's make -j the jobserver flags reached the flow's own make, which then ran its
    stages side by side and stopped on a missing floorplan file."""
    env = {name: value for name, value in given.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env["TMPDIR"] = "/tmp"
    return env


def run_flow(folder):
    """Runs the flow with folder as its work area and returns its results folder."""
    flow_home = environment("FLOW_HOME")
    environment("PDK_ROOT")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    run_logged(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}"],
               folder, "flow.log", env=flow_environment(os.environ))
    results = stage_folder(folder, "results")
    for name in ("6_final.odb", "6_final.v", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {name} in {results}")
    return results


def section_number(log, heading, pattern):
    """The first number after a '== heading' line that matches pattern."""
    part = re.search(rf"(?ms)^== {heading}\n(.*?)(?=^== |\Z)", log)
    if not part:
        raise FlowError(f"no {heading} section")
    match = re.search(pattern, part[1])
    if not match:
        raise FlowError(f"no figure in the {heading} section")
    try:
        value = float(match[1])
    except ValueError:
        raise FlowError(f"{heading} figure {match[1]!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{heading} figure is {match[1]}")
    return value


def worst_slacks(log):
    """Setup and hold slack in ns from an OpenSTA log of the STA script."""
    if re.search(r"(?m)^Error", log):
        raise FlowError("OpenSTA reported an error")
    return {check: section_number(log, check, rf"(?m)^worst slack {kind} (\S+)\s*$")
            for check, kind in (("setup", "max"), ("hold", "min"))}


def worst_slack(slacks):
    return min(min(pair.values()) for pair in slacks.values())


def antenna_nets(log):
    return int(section_number(log, "antenna", r"(?m)^antenna nets = (\d+)\s*$"))


def cell_figures(log):
    """Routed cells (well taps included, fill left out), taps, cell area and die area in um2."""
    figures = {name: section_number(log, "cells", rf"(?m)^{label} = (\S+)\s*$")
               for name, label in (("cells", "cells"), ("taps", "taps"), ("cell_area_um2", "cell area"),
                                   ("die_area_um2", "die area"))}
    if not 0 < figures["taps"] < figures["cells"] or not 0 < figures["cell_area_um2"] < figures["die_area_um2"]:
        raise FlowError(f"implausible cell figures {figures}")
    return figures


def drc_markers(report):
    """Violations in detailed_route's DRC report: one 'violation type' line each, an empty file for none."""
    count = 0
    for line in report.splitlines():
        if line.strip() and not line.startswith((" ", "\t", "violation type")):
            raise FlowError(f"unexpected line in the DRC report: {line!r}")
        count += line.startswith("violation type")
    return count


def final_route_violations(log):
    """The detailed router's count after its last iteration."""
    counts = re.findall(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("the route log gives no violation count")
    return int(counts[-1])


def corner_slacks(results, folder):
    pdk = environment("PDK_ROOT")
    slacks = {}
    for corner, liberty in CORNERS.items():
        script = folder / f"sta_{corner}.tcl"
        script.write_text(STA.format(liberty=pdk / LIBRARY / liberty, netlist=results / "6_final.v", top=TOP,
                                     spef=results / "6_final.spef", sdc=SDC) + "exit\n")
        log = run_logged(["sta", "-no_init", "-exit", str(script)], folder, f"sta_{corner}.log")
        slacks[corner] = worst_slacks(log)
    return slacks


def violations(results, folder):
    work = results.parents[3]
    drc_report = stage_folder(work, "reports") / "5_route_drc.rpt"
    route_log = stage_folder(work, "logs") / "5_2_route.log"
    for path in (drc_report, route_log):
        if not path.is_file():
            raise FlowError(f"the flow wrote no {path}")
    drc = max(drc_markers(drc_report.read_text()), final_route_violations(route_log.read_text()))
    script = folder / "checks.tcl"
    script.write_text(CHECKS.format(odb=results / "6_final.odb", report=folder / "antenna.rpt") + "exit\n")
    log = run_logged(["openroad", "-no_init", "-no_splash", "-exit", str(script)], folder, "checks.log")
    return drc, antenna_nets(log)


def routed_figures(results, folder):
    """Cells and area from the checks' log, and the routed controller's current at tt with the code held."""
    import controller_power

    figures = cell_figures((folder / "checks.log").read_text())
    figures["routed_controller_ua"] = controller_power.routed_watts(results, folder) / controller_power.VOLTS * 1e6
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or Path.cwd()).resolve()
    results = run_flow(folder / "orfs")
    slacks = corner_slacks(results, folder)
    for corner, pair in slacks.items():
        print(f"{corner} setup slack {pair['setup']:.4f} ns, hold slack {pair['hold']:.4f} ns")
    drc, antenna = violations(results, folder)
    print(f"routing DRC violations {drc}, antenna nets {antenna}")
    print(f"slack_ns = {worst_slack(slacks):.6g}")
    print(f"violations = {drc + antenna}")
    # beside the rows: the routed controller's cells, area and current with the code held
    for name, value in routed_figures(results, folder).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())

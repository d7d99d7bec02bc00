"""Known answers for the flow bench's report parsing."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402


def sta_log(setup, hold):
    return (f"Startpoint: a\nslack (MET)\n== setup\nworst slack max {setup}\n== hold\nworst slack min {hold}\n")


def test_setup_and_hold_read_apart():
    assert flow.worst_slacks(sta_log("812.3456", "0.1234")) == {"setup": 812.3456, "hold": 0.1234}


def test_negative_hold_keeps_its_sign():
    assert flow.worst_slacks(sta_log("5.0", "-0.0500"))["hold"] == -0.05


@pytest.mark.parametrize("pair", [(0.2, 0.7), (0.7, 0.2)])
def test_worst_of_unequal_corners(pair):
    slow, fast = pair
    slacks = {"slow": {"setup": 900.0, "hold": slow}, "fast": {"setup": 950.0, "hold": fast}}
    assert flow.worst_slack(slacks) == 0.2


@pytest.mark.parametrize("pair", [(-1.5, 0.3), (0.3, -1.5)])
def test_worst_of_setup_and_hold(pair):
    setup, hold = pair
    assert flow.worst_slack({"slow": {"setup": setup, "hold": hold}}) == -1.5


@pytest.mark.parametrize("log", [
    "",
    "== setup\nworst slack max 1.0\n",
    "== setup\nworst slack max 1.0\n== hold\nworst slack max 1.0\n",
    "== setup\nworst slack max 1.0\n== hold\nworst slack min abc\n",
    "== setup\nworst slack max INF\n== hold\nworst slack min 0.5\n",
    "Error: spef.spef line 3, syntax error\n" + sta_log("1.0", "1.0"),
])
def test_missing_or_garbled_timing_fails(log):
    with pytest.raises(SystemExit):
        flow.worst_slacks(log)


def test_antenna_count():
    assert flow.antenna_nets("[INFO ANT-0002] Found 3 net violations.\n== antenna\nantenna nets = 3\n") == 3


@pytest.mark.parametrize("log", ["", "== antenna\n", "== antenna\nantenna nets = many\n"])
def test_missing_antenna_count_fails(log):
    with pytest.raises(SystemExit):
        flow.antenna_nets(log)


DRC_REPORT = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net7 PIN/VPWR
\tbbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer met2
"""


def test_drc_markers_counted():
    assert flow.drc_markers(DRC_REPORT) == 2
    assert flow.drc_markers("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(SystemExit):
        flow.drc_markers("Total violations: 5\n")


def test_last_route_iteration_counts():
    log = ("[INFO DRT-0199]   Number of violations = 2456.\n[INFO DRT-0199]   Number of violations = 8.\n"
           "[INFO DRT-0199]   Number of violations = 0.\n")
    assert flow.final_route_violations(log) == 0
    assert flow.final_route_violations(log.replace("= 0.", "= 3.")) == 3


def test_route_log_without_count_fails():
    with pytest.raises(SystemExit):
        flow.final_route_violations("[INFO DRT-0195] Start 1st optimization iteration.\n")


CELLS_LOG = """== antenna
antenna nets = 0
== cells
cells = 2480
taps = 600
cell area = 31040.5
die area = 47961.6
"""


def test_cell_figures_read():
    assert flow.cell_figures(CELLS_LOG) == {"cells": 2480, "taps": 600, "cell_area_um2": 31040.5,
                                            "die_area_um2": 47961.6}


@pytest.mark.parametrize("log", [
    "",
    CELLS_LOG.replace("taps = 600\n", ""),
    CELLS_LOG.replace("cells = 2480", "cells = 500"),
    CELLS_LOG.replace("die area = 47961.6", "die area = 3000"),
    CELLS_LOG.replace("cell area = 31040.5", "cell area = nan"),
])
def test_missing_or_implausible_cell_figures_fail(log):
    with pytest.raises(SystemExit):
        flow.cell_figures(log)


def make_variables(names, env=None):
    """Values of variables in flow/config.mk, as make reads it with the flow's DESIGN_CONFIG."""
    rules = "show:\n" + "".join(f"\t@echo '{name}=$({name})'\n" for name in names)
    done = subprocess.run(["make", "-s", "-f", str(CONFIG), "-f", "-", "show", f"DESIGN_CONFIG={CONFIG}"],
                          input=rules, capture_output=True, text=True, env=env)
    assert done.returncode == 0, done.stderr
    return dict(line.split("=", 1) for line in done.stdout.splitlines())


def test_flow_takes_four_threads_on_any_machine():
    env = {key: value for key, value in os.environ.items() if key != "NUM_CORES"}
    assert make_variables(["NUM_CORES"], env)["NUM_CORES"] == "4"
    assert make_variables(["NUM_CORES"], dict(env, OMP_NUM_THREADS="1"))["NUM_CORES"] == "4"
    assert make_variables(["NUM_CORES"], dict(env, NUM_CORES="2"))["NUM_CORES"] == "2"


def test_flow_takes_the_rtl_without_the_clock_gate_model():
    files = make_variables(["VERILOG_FILES"])["VERILOG_FILES"].split()
    names = [Path(name).name for name in files]
    assert "clock_gate_model.sv" not in names
    assert {"scitrim_controller.sv", "scitrim_clock_gate.sv", "scitrim_sums.sv"} <= set(names)
    assert len(names) == len(list((ROOT / "rtl").glob("*.sv"))) - 1


def test_flow_bench_runs_its_own_flow(tmp_path, monkeypatch):
    runs = []

    def fake_flow(folder):
        runs.append(folder)
        return folder / "results"

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "flow" / "tt"))
    monkeypatch.setattr(flow, "run_flow", fake_flow)
    monkeypatch.setattr(flow, "corner_slacks", lambda results, folder: {"slow": {"setup": 900.0, "hold": 0.2}})
    monkeypatch.setattr(flow, "violations", lambda results, folder: (0, 0))
    monkeypatch.setattr(flow, "routed_figures", lambda results, folder: {"routed_cells": 10})
    flow.main()
    assert runs == [tmp_path / "flow" / "tt" / "orfs"]


def test_flow_environment_drops_an_outer_makes_flags():
    given = {"MAKEFLAGS": " -j8 --jobserver-auth=3,4", "MFLAGS": "-j8", "MAKELEVEL": "1", "PDK_ROOT": "/pdk",
             "TMPDIR": "/elsewhere"}
    env = flow.flow_environment(given)
    assert env == {"PDK_ROOT": "/pdk", "TMPDIR": "/tmp"}
    assert given["MAKEFLAGS"].startswith(" -j8")

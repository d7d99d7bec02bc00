"""Known answers for the flow bench's report parsing."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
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


def test_shared_flow_runs_once_for_both_benches(tmp_path, monkeypatch):
    runs = []

    def fake_flow(folder):
        runs.append(folder)
        return folder / "results"

    monkeypatch.setattr(flow, "run_flow", fake_flow)
    first = flow.shared_flow(tmp_path / "spec" / "flow" / "tt")
    second = flow.shared_flow(tmp_path / "spec" / "convert" / "tt")
    assert runs == [tmp_path / "spec" / "controller_flow" / "orfs"]
    assert first == second == runs[0] / "results"


def test_shared_flow_runs_again_after_a_failure(tmp_path, monkeypatch):
    def failing_flow(folder):
        raise flow.FlowError("make failed")

    monkeypatch.setattr(flow, "run_flow", failing_flow)
    with pytest.raises(SystemExit):
        flow.shared_flow(tmp_path / "spec" / "flow" / "tt")
    monkeypatch.setattr(flow, "run_flow", lambda folder: folder / "results")
    assert flow.shared_flow(tmp_path / "spec" / "convert" / "tt") == tmp_path / "spec" / "controller_flow" / "orfs" / "results"

"""Sequencer flow report parsers."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RUNNER = ROOT / "flow" / "run_flow.py"

spec = importlib.util.spec_from_file_location("run_flow", RUNNER)
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)


def test_route_log_gives_the_last_pass():
    print("reading a route log whose first pass left 6 violations and its last 0", flush=True)
    text = (CASES / "seq_flow_route.log").read_text()
    assert run_flow.parse_route_log(text) == 0
    assert run_flow.parse_route_log(text.replace("Number of violations = 0.",
                                                 "Number of violations = 3.")) == 3


def test_route_log_without_a_count_fails():
    print("reading route logs that are empty or garbled", flush=True)
    with pytest.raises(run_flow.ReportError):
        run_flow.parse_route_log("[INFO DRT-0198] Complete detail routing.\n")
    text = (CASES / "seq_flow_route.log").read_text()
    with pytest.raises(run_flow.ReportError):
        run_flow.parse_route_log(text.replace("Number of violations = 0.",
                                              "Number of violations = many."))


def test_drc_report_entries_are_counted():
    print("counting the entries of a DRC report", flush=True)
    text = ("violation type: Short\n\tsrcs: net5 net7\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"
            "violation type: Metal2.a\n\tsrcs: net5\n")
    assert run_flow.count_drc_report(text) == 2
    assert run_flow.count_drc_report("") == 0


def test_corner_report_gives_both_slacks():
    print("reading the fast-corner report", flush=True)
    text = (CASES / "seq_flow_timing_fast.rpt").read_text()
    assert run_flow.parse_corner_report(text, "fast") == (59.28, 0.1375)


def test_corner_report_of_another_corner_fails():
    print("reading the fast-corner report as the slow one", flush=True)
    text = (CASES / "seq_flow_timing_fast.rpt").read_text()
    with pytest.raises(run_flow.ReportError):
        run_flow.parse_corner_report(text, "slow")


@pytest.mark.parametrize("old, new", [
    ("hold_slack_ns = 0.1375", ""),
    ("setup_slack_ns = 59.2800", ""),
    ("hold_slack_ns = 0.1375", "hold_slack_ns = INF"),
    ("setup_slack_ns = 59.2800", "setup_slack_ns = 1e+30"),
    ("setup_slack_ns = 59.2800", "setup_slack_ns = 100000000.0000"),
    ("hold_slack_ns = 0.1375", "hold_slack_ns = 0.1375\nhold_slack_ns = 0.2"),
    ("corner = fast", ""),
    ("corner = fast", "corner = fast\nWarning: There are 2 unconstrained endpoints."),
])
def test_missing_or_garbled_corner_report_fails(old, new):
    print(f"replacing '{old}' with '{new}'", flush=True)
    text = (CASES / "seq_flow_timing_fast.rpt").read_text()
    assert old in text
    with pytest.raises(run_flow.ReportError):
        run_flow.parse_corner_report(text.replace(old, new), "fast")


def test_worst_is_picked_in_both_orders():
    print("picking the worst of unequal slacks", flush=True)
    assert run_flow.worst({"slow": (1.5, 0.4), "fast": (2.5, 0.1)}) == (1.5, 0.1)
    assert run_flow.worst({"slow": (2.5, 0.1), "fast": (1.5, 0.4)}) == (1.5, 0.1)
    assert run_flow.worst({"slow": (-0.3, 0.2), "fast": (0.3, -0.2)}) == (-0.3, -0.2)


def test_worst_without_a_corner_fails():
    print("picking the worst with the fast corner missing", flush=True)
    with pytest.raises(run_flow.ReportError):
        run_flow.worst({"slow": (1.5, 0.4)})


def test_missing_report_fails(tmp_path):
    print("reading a report that the flow did not write", flush=True)
    with pytest.raises(run_flow.ReportError):
        run_flow.read_report(tmp_path / "5_2_route.log")


def test_runner_fails_without_the_flow(tmp_path):
    print("running the flow script without FLOW_HOME", flush=True)
    result = subprocess.run([sys.executable, str(RUNNER), "--work", str(tmp_path)],
                            capture_output=True, text=True, timeout=120,
                            env={"PATH": "/usr/bin:/bin:/usr/local/bin"})
    assert result.returncode != 0
    assert "route_violations =" not in result.stdout

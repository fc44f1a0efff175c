#!/usr/bin/env python3
"""Sequencer through the stock OpenROAD flow, timed one corner at a time."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CORNERS = ("slow", "fast")
NUM_CORES = 2
FLOW_TIMEOUT_S = 3600
TIMING_TIMEOUT_S = 600
RESULT_NAME = "ihp-sg13g2/cp_seq/base"

ROUTE_LINE = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
FIGURE_LINE = re.compile(r"^(setup_slack_ns|hold_slack_ns) = (-?\d+(?:\.\d+)?)$")
CORNER_LINE = re.compile(r"^corner = (\w+)$")
SETUP_WARNING = re.compile(r"^Warning: There (?:is|are) \d+ ")


class ReportError(Exception):
    pass


def fail(message):
    print(f"run_flow: {message}", file=sys.stderr)
    sys.exit(1)


def parse_route_log(text):
    """Return the violation count of the last detailed-routing pass."""
    counts = []
    for line in text.splitlines():
        if "Number of violations" not in line:
            continue
        match = ROUTE_LINE.match(line.strip())
        if not match:
            raise ReportError(f"unparsed route line: {line}")
        counts.append(int(match.group(1)))
    if not counts:
        raise ReportError("the route log has no violation count")
    return counts[-1]


def count_drc_report(text):
    """Return the number of violations listed in the route DRC report."""
    return sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))


def parse_corner_report(text, corner):
    """Return (setup, hold) slack in ns from one corner's timing report."""
    corners = []
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        if SETUP_WARNING.match(line):
            raise ReportError(f"check_setup at {corner}: {line}")
        if line.startswith("corner ="):
            match = CORNER_LINE.match(line)
            if not match:
                raise ReportError(f"unparsed corner line: {line}")
            corners.append(match.group(1))
        elif line.startswith(("setup_slack_ns", "hold_slack_ns")):
            match = FIGURE_LINE.match(line)
            if not match:
                raise ReportError(f"unparsed slack line: {line}")
            if match.group(1) in figures:
                raise ReportError(f"{match.group(1)} printed twice")
            figures[match.group(1)] = float(match.group(2))
    if corners != [corner]:
        raise ReportError(f"report is for corners {corners}, expected {corner}")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if name not in figures:
            raise ReportError(f"{name} missing from the {corner} report")
        # OpenSTA gives an unconstrained design a slack of 1e30
        if not math.isfinite(figures[name]) or abs(figures[name]) > 1e6:
            raise ReportError(f"{name} = {figures[name]} at {corner}: nothing is constrained")
    return figures["setup_slack_ns"], figures["hold_slack_ns"]


def worst(slacks):
    """Return the worst setup and hold slack over the corners."""
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise ReportError(f"no timing for corners {missing}")
    setup = min(slacks[corner][0] for corner in CORNERS)
    hold = min(slacks[corner][1] for corner in CORNERS)
    return setup, hold


def read_report(path):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def make_command(work, *targets):
    return ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}", *targets]


def flow_environment():
    environment = dict(os.environ)
    environment["SEQUENCER_ROOT"] = str(ROOT)
    return environment


def check_tools():
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found")
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        fail("FLOW_HOME does not hold OpenROAD-flow-scripts")


def run_flow(work):
    """Run the stock flow to the final layout, echoing its stages."""
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    log_path = work / "flow.log"
    print(f"running the flow in {work}", flush=True)
    start = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen(make_command(work, "finish"), stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, env=flow_environment())
        for line in process.stdout:
            log.write(line)
            if line.startswith("Running "):
                print(f"  {line.rstrip()}", flush=True)
        try:
            code = process.wait(timeout=FLOW_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            process.kill()
            fail("the flow timed out")
    minutes = (time.monotonic() - start) / 60
    if code != 0:
        fail(f"the flow exited with {code}, see {log_path}")
    print(f"flow run time: {minutes:.1f} min", flush=True)


def liberty_files(work, corner):
    """Ask the flow which Liberty files it used at one corner."""
    name = f"{corner.upper()}_LIB_FILES"
    result = subprocess.run(make_command(work, f"print-{name}"), capture_output=True, text=True,
                            env=flow_environment(), timeout=120)
    for line in result.stdout.splitlines():
        if line.startswith(f"{name}: "):
            files = line.split(": ", 1)[1].split()
            if files and all(Path(file).is_file() for file in files):
                return files
    fail(f"the flow names no Liberty files for {corner}")


def time_corner(work, results, corner):
    """Time the final layout with one corner loaded and return its report path."""
    report = work / f"timing_{corner}.rpt"
    environment = flow_environment()
    environment.update({
        "SEQUENCER_CORNER": corner,
        "SEQUENCER_LIBERTY": " ".join(liberty_files(work, corner)),
        "SEQUENCER_ODB": str(results / "6_final.odb"),
        "SEQUENCER_SPEF": str(results / "6_final.spef"),
        "SEQUENCER_SDC": str(FLOW / "constraint.sdc"),
    })
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            fail(f"the flow wrote no {name}")
    print(f"timing the {corner} corner", flush=True)
    with open(report, "w") as output:
        try:
            result = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1",
                                     str(FLOW / "corner_timing.tcl")],
                                    stdout=output, stderr=subprocess.STDOUT, env=environment,
                                    timeout=TIMING_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            fail(f"timing at {corner} timed out")
    if result.returncode != 0:
        fail(f"timing at {corner} exited with {result.returncode}, see {report}")
    return report


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    default = os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "flow")
    parser.add_argument("--work", type=Path, default=Path(default),
                        help="run folder (default $SIGNOFF_DIR, else build/flow)")
    arguments = parser.parse_args()
    work = arguments.work.resolve()
    check_tools()
    run_flow(work)

    results = work / "results" / RESULT_NAME
    reports = work / "reports" / RESULT_NAME
    logs = work / "logs" / RESULT_NAME
    try:
        # Count routing violations
        violations = parse_route_log(read_report(logs / "5_2_route.log"))
        listed = count_drc_report(read_report(reports / "5_route_drc.rpt"))
        if listed != violations:
            raise ReportError(f"the route log counts {violations} violations, "
                              f"its DRC report lists {listed}")

        # Time each corner alone
        slacks = {}
        for corner in CORNERS:
            slacks[corner] = parse_corner_report(read_report(time_corner(work, results, corner)),
                                                 corner)
            print(f"{corner}: setup slack {slacks[corner][0]:.4f} ns, "
                  f"hold slack {slacks[corner][1]:.4f} ns", flush=True)
        setup, hold = worst(slacks)
    except ReportError as error:
        fail(str(error))

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Sequencer reset testbench runner."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["tb/timescale.sv", "rtl/cp_seq.sv", "tb/seq_reset.sv"]
CASES = 4 ** 5 * 2 ** 3
CHECKS_PER_CASE = 5
TIMEOUT_S = 300
SUMMARY = re.compile(r"^seq_reset: cases = (\d+) checks = (\d+) unknown = (\d+)$")


def fail(message):
    print(f"run_seq_reset: {message}", file=sys.stderr)
    sys.exit(1)


def build(build_dir):
    """Compile the bench with Icarus and return the vvp file."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        fail("iverilog or vvp not found")
    build_dir.mkdir(parents=True, exist_ok=True)
    output = build_dir / "seq_reset.vvp"
    output.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(output)]
    command += [str(ROOT / source) for source in SOURCES]
    print("building seq_reset", flush=True)
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        fail("iverilog timed out")
    sys.stdout.write(result.stdout)
    sys.stdout.write(result.stderr)
    if result.returncode != 0 or not output.is_file():
        fail(f"iverilog exited with {result.returncode}")
    return output


def parse(lines):
    """Return the unknown-output count from the bench's log lines."""
    summary = None
    done = False
    for line in lines:
        match = SUMMARY.match(line)
        if match:
            if summary is not None:
                raise ValueError("two summary lines")
            summary = tuple(int(group) for group in match.groups())
        elif line.startswith("seq_reset: cases"):
            raise ValueError(f"garbled summary line: {line}")
        if line == "seq_reset: done":
            done = True
    if summary is None or not done:
        raise ValueError("the bench ended without its summary")
    cases, checks, unknown = summary
    if cases != CASES or checks != CASES * CHECKS_PER_CASE:
        raise ValueError(f"{cases} cases and {checks} checks ran, "
                         f"{CASES} and {CASES * CHECKS_PER_CASE} expected")
    return unknown


def run(vvp_file):
    """Run the bench, echo its progress and return the unknown-output count."""
    print("running seq_reset", flush=True)
    process = subprocess.Popen(["vvp", "-n", str(vvp_file)], stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    lines = []
    for line in process.stdout:
        line = line.rstrip("\n")
        print(f"  {line}", flush=True)
        lines.append(line)
    try:
        code = process.wait(timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        process.kill()
        fail("vvp timed out")
    if code != 0:
        fail(f"vvp exited with {code}")
    try:
        return parse(lines)
    except ValueError as error:
        fail(str(error))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "seq")),
                        help="folder for the compiled bench (default $SIGNOFF_DIR, else build/seq)")
    arguments = parser.parse_args()
    unknown = run(build(arguments.build.resolve()))
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()

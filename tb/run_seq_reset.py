#!/usr/bin/env python3
"""Sequencer reset testbench runner."""

import argparse
import os
import re
import sys
from pathlib import Path

import icarus

SOURCES = ["tb/timescale.sv", "rtl/cp_seq.sv", "tb/seq_reset.sv"]
CASES = 4 ** 5 * 2 ** 3
CHECKS_PER_CASE = 5
SUMMARY = re.compile(r"^seq_reset: cases = (\d+) checks = (\d+) unknown = (\d+)$")


def fail(message):
    print(f"run_seq_reset: {message}", file=sys.stderr)
    sys.exit(1)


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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", icarus.ROOT / "build" / "seq")),
                        help="folder for the compiled bench (default $SIGNOFF_DIR, else build/seq)")
    arguments = parser.parse_args()
    try:
        vvp_file = icarus.build("seq_reset", SOURCES, arguments.build.resolve(), ["-Wno-timescale"])
        unknown = parse(icarus.run("seq_reset", vvp_file))
    except (icarus.BenchError, ValueError) as error:
        fail(str(error))
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()

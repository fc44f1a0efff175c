#!/usr/bin/env python3
"""Sequencer testbench runner."""

import argparse
import re
import sys
from pathlib import Path

import icarus

SOURCES = ["tb/timescale.sv", "rtl/cp_seq.sv", "tb/seq_model.sv", "tb/seq_bench.sv"]
MIN_CHECKS = 1000
SUMMARY = re.compile(r"^seq_bench: checks = (\d+) mismatches = (\d+)$")


def fail(message):
    print(f"run_seq_bench: {message}", file=sys.stderr)
    sys.exit(1)


def parse(lines):
    """Return the mismatch count from the bench's log lines."""
    summary = None
    for line in lines:
        match = SUMMARY.match(line)
        if match:
            summary = (int(match.group(1)), int(match.group(2)))
    if summary is None or "seq_bench: done" not in lines:
        raise ValueError("the bench ended without its summary")
    checks, mismatches = summary
    if checks < MIN_CHECKS:
        raise ValueError(f"only {checks} checks ran, at least {MIN_CHECKS} expected")
    return mismatches


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=icarus.ROOT / "build" / "seq",
                        help="folder for the compiled bench")
    arguments = parser.parse_args()
    try:
        lines = icarus.run("seq_bench", icarus.build("seq_bench", SOURCES, arguments.build.resolve()))
        mismatches = parse(lines)
    except (icarus.BenchError, ValueError) as error:
        fail(str(error))
    print(f"failures = {mismatches}")


if __name__ == "__main__":
    main()

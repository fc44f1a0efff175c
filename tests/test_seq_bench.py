"""Sequencer testbench."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "tb" / "run_seq_bench.py"


def test_seq_bench_has_no_failures(tmp_path):
    print("running the sequencer testbench", flush=True)
    result = subprocess.run([sys.executable, str(RUNNER), "--build", str(tmp_path)],
                            capture_output=True, text=True, timeout=600)
    print(result.stdout)
    print(result.stderr)
    assert result.returncode == 0, "the testbench did not build or run"
    lines = [line for line in result.stdout.splitlines() if line.startswith("failures")]
    assert len(lines) == 1, "expected exactly one failures line"
    match = re.fullmatch(r"failures = (\d+)", lines[0])
    assert match, f"garbled line: {lines[0]}"
    assert int(match.group(1)) == 0


def test_parse_needs_the_summary_and_enough_checks():
    sys.path.insert(0, str(ROOT / "tb"))
    import run_seq_bench

    print("parsing summaries of the sequencer testbench", flush=True)
    assert run_seq_bench.parse(["seq_bench: checks = 2000 mismatches = 3", "seq_bench: done"]) == 3
    for lines in ([], ["seq_bench: done"], ["seq_bench: checks = 2000 mismatches = 0"],
                  ["seq_bench: checks = 999 mismatches = 0", "seq_bench: done"]):
        with pytest.raises(ValueError):
            run_seq_bench.parse(lines)

"""Sequencer reset testbench."""

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "tb" / "run_seq_reset.py"
sys.path.insert(0, str(ROOT / "tb"))

spec = importlib.util.spec_from_file_location("run_seq_reset", RUNNER)
run_seq_reset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_seq_reset)

CASES = run_seq_reset.CASES
CHECKS = CASES * run_seq_reset.CHECKS_PER_CASE


def test_seq_reset_leaves_no_unknown_output(tmp_path):
    print("running the sequencer reset testbench", flush=True)
    result = subprocess.run([sys.executable, str(RUNNER), "--build", str(tmp_path)],
                            capture_output=True, text=True, timeout=600)
    print(result.stdout)
    print(result.stderr)
    assert result.returncode == 0, "the testbench did not build or run"
    lines = [line for line in result.stdout.splitlines() if line.startswith("unknown_outputs")]
    assert len(lines) == 1, "expected exactly one unknown_outputs line"
    match = re.fullmatch(r"unknown_outputs = (\d+)", lines[0])
    assert match, f"garbled line: {lines[0]}"
    assert int(match.group(1)) == 0


def test_parse_reads_the_count():
    print("parsing a summary with 12 unknown outputs", flush=True)
    lines = [f"seq_reset: cases = {CASES} checks = {CHECKS} unknown = 12", "seq_reset: done"]
    assert run_seq_reset.parse(lines) == 12


@pytest.mark.parametrize("lines", [
    [],
    ["seq_reset: done"],
    [f"seq_reset: cases = {CASES} checks = {CHECKS} unknown = 0"],
    [f"seq_reset: cases = {CASES} checks = {CHECKS} unknown = ", "seq_reset: done"],
    [f"seq_reset: cases = {CASES // 2} checks = {CHECKS // 2} unknown = 0", "seq_reset: done"],
    [f"seq_reset: cases = {CASES} checks = {CHECKS - 1} unknown = 0", "seq_reset: done"],
])
def test_parse_rejects_a_missing_short_or_garbled_summary(lines):
    print(f"parsing {lines}", flush=True)
    with pytest.raises(ValueError):
        run_seq_reset.parse(lines)

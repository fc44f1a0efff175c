"""Failures of the sequencer testbench runners"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# runner, the bench sources beside it and the figure it prints
RUNNERS = [
    ("run_seq_bench.py", ("timescale.sv", "seq_model.sv", "seq_bench.sv"), "failures ="),
    ("run_seq_reset.py", ("timescale.sv", "seq_reset.sv"), "unknown_outputs ="),
]


@pytest.mark.parametrize("runner, sources, figure", RUNNERS)
def test_runner_fails_on_a_broken_source(tmp_path, runner, sources, figure):
    print(f"checking that a broken source stops {runner}", flush=True)
    bench = tmp_path / "tb"
    bench.mkdir()
    (tmp_path / "rtl").mkdir()
    for name in (runner, "icarus.py") + sources:
        (bench / name).write_text((ROOT / "tb" / name).read_text())
    (tmp_path / "rtl" / "cp_seq.sv").write_text("module cp_seq(input logic clk);\n")
    result = subprocess.run([sys.executable, str(bench / runner), "--build", str(tmp_path / "build")],
                            capture_output=True, text=True, timeout=600)
    print(result.stderr)
    assert result.returncode != 0
    assert figure not in result.stdout


@pytest.mark.parametrize("runner, sources, figure", RUNNERS)
def test_runner_fails_without_icarus(tmp_path, runner, sources, figure):
    print(f"checking that a missing simulator stops {runner}", flush=True)
    result = subprocess.run([sys.executable, str(ROOT / "tb" / runner), "--build", str(tmp_path)],
                            capture_output=True, text=True, timeout=600, env={"PATH": str(tmp_path)})
    print(result.stderr)
    assert result.returncode != 0
    assert "iverilog or vvp not found" in result.stderr
    assert figure not in result.stdout

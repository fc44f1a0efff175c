"""Icarus build and run of the sequencer testbenches"""

import shutil
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TIMEOUT_S = 300


class BenchError(Exception):
    pass


def build(name, sources, build_dir, flags=()):
    """Compile a bench with Icarus and return its vvp file."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("iverilog or vvp not found")
    build_dir.mkdir(parents=True, exist_ok=True)
    output = build_dir / f"{name}.vvp"
    output.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-Wall", *flags, "-o", str(output)]
    command += [str(ROOT / source) for source in sources]
    print(f"building {name}", flush=True)
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError("iverilog timed out") from None
    sys.stdout.write(result.stdout)
    sys.stdout.write(result.stderr)
    if result.returncode != 0 or not output.is_file():
        raise BenchError(f"iverilog exited with {result.returncode}")
    return output


def run(name, vvp_file):
    """Run a compiled bench, echo its lines and return them."""
    print(f"running {name}", flush=True)
    process = subprocess.Popen(["vvp", "-n", str(vvp_file)], stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)

    # Stop a hung simulation from a timer, because reading its output blocks until it ends
    timed_out = threading.Event()

    def stop():
        timed_out.set()
        process.kill()

    timer = threading.Timer(TIMEOUT_S, stop)
    timer.start()
    lines = []
    try:
        for line in process.stdout:
            line = line.rstrip("\n")
            print(f"  {line}", flush=True)
            lines.append(line)
        code = process.wait()
    finally:
        timer.cancel()
    if timed_out.is_set():
        raise BenchError("vvp timed out")
    if code != 0:
        raise BenchError(f"vvp exited with {code}")
    return lines

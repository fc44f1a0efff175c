"""Model records over the whole output range at every corner"""

import csv
import glob
import json
import os
import subprocess
import sys

from . import loop
from .spice import ModelError

CONFIGURATION = "signoff/chargepump.toml"
CORNERS = ("typical", "slow", "fast")

SUMMARY = (
    ("mismatch_model_pct", "worst mismatch magnitude, model", "%"),
    ("mismatch_transistor_pct", "worst mismatch magnitude, extracted transistors", "%"),
    ("agreement_pp", "worst model error against transistors", "pp"),
    ("net_charge_fc", "worst net charge magnitude a cycle", "fC"),
    ("phase_offset_ps", "worst static phase offset magnitude", "ps"),
    ("spur_dbc", "worst reference spur", "dBc"),
    ("leak_na", "worst tri-state leakage magnitude", "nA"),
    ("noise_pa_rthz", "output noise at 1 MHz", "pA/rtHz"),
)


def simulate(corner, folder, step_mv):
    command = ["signoff", "sim", CONFIGURATION, "model", "--corner", corner, "-j", "1",
               "--out", folder, "--at", f"step_mv={step_mv:g}"]
    print(f"records: {' '.join(command)}", flush=True)
    done = subprocess.run(command)
    runs = glob.glob(os.path.join(folder, "spec", "model", f"{corner}*"))
    if done.returncode != 0 or len(runs) != 1:
        raise ModelError(f"the model bench at {corner} failed, see {folder}")
    return runs[0]


def read_run(run):
    try:
        with open(os.path.join(run, "figures.json")) as handle:
            figures = json.load(handle)
        with open(os.path.join(run, "terms.csv"), newline="") as handle:
            rows = list(csv.DictReader(handle))
    except (OSError, ValueError) as error:
        raise ModelError(f"{run}: {error}") from error
    if not rows:
        raise ModelError(f"{run}: terms.csv has no rows")
    return figures, rows


def write(out, results):
    columns = ["corner"] + list(results[0][2][0])
    with open(os.path.join(out, "records.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for corner, _, rows in results:
            for row in rows:
                writer.writerow([corner] + [row[name] for name in columns[1:]])
    lines = ["| Figure | Unit | " + " | ".join(corner for corner, _, _ in results) + " |",
             "|---|---|" + "---|" * len(results)]
    for key, words, unit in SUMMARY:
        values = " | ".join(f"{figures[key]:.4g}" for _, figures, _ in results)
        lines.append(f"| {words} | {unit} | {values} |")
    lines.append("")
    lines.append(f"Phase offset and spur assume the kit's loop filter at each corner ({loop.FILTER_C2 * 1e12:g} pF "
                 f"at cpout and {loop.FILTER_R / 1e3:g} kohm in series with {loop.FILTER_C1 * 1e12:g} pF), a VCO "
                 f"gain of {loop.VCO_GAIN / 1e9:g} GHz/V and updates at {loop.UPDATE_RATE / 1e6:g} MHz.")
    text = "\n".join(lines) + "\n"
    with open(os.path.join(out, "records.txt"), "w") as handle:
        handle.write(text)
    return text


def main(out, step_mv):
    os.makedirs(out, exist_ok=True)
    results = []
    for corner in CORNERS:
        run = simulate(corner, os.path.join(out, corner), step_mv)
        figures, rows = read_run(run)
        results.append((corner, figures, rows))
    text = write(out, results)
    print(f"records: model at {step_mv:g} mV steps, written to {out}/records.csv and records.txt")
    sys.stdout.write(text)

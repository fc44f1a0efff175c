"""Figures of the macro locked in a 625 MHz loop"""

import glob
import json
import math
import os
import subprocess
import time

import numpy as np

from benches import measure

from . import charge, loop
from .spice import ModelError

# windows of eight whole cycles, as in the pump and charge testbenches
PERIOD = 1 / loop.UPDATE_RATE
CYCLES = 8

# The phase is taken as settled when its mean moves by less than this between
# the last two windows, a tenth of the 1 ps that the model must meet.
LAG_TOLERANCE_PS = 0.1

# bins of the output current's shape over one cycle
SHAPE_BINS = 320


def window_means(t, y, period, cycles):
    """Mean of y over each whole window of cycles, counted back from the end of the record."""
    t = np.asarray(t, dtype=float)
    windows = int((t[-1] - t[0]) / (period * cycles) + 1e-9)
    if windows < 1:
        raise ModelError("the record is shorter than one window")
    stops = t[-1] - period * cycles * np.arange(windows - 1, -1, -1)
    # the first window may start a rounding error before the record
    return np.array([measure.average(t, y, max(stop - period * cycles, t[0]), stop) for stop in stops]), stops


def fourier_coefficient(t, y, frequency, start, cycles):
    """c1 = (1/NT) integral of y exp(-j w t) over N whole cycles, so the tone's amplitude is 2|c1|."""
    if frequency <= 0:
        raise ModelError("the frequency must be positive")
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    omega = 2 * math.pi * frequency
    stop = start + cycles / frequency
    real = measure.integrate(t, y * np.cos(omega * t), start, stop)
    imaginary = -measure.integrate(t, y * np.sin(omega * t), start, stop)
    return (real + 1j * imaginary) / (stop - start)


def pulse_widths(t, y, level, start, cycles, period):
    """Width of the pulse of each cycle between its crossings of level."""
    widths = []
    for k in range(cycles):
        widths.append(measure.pulse_width(t, y, level, after=start + k * period))
    return np.array(widths)


def figures(settle, lock, vdd, vctrl0):
    """Phase, spur and charge of the locked loop from its coarse and fine records."""
    t = measure.column(lock, "time")
    lag = measure.column(lock, "v(lag)")
    cpout = measure.column(lock, "v(cpout)")
    current = measure.column(lock, "i(vpump)")
    cycles = t[-1] / PERIOD
    if abs(cycles - round(cycles)) > 1e-3 or round(cycles) < 2 * CYCLES:
        raise ModelError(f"the fine record stops at {t[-1]:g} s, not after two windows of whole cycles")
    start = t[-1] - CYCLES * PERIOD

    # phase in the last two windows
    lags, _ = window_means(t, lag, PERIOD, CYCLES)
    offset, drift = lags[-1], lags[-1] - lags[-2]

    # spur from the tone of cpout at the update rate
    tone = fourier_coefficient(t, cpout, loop.UPDATE_RATE, start, CYCLES)
    ripple = 2 * abs(tone)
    spur = loop.voltage_spur_dbc(ripple)

    # charge into the filter, and pulse widths at the detector
    net = measure.integrate(t, current, start, t[-1]) / CYCLES
    widths_up = pulse_widths(t, measure.column(lock, "v(up_s)"), vdd / 2, start - PERIOD / 2, CYCLES - 1, PERIOD)
    widths_down = pulse_widths(t, measure.column(lock, "v(dn_s)"), vdd / 2, start - PERIOD / 2, CYCLES - 1, PERIOD)

    # the phase's course through the coarse settling
    settle_t = measure.column(settle, "time")
    settle_lags, settle_stops = window_means(settle_t, measure.column(settle, "v(lag)"), PERIOD, CYCLES)
    return {
        "offset_ps": offset,
        "drift_ps": drift,
        "settled_ratio": abs(drift) / LAG_TOLERANCE_PS,
        "spur_dbc": spur,
        "ripple_uv": ripple * 1e6,
        "width_difference_ps": float(np.mean(widths_up - widths_down)) * 1e12,
        "filter_charge_fc": net * 1e15,
        "cpout_offset_uv": (measure.average(t, cpout, start, t[-1]) - vctrl0) * 1e6,
    }, {
        "settle_window_end_ns": list(settle_stops * 1e9), "settle_lag_ps": list(settle_lags),
        "read_lag_ps": list(lags),
    }


def post(folder):
    """Figures of one closed-loop run in its folder, also written to closed_loop.json."""
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise ModelError("SIGNOFF_VDD is not set to a number") from error
    settle = measure.read_table(os.path.join(folder, "settle.txt"))
    lock = measure.read_table(os.path.join(folder, "lock.txt"))
    values, course = figures(settle, lock, vdd, vdd / 2)
    t = measure.column(lock, "time")
    phase, shape = charge.folded_shape(t, measure.column(lock, "i(vpump)"), t[-1] - CYCLES * PERIOD, PERIOD, CYCLES,
                                        SHAPE_BINS)
    record = dict(values, corner=os.environ.get("SIGNOFF_CORNER", ""), vdd=vdd, **course,
                  shape_time_ps=list(phase * 1e12), shape_current_ua=list(shape * 1e6))
    with open(os.path.join(folder, "closed_loop.json"), "w") as handle:
        json.dump(record, handle, indent=1)
    for name, value in values.items():
        if not math.isfinite(value):
            raise ModelError(f"figure {name} is {value}")
        print(f"{name} = {value:.6g}")


def main():
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise ModelError("SIGNOFF_DIR is not set")
    post(folder)


# record of every corner

CONFIGURATION = "signoff/closed_loop/chargepump_loop.toml"
CORNERS = ("typical", "slow", "fast")

# phase windows shown from the settling run, every this many windows
COURSE_EVERY = 3


def start(corner, out):
    folder = os.path.join(out, corner)
    command = ["signoff", "sim", CONFIGURATION, "closed_loop", "--corner", corner, "-j", "1", "--out", folder]
    print(f"closed loop: {' '.join(command)}", flush=True)
    log = open(os.path.join(out, f"{corner}.log"), "w")
    return subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT), log, folder


def finish(process, log, started):
    """Exit status, CPU minutes and wall minutes of one corner's run."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    log.close()
    return process.returncode, (usage.ru_utime + usage.ru_stime) / 60, (time.time() - started) / 60


def read_corner(folder, corner, status):
    runs = glob.glob(os.path.join(folder, "spec", "closed_loop", f"{corner}*", "closed_loop.json"))
    if status != 0 or len(runs) != 1:
        raise ModelError(f"the closed-loop run at {corner} failed (exit {status}), see {folder}")
    with open(runs[0]) as handle:
        return json.load(handle)


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                 text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise ModelError(f"cannot read the commit: {error}") from error
    return head + (" with uncommitted changes" if changed else "")


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def write_record(path, results, revision):
    """The record of every corner, failures included."""
    lines = [
        "Closed-loop record",
        "==================",
        "",
        "This file is written by ``make closed-loop``. Do not edit it by hand.",
        "",
        "The macro is locked in a 625 MHz loop by ``benches/closed_loop.sp``, with",
        "``cp_core`` from its extracted layout (capacitance only) and the other blocks",
        "from their schematics. The reference, a VCO of 1 GHz/V modelled by its phase",
        "and a phase-frequency detector with 200 ps of reset overlap drive ``up`` and",
        "``dn`` with 30 ps edges through 100 ohm. The loop filter is 2 pF at ``cpout``",
        "and 2 kohm in series with 20 pF, from the kit's ``rppd`` and ``cap_cmim``. The",
        "run starts with the filter at mid-rail, where the VCO gives 625 MHz, settles",
        "for 200 cycles at a 10 ps largest step and is then read over 32 cycles at",
        "1.5 ps from its settled state. The testbench's comment holds the study of",
        "that step.",
        "",
        f"Generated on commit {revision}.",
        "",
        "Results",
        "-------",
        "",
        "The static phase offset is the VCO's mean lag behind the reference over the",
        "last window of eight cycles (UP leading positive), and the drift is its",
        "change from the window before. The spur is the sideband that the 625 MHz",
        "tone of ``cpout`` in the last window puts on the VCO.",
        "",
    ]
    rows = []
    for corner, result, cpu, wall in results:
        if isinstance(result, str):
            rows.append([corner, "failed", "", "", "", "", f"{cpu:.1f}", f"{wall:.1f}"])
            continue
        rows.append([corner, f"{result['offset_ps']:.2f}", f"{result['drift_ps']:.3f}", f"{result['spur_dbc']:.1f}",
                     f"{result['ripple_uv']:.0f}", f"{result['filter_charge_fc']:.4f}", f"{cpu:.1f}", f"{wall:.1f}"])
    lines += table(["Corner", "Phase offset (ps)", "Drift (ps)", "Spur (dBc)", "Tone on cpout (uV)",
                    "Filter charge a cycle (fC)", "CPU (min)", "Wall (min)"], rows)
    failures = [(corner, result) for corner, result, _, _ in results if isinstance(result, str)]
    if failures:
        lines += ["", "Failures", "--------", ""]
        lines += [f"- {corner}: {text}" for corner, text in failures]
    lines += ["", "Settling", "--------", "",
              "The VCO's mean lag in windows of eight cycles through the settling run, and",
              "in the four windows of the fine run, in ps:", ""]
    settled = [(corner, result) for corner, result, _, _ in results if not isinstance(result, str)]
    if settled:
        ends = settled[0][1]["settle_window_end_ns"]
        picks = list(range(0, len(ends), COURSE_EVERY))
        rows = [[f"{ends[k]:.1f} ns (settling)"] + [f"{result['settle_lag_ps'][k]:.3f}" for _, result in settled]
                for k in picks]
        rows += [[f"fine, window {k + 1} of 4"] + [f"{result['read_lag_ps'][k]:.3f}" for _, result in settled]
                 for k in range(len(settled[0][1]["read_lag_ps"]))]
        lines += table(["Window end"] + [corner for corner, _ in settled], rows)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def record(out, path):
    os.makedirs(out, exist_ok=True)
    revision = commit()
    started = time.time()
    runs = [(corner, *start(corner, out)) for corner in CORNERS]
    results = []
    for corner, process, log, folder in runs:
        status, cpu, wall = finish(process, log, started)
        try:
            result = read_corner(folder, corner, status)
            print(f"closed loop: {corner} offset {result['offset_ps']:.2f} ps, spur {result['spur_dbc']:.1f} dBc, "
                  f"{cpu:.1f} CPU-min", flush=True)
        except (ModelError, OSError, ValueError) as error:
            result = str(error)
            print(f"closed loop: {error}", flush=True)
        results.append((corner, result, cpu, wall))
    write_record(path, results, revision)
    print(f"closed loop: record written to {path}")
    return all(not isinstance(result, str) for _, result, _, _ in results)

"""Figures of the macro locked in a 625 MHz loop"""

import json
import math
import os
import sys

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


def cycle_means(t, y, start, period, cycles):
    """Mean of y over each of a run of whole cycles from start."""
    return np.array([measure.average(t, y, start + k * period, start + (k + 1) * period) for k in range(cycles)])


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


if __name__ == "__main__":
    try:
        main()
    except (ModelError, measure.MeasureError, OSError) as error:
        print(f"closed loop: {error}", file=sys.stderr)
        sys.exit(1)

"""Block simulations that set the model's parameters"""

import math
import os
import re
import sys

import numpy as np

from benches import measure

from . import charge, spice
from .mismatch import ratio_error
from .spice import ModelError

RANGE_MARGIN = 0.42

# replica DN trim gate, searched across most of the supply
VBN_MARGIN = 0.1
VBN_STEP = 0.02
VBN_WINDOW = 0.06

# replica amplifier input, a coarse search and then a fine one about the crossings
# The coarse search spans 100 mV either way, so that an amplifier with a large
# systematic offset still gives its figures instead of stopping the model.
DIFF_SPAN = 100e-3
DIFF_COARSE = 1e-3
DIFF_FINE_POINTS = 240
DIFF_FINE_MARGIN = 1e-3

# Driver bench: pulses from 0.2 ns at 625 MHz. Its figures come from the last
# eight cycles, once they agree with the eight before within 0.02 fC plus 1%,
# as in the charge testbench.
PERIOD = 1.6e-9
CYCLES = 8
CHARGE_TOLERANCE = 0.02e-15
CHARGE_TOLERANCE_SHARE = 0.01

# phases of a cycle at which the output current's shape is kept, 5 ps apart
SHAPE_BINS = 320

AC_FREQUENCY = 10e6
NOISE_FREQUENCY = 1e6


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


class Corner:
    """The corner's files from signoff and the folder that the runs go in."""

    def __init__(self, header, netlist, vdd, folder):
        for path in (header, netlist):
            if not os.path.isfile(path):
                raise ModelError(f"no file {path}")
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.folder = folder
        self.init = spice.spiceinit(header)

    def run(self, name, deck, params, outputs, extra="", control=None):
        text = spice.template(deck)
        if control is not None:
            text = spice.with_control(text, control)
        text = spice.compose(text, self.header, self.netlist, dict(vdd=self.vdd, **params), extra)
        return spice.run(self.folder, name, text, self.init, outputs)


def output_range(vdd, intervals):
    low, high = RANGE_MARGIN, vdd - RANGE_MARGIN
    if not high > low or intervals < 1:
        raise ModelError(f"no output range at {vdd} V")
    return np.linspace(low, high, intervals + 1)


def sweep(points):
    """.param values that make an ngspice sweep land on the points."""
    step = (points[-1] - points[0]) / max(len(points) - 1, 1)
    # A sweep may stop one point short on rounding, so its end is set half a step past the last point.
    return points[0], points[-1] + step * 0.5, step if len(points) > 1 else 1.0


def check_points(found, expected, what):
    found = np.asarray(found, dtype=float)
    if found.shape != np.shape(expected) or not np.allclose(found, expected, atol=1e-6):
        raise ModelError(f"{what}: the sweep points are not those asked for")


def grid(table, inner, outer, inner_points, what):
    """Split a nested DC sweep into [outer, inner] arrays."""
    x = measure.column(table, inner)
    count = len(inner_points)
    if x.size == 0 or x.size % count:
        raise ModelError(f"{what}: {x.size} rows do not fill a sweep of {count} points")
    rows = x.size // count
    check_points(x.reshape(rows, count)[0], inner_points, what)
    shaped = {name: values.reshape(rows, count) for name, values in table.items()}
    outer_values = shaped[outer.lower()][:, 0]
    return outer_values, shaped


def crossing(x, y, level):
    """x at the first crossing of a level by y, linear between samples."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float) - level
    sides = np.nonzero(np.sign(y[:-1]) != np.sign(y[1:]))[0]
    exact = np.nonzero(y == 0)[0]
    if exact.size and (not sides.size or exact[0] <= sides[0]):
        return float(x[exact[0]])
    if not sides.size:
        raise ModelError(f"the curve never reaches {level:.6g}")
    k = sides[0]
    return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


# cells against the replica

def cells(corner, voltages):
    """Main and replica currents about the replica's balance, UP run and DN run."""
    vdd = corner.vdd
    vbn = np.arange(VBN_MARGIN, vdd - VBN_MARGIN + VBN_STEP / 2, VBN_STEP)
    low, high, step = sweep(voltages)
    vbn_low, vbn_high, vbn_step = sweep(vbn)
    progress(f"cells against replica, {len(voltages)} outputs by {len(vbn)} trim gates")
    gates_path, up_path, down_path = corner.run(
        "cells", "core",
        dict(vout=voltages[len(voltages) // 2], vbn=vbn[len(vbn) // 3], vout_low=low, vout_high=high,
             vout_step=step, vbn_low=vbn_low, vbn_high=vbn_high, vbn_step=vbn_step),
        ["core_gates.txt", "core_up.txt", "core_down.txt"])
    gates = measure.read_table(gates_path)
    result = balance(voltages, vbn, up_path, down_path)
    result["gates"] = {name: float(measure.column(gates, f"v({name})")[0]) for name in ("vbp", "vcp", "vcn", "vbn0")}
    return result


def trim_cells(corner, voltages, vbn_near, codes):
    """The cells at each trim code, in one run, with the trim gate searched within VBN_WINDOW of vbn_near."""
    vbn = vbn_near + np.arange(-VBN_WINDOW, VBN_WINDOW + VBN_STEP / 2, VBN_STEP)
    low, high, step = sweep(voltages)
    vbn_low, vbn_high, vbn_step = sweep(vbn)
    codes = list(codes)
    progress(f"cells against replica at {len(codes)} trim codes")
    outputs = [f"trim_{polarity}_{code}.txt" for code in codes for polarity in ("up", "down")]
    paths = corner.run(
        "trim", "core",
        dict(vout=voltages[len(voltages) // 2], vbn=vbn[len(vbn) // 3], vout_low=low, vout_high=high,
             vout_step=step, vbn_low=vbn_low, vbn_high=vbn_high, vbn_step=vbn_step),
        outputs, control=spice.trim_control(codes, corner.vdd))
    return {code: balance(voltages, vbn, paths[2 * k], paths[2 * k + 1]) for k, code in enumerate(codes)}


def balance(voltages, vbn, up_path, down_path):
    """Ratio errors, conductances and currents where the replica balances, from the UP and DN sweeps."""
    runs = {}
    for polarity, path in (("up", up_path), ("down", down_path)):
        trim, data = grid(measure.read_table(path), "v-sweep", "v(vbn)", voltages, f"cells {polarity}")
        check_points(trim, vbn, f"cells {polarity} trim gate")
        runs[polarity] = data

    # supply pins minus the main cell on each node give the replica units
    up, down = runs["up"], runs["down"]
    main_up = up["i(vout)"]
    replica_up = up["i(vcore_vdd)"] - up["i(vout)"]
    main_down = -down["i(vout)"]
    replica_down = down["i(vcore_vss)"] + down["i(vout)"]
    balance_up = up["i(vrep)"]
    balance_down = down["i(vrep)"]

    result = {name: np.zeros(len(voltages)) for name in
              ("vbn", "error_up", "error_down", "unit", "g_up", "g_down", "i_up", "i_down")}
    slope_up = -np.gradient(replica_up, voltages, axis=1)
    slope_down = np.gradient(replica_down, voltages, axis=1)
    ratio_up = _ratio(main_up, replica_up)
    ratio_down = _ratio(main_down, replica_down)
    for k, vout in enumerate(voltages):
        try:
            # The replica pulls rep down as vbn rises, so its balance is one falling zero.
            level = crossing(vbn, balance_up[:, k], 0.0)
            level_dn = crossing(vbn, balance_down[:, k], 0.0)
        except ModelError as error:
            raise ModelError(f"the replica does not balance at {vout:.3f} V: {error}") from error
        result["vbn"][k] = level
        result["error_up"][k] = np.interp(level, vbn, ratio_up[:, k])
        result["error_down"][k] = np.interp(level_dn, vbn, ratio_down[:, k])
        result["unit"][k] = np.interp(level, vbn, replica_up[:, k])
        result["g_up"][k] = np.interp(level, vbn, slope_up[:, k])
        result["g_down"][k] = np.interp(level_dn, vbn, slope_down[:, k])
        result["i_up"][k] = np.interp(level, vbn, main_up[:, k])
        result["i_down"][k] = np.interp(level_dn, vbn, main_down[:, k])
    return result


def _ratio(main, replica):
    if np.any(replica <= 0) or np.any(main <= 0):
        raise ModelError("a cell current flows the wrong way in the cell bench")
    return ratio_error(main, replica)


# replica amplifier and dump buffer

def amplifiers(corner, points, vbn):
    """Replica amplifier offset and gain, dump buffer offset and tri-state currents at a few outputs."""
    level = corner.vdd / 2
    diffs = np.arange(-DIFF_SPAN, DIFF_SPAN + DIFF_COARSE / 2, DIFF_COARSE)
    low, high, step = sweep(points)
    diff_low, diff_high, diff_step = sweep(diffs)
    progress(f"amplifiers in place, coarse search at {len(points)} outputs")
    (coarse_path,) = corner.run(
        "amps_coarse", "amps",
        dict(vout=points[0], vout_low=low, vout_high=high, vout_step=step,
             diff_low=diff_low, diff_high=diff_high, diff_step=diff_step),
        ["amps.txt"])
    held, coarse = grid(measure.read_table(coarse_path), "v-sweep", "v(hold)", diffs, "amplifiers")
    check_points(held, points, "amplifier outputs")

    result = {name: np.zeros(len(points)) for name in
              ("offset", "gain", "rep_error", "buffer_offset", "core_leak", "input_leak")}
    for k, vout in enumerate(points):
        try:
            ends = [crossing(diffs, coarse["v(vbn)"][k], level), crossing(diffs, coarse["v(vbn)"][k], vbn[k])]
        except ModelError as error:
            raise ModelError(f"replica amplifier at {vout:.3f} V: {error}") from error
        fine = np.linspace(min(ends) - DIFF_FINE_MARGIN, max(ends) + DIFF_FINE_MARGIN, DIFF_FINE_POINTS + 1)
        fine_low, fine_high, fine_step = sweep(fine)
        (fine_path,) = corner.run(
            f"amps_{k}", "amps",
            dict(vout=vout, vout_low=vout, vout_high=vout, vout_step=0.01,
                 diff_low=fine_low, diff_high=fine_high, diff_step=fine_step),
            ["amps.txt"])
        data = measure.read_table(fine_path)
        check_points(measure.column(data, "v-sweep"), fine, f"replica amplifier at {vout:.3f} V")
        output = measure.column(data, "v(vbn)")
        try:
            offset = crossing(fine, output, level)
            error = crossing(fine, output, vbn[k])
        except ModelError as failure:
            raise ModelError(f"replica amplifier at {vout:.3f} V: {failure}") from failure
        result["offset"][k] = offset
        result["gain"][k] = (vbn[k] - level) / (error - offset) if error != offset else math.inf
        result["rep_error"][k] = error
        at = int(np.argmin(np.abs(fine - error)))
        result["buffer_offset"][k] = measure.column(data, "v(dump)")[at] - vout
        result["core_leak"][k] = measure.column(data, "i(vout)")[at]
        result["input_leak"][k] = measure.column(data, "i(vamp_in)")[at]
    return result


def mux(corner, points):
    low, high, step = sweep(points)
    progress("test and precharge paths")
    (path,) = corner.run("mux", "mux", dict(vout=points[0], vout_low=low, vout_high=high, vout_step=step),
                         ["mux.txt"])
    data = measure.read_table(path)
    check_points(measure.column(data, "v-sweep"), points, "mux")
    return measure.column(data, "i(vout)")


# switching

def steering(corner, points, vbn):
    """Capacitance of both steering nodes, dump admittance with the cells on it less that with them away."""
    omega = 2 * math.pi * AC_FREQUENCY
    values = []
    for k, vout in enumerate(points):
        progress(f"steering nodes at {vout:.3f} V")
        on_dump, on_output = corner.run(f"steer_{k}", "steer", dict(vout=vout, vbn=vbn[k]),
                                        ["steer_dump.txt", "steer_out.txt"])
        admittance = [-measure.complex_column(measure.read_table(path), "i(vdump)")[0]
                      for path in (on_dump, on_output)]
        values.append((admittance[0].imag - admittance[1].imag) / omega)
    return np.array(values)


def read_advance(path):
    """The advance of one pulse, in s, that the driver bench applied (UP leading positive)."""
    try:
        with open(path) as handle:
            fields = handle.read().split()
        return float(fields[-1])
    except (OSError, ValueError, IndexError) as error:
        raise ModelError(f"{path} gives no advance: {error}") from error


def drive(corner, points, vbn):
    """The drivers pulsing the cells in lock into the loop filter, whose mean is held.

    The bench advances one pulse by the net charge of its coarse run over
    100 uA, as a locked loop does. This gives the on-times of both switch
    pairs, the charge a cycle that is left, the advance, the dump buffer's
    offset, the output current over a cycle and the time of the leading
    switch edge.
    """
    names = ("t_up", "t_down", "lock_charge", "advance", "dump_offset", "edge")
    result = {name: np.zeros(len(points)) for name in names}
    result["shape"] = np.zeros((len(points), SHAPE_BINS))
    for k, vout in enumerate(points):
        progress(f"drivers pulsing the cells at {vout:.3f} V")
        path, advance_path = corner.run(f"drive_{k}", "drive", dict(vout=vout, vbn=vbn[k]),
                                     ["drive.txt", "drive_advance.txt"])
        advance = read_advance(advance_path)
        data = measure.read_table(path)
        t = measure.column(data, "time")
        up = measure.column(data, "v(sw_up)") - measure.column(data, "v(sw_upb)")
        down = measure.column(data, "v(sw_dn)") - measure.column(data, "v(sw_dnb)")
        window = t[-1] - CYCLES * PERIOD
        result["advance"][k] = advance
        result["t_up"][k] = charge.on_time(t, up, window - PERIOD, CYCLES)
        result["t_down"][k] = charge.on_time(t, down, window - PERIOD, CYCLES)
        try:
            earlier, later = measure.window_charges(t, measure.column(data, "i(vout)"), PERIOD, CYCLES)
            tolerance = CHARGE_TOLERANCE + CHARGE_TOLERANCE_SHARE * abs(later)
            result["lock_charge"][k] = measure.require_settled(earlier, later, tolerance,
                                                               f"the filter's charge at {vout:.3f} V")
            # The buffer cannot follow the steps on dump, so its offset in lock is a cycle's mean.
            result["dump_offset"][k] = measure.average(
                t, measure.column(data, "v(dump)") - measure.column(data, "v(hold)"), window, t[-1])

            # output current over a cycle of the last window, and its leading switch edge
            phase, result["shape"][k] = charge.folded_shape(t, measure.column(data, "i(vpump)"), window, PERIOD,
                                                            CYCLES, SHAPE_BINS)
            rises = (charge.rise_time(t, up, window), charge.rise_time(t, down, window))
            result["edge"][k] = min(rises) - window
        except measure.MeasureError as error:
            raise ModelError(f"driver bench at {vout:.3f} V: {error}") from error
    return result


def loop_filter(corner):
    """Impedance of the kit's loop filter at the update rate and the corner."""
    progress("loop filter")
    (path,) = corner.run("filter", "filter", {}, ["filter.txt"])
    impedance = measure.complex_column(measure.read_table(path), "v(cpout)")[0]
    if not abs(impedance) > 0:
        raise ModelError("the loop filter has no impedance")
    return complex(impedance)


# noise

def noise(corner, vout, vbn, gates):
    densities = {}
    params = dict(vout=vout, vbn=vbn, **{f"gate_{name}": value for name, value in gates.items()})
    for name in ("cells", "bias", "loop"):
        progress(f"output noise, {name} bench")
        (path,) = corner.run(f"noise_{name}", f"noise_{name}", params, [f"noise_{name}.txt"])
        data = measure.read_table(path)
        densities[name] = measure.value_at(measure.column(data, "frequency"),
                                           measure.column(data, "onoise_spectrum"), NOISE_FREQUENCY)
    return densities


# whole macro

def macro_match(corner, voltages):
    """The match bench's sweep of the whole macro, on the cells that signoff supplies."""
    path = os.path.join(spice.ROOT, "benches", "match.sp")
    with open(path) as handle:
        text = handle.read()
    text, found = re.subn(r"^\.include\s+\S*cp_top\.spice\s*$", "", text, flags=re.MULTILINE | re.IGNORECASE)
    if found != 1:
        raise ModelError(f"{path} does not include cp_top.spice once")
    intervals = len(voltages) - 1
    text, found = re.subn(r"^\.csparam step=.*$", f".csparam step={{(vdd - 0.84)/{intervals}}}", text,
                          flags=re.MULTILINE)
    if found != 1:
        raise ModelError(f"{path} has no .csparam step line")
    progress(f"whole macro, {len(voltages)} outputs, UP then DN")
    deck = spice.compose(text, corner.header, corner.netlist, extra=spice.bare_top())
    up_path, down_path = spice.run(corner.folder, "macro", deck, corner.init, ["match_up.txt", "match_down.txt"])
    up = measure.read_table(up_path)
    down = measure.read_table(down_path)
    for table, what in ((up, "UP"), (down, "DN")):
        check_points(measure.column(table, "v-sweep"), voltages, f"whole macro {what} sweep")
    i_up = measure.column(up, "i(vhold)")
    i_down = measure.column(down, "i(vhold)")
    if np.any(i_up <= 0) or np.any(i_down >= 0):
        raise ModelError("a cell current of the whole macro flows the wrong way")
    return i_up, i_down

"""The model bench at one corner"""

import csv
import json
import math
import os

import numpy as np

from benches import measure

from . import blocks, charge, leakage, loop, mismatch, noise
from .spice import ModelError

# sweep points of the match bench
MATCH_INTERVALS = 12

# outputs of the amplifier and mux benches, and of the switching benches
AMPLIFIER_POINTS = 5
SWITCHING_POINTS = 3

# codes of the reference-current trim, 8 the nominal one
TRIM_CODES = range(16)
# outputs about mid-rail at which the cells run at each code, the middle one read
TRIM_SPAN = np.array([-0.05, 0.0, 0.05])


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise ModelError(f"{name} is not set")
    return value


def number(name):
    try:
        return float(environment(name))
    except ValueError as error:
        raise ModelError(f"{name} is not a number") from error


def intervals(vdd):
    """Sweep intervals, those of the match bench unless SIGNOFF_STEP_MV asks for a step."""
    step = os.environ.get("SIGNOFF_STEP_MV", "")
    if not step:
        return MATCH_INTERVALS
    try:
        step_v = float(step) * 1e-3
    except ValueError as error:
        raise ModelError("SIGNOFF_STEP_MV is not a number") from error
    count = (vdd - 2 * blocks.RANGE_MARGIN) / step_v
    if step_v <= 0 or abs(count - round(count)) > 1e-6:
        raise ModelError(f"a step of {step} mV does not divide the output range")
    return int(round(count))


def smooth(points, values, voltages):
    """Values at a few outputs, carried across the range by the polynomial through them."""
    degree = min(len(points) - 1, 2)
    return np.polyval(np.polyfit(points, values, degree), voltages)


def run(corner):
    vdd = corner.vdd
    voltages = blocks.output_range(vdd, intervals(vdd))
    amplifier_points = blocks.output_range(vdd, AMPLIFIER_POINTS - 1)
    switching_points = blocks.output_range(vdd, SWITCHING_POINTS - 1)

    # cells against the replica
    cells = blocks.cells(corner, voltages)

    def vbn_at(points):
        return np.interp(points, voltages, cells["vbn"])

    # replica amplifier and dump buffer
    amps = blocks.amplifiers(corner, amplifier_points, vbn_at(amplifier_points))
    offset = np.interp(voltages, amplifier_points, amps["offset"])
    gain = np.interp(voltages, amplifier_points, amps["gain"])
    rep_error = mismatch.input_error(offset, cells["vbn"], vdd / 2, gain)

    # mismatch, model and transistors
    model_fraction = mismatch.mismatch(cells["error_up"], cells["error_down"], cells["g_up"], cells["g_down"],
                                       rep_error, cells["unit"])
    model_pct = 100 * model_fraction
    i_up, i_down = blocks.macro_match(corner, voltages)
    try:
        transistor_pct = measure.mismatch_percent(i_up, i_down)
    except measure.MeasureError as error:
        raise ModelError(f"whole macro: {error}") from error
    agreement = mismatch.agreement(model_pct, transistor_pct)

    # net charge
    steer = blocks.steering(corner, switching_points, vbn_at(switching_points))
    drive = blocks.drive(corner, switching_points, vbn_at(switching_points))
    i_up_points = np.interp(switching_points, voltages, cells["i_up"])
    i_down_points = np.interp(switching_points, voltages, cells["i_down"])
    block_charge, t_up_points, t_down_points = charge.zero_phase(drive["lock_charge"], drive["advance"], i_up_points,
                                                                 i_down_points, drive["t_up"], drive["t_down"])
    residual_points = charge.switching_residual(block_charge, i_up_points, i_down_points,
                                                t_up_points, t_down_points, drive["dump_offset"] * steer)
    t_up = smooth(switching_points, t_up_points, voltages)
    t_down = smooth(switching_points, t_down_points, voltages)
    residual = smooth(switching_points, residual_points, voltages)
    steer_capacitance = smooth(switching_points, steer, voltages)
    buffer_offset = smooth(switching_points, drive["dump_offset"], voltages)
    icp = (cells["i_up"] + cells["i_down"]) / 2
    terms = charge.charge_terms(model_fraction, icp, t_up, t_down, buffer_offset, steer_capacitance, residual)
    net = charge.net_charge(model_fraction, icp, t_up, t_down, buffer_offset, steer_capacitance, residual)

    # leakage
    mux_leak = blocks.mux(corner, amplifier_points)
    leak = leakage.leakage(amps["core_leak"], amps["input_leak"], mux_leak)

    # noise
    middle = vdd / 2
    densities = blocks.noise(corner, middle, float(np.interp(middle, voltages, cells["vbn"])), cells["gates"])
    powers = noise.parts(densities["cells"], densities["bias"], densities["loop"])

    # loop
    offset_time = loop.phase_offset(net, icp)
    # The output current's shape in lock is carried across the range phase by
    # phase, with the charge that the bench's advance left, which the loop cancels.
    phase = np.arange(blocks.SHAPE_BINS) / blocks.SHAPE_BINS / loop.UPDATE_RATE
    shapes = np.array([smooth(switching_points, column, voltages) for column in drive["shape"].T]).T
    edge = smooth(switching_points, drive["edge"], voltages)
    left = smooth(switching_points, drive["lock_charge"], voltages)
    impedance = blocks.loop_filter(corner)
    spurs = np.array([loop.spur_dbc(loop.lock_ripple(phase, shapes[k], left[k], edge[k]), impedance=impedance)
                      for k in range(len(voltages))])

    # cell current and mismatch at mid-rail at every trim code
    trim = {}
    coded = blocks.trim_cells(corner, middle + TRIM_SPAN, float(np.interp(middle, voltages, cells["vbn"])), TRIM_CODES)
    for code, result in coded.items():
        rep_code = mismatch.input_error(np.interp(middle, amplifier_points, amps["offset"]), result["vbn"][1],
                                        middle, np.interp(middle, amplifier_points, amps["gain"]))
        fraction = mismatch.mismatch(result["error_up"][1], result["error_down"][1], result["g_up"][1],
                                     result["g_down"][1], rep_code, result["unit"][1])
        trim[f"trim{code:02d}_current_ua"] = float((result["i_up"][1] + result["i_down"][1]) / 2) * 1e6
        trim[f"trim{code:02d}_mismatch_pct"] = 100 * float(fraction)

    rows = {
        "vout_v": voltages, "transistor_pct": transistor_pct, "model_pct": model_pct,
        "ratio_up_pct": 100 * cells["error_up"], "ratio_down_pct": 100 * cells["error_down"],
        "rep_error_uv": 1e6 * rep_error, "vbn_v": cells["vbn"],
        "net_fc": 1e15 * net, "static_fc": 1e15 * terms["static"], "on_time_fc": 1e15 * terms["on_time"],
        "buffer_fc": 1e15 * terms["buffer"], "residual_fc": 1e15 * terms["residual"],
        "phase_offset_ps": 1e12 * offset_time, "spur_dbc": spurs,
    }
    figures = {
        "agreement_pp": agreement,
        "mismatch_model_pct": float(np.max(np.abs(model_pct))),
        "mismatch_transistor_pct": float(np.max(np.abs(transistor_pct))),
        "net_charge_fc": float(np.max(np.abs(net))) * 1e15,
        "phase_offset_ps": float(np.max(np.abs(offset_time))) * 1e12,
        "spur_dbc": float(np.max(spurs)),
        "phase_offset_mid_ps": float(np.interp(vdd / 2, voltages, offset_time)) * 1e12,
        "spur_mid_dbc": float(np.interp(vdd / 2, voltages, spurs)),
        "leak_na": abs(leakage.worst(leak)) * 1e9,
        "noise_pa_rthz": noise.total(powers) * 1e12,
        "noise_cells_pa_rthz": noise.density(powers["cells"]) * 1e12,
        "noise_bias_pa_rthz": noise.density(powers["bias"]) * 1e12,
        "noise_replica_pa_rthz": noise.density(powers["replica"]) * 1e12,
        "replica_offset_uv": float(np.max(np.abs(amps["rep_error"]))) * 1e6,
        "buffer_offset_mv": float(np.max(np.abs(amps["buffer_offset"]))) * 1e3,
        "buffer_offset_lock_mv": float(np.max(np.abs(drive["dump_offset"]))) * 1e3,
        "steer_ff": float(np.mean(steer)) * 1e15,
        "filter_ohm": abs(impedance),
        "on_time_difference_ps": float(np.max(np.abs(t_up_points - t_down_points))) * 1e12,
    }
    figures.update(trim)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ModelError(f"figure {name} is {value}")
    return rows, figures, {"leak_points_v": amplifier_points, "leak_a": leak}


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for k in range(len(rows[columns[0]])):
            writer.writerow([f"{rows[name][k]:.9g}" for name in columns])


def main():
    folder = environment("SIGNOFF_DIR")
    corner = blocks.Corner(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                           number("SIGNOFF_VDD"), folder)
    rows, figures, leak = run(corner)
    write_csv(os.path.join(folder, "mismatch.csv"), ["vout_v", "transistor_pct", "model_pct"], rows)
    write_csv(os.path.join(folder, "charge.csv"), ["vout_v", "model_fc"], dict(rows, model_fc=rows["net_fc"]))
    write_csv(os.path.join(folder, "terms.csv"), list(rows), rows)
    write_csv(os.path.join(folder, "leakage.csv"), ["vout_v", "leak_na"],
              {"vout_v": leak["leak_points_v"], "leak_na": 1e9 * leak["leak_a"]})
    with open(os.path.join(folder, "figures.json"), "w") as handle:
        json.dump(dict(figures, corner=os.environ.get("SIGNOFF_CORNER", ""), vdd=corner.vdd), handle, indent=1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

"""Figures of the charge-pump testbenches from their wrdata tables"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(1, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import measure  # noqa: E402
from model import spread  # noqa: E402
from model.spice import ModelError  # noqa: E402

# 625 MHz lock transients, read in windows of eight whole cycles
PERIOD = 1.6e-9
CYCLES = 8

# pump bench: change allowed to a phase-error charge between its last two
# windows, and to a held cell current between the two halves of its run
SETTLED_SHARE = 0.002
HELD_SHARE = 1e-3
HELD_TABLES = ("pump_held_up.txt", "pump_held_down.txt")

# Charge bench: the last two windows of CHARGE_CYCLES cycles may differ by
# 0.02 fC (1% of the 2 fC limit) plus 1% of the reading. The share keeps a
# reading far beyond the limit, which settles more slowly, from failing on
# its drift alone.
CHARGE_CYCLES = CYCLES
CHARGE_TOLERANCE = 0.02e-15
CHARGE_TOLERANCE_SHARE = 0.01

# trim: codes 0 to 15, nominal current at code 8
TRIM_CODES = 16
TRIM_NOMINAL_CODE = 8

# output range, 0.42 V from either rail
RANGE_MARGIN = 0.42

# recovery bench: the output held at one rail until the command at 3 us
STUCK_UNTIL = 3.0e-6

# test-pin bench: normal-mode and test-mode windows, UP then DN
TEST_PIN_WINDOWS = (((3.2e-6, 3.45e-6), (9.3e-6, 9.55e-6)),
                    ((6.2e-6, 6.45e-6), (12.5e-6, 12.75e-6)))

# start-up and precharge benches: reset held for the first 2 us
PRECHARGE_END = 1.99e-6

# kit resistor check: thermal noise read below the resistors' own
# capacitance corner, within 5% of sqrt(4kTR)
RESISTOR_NOISE_AT = 1e5
RESISTOR_NOISE_TOLERANCE = 0.05

# Gate bands that hold every cell within 1% at gm/Id up to 20. The trim
# devices carry a fifth of a unit, so vbn and vbnf get five times the band.
# A cascode gate moves its cell only through the source's output conductance,
# which is far below the source's gm, so the mirror band holds vcp and vcn
# with room to spare.
SETTLE_BANDS = {"vbp": 0.5e-3, "vbn0": 0.5e-3, "vbn": 2.5e-3, "vbnf": 2.5e-3, "vcp": 0.5e-3, "vcn": 0.5e-3}


def table(folder, name):
    return measure.read_table(os.path.join(folder, name))


def pump_run(folder, name, level):
    """Charge per cycle in the last two windows of one lock run, and its phase error."""
    data = table(folder, name)
    t = measure.column(data, "time")
    cycles = t[-1] / PERIOD
    if abs(cycles - round(cycles)) > 1e-3:
        raise measure.MeasureError(f"{name} stops at {t[-1]:g} s, between two cycles")
    charges = measure.window_charges(t, measure.column(data, "i(vhold)"), PERIOD, CYCLES)
    error = (measure.pulse_width(t, measure.column(data, "v(up_s)"), level)
             - measure.pulse_width(t, measure.column(data, "v(dn_s)"), level))
    return charges, error


def phase_charge(first, second):
    """Phase-error charge per cycle between two runs in the last window, its drift and the drift's share of its tolerance."""
    earlier = first[0][0] - second[0][0]
    later = first[0][1] - second[0][1]
    return later, later - earlier, measure.drift_ratio(earlier, later, SETTLED_SHARE * abs(later))


def held_current(folder, name):
    """Output current with one cell held on and the output held, in the later half of the run, and its drift ratio."""
    data = table(folder, name)
    t = measure.column(data, "time")
    current = measure.column(data, "i(vhold)")
    middle = (t[0] + t[-1]) / 2
    earlier = measure.average(t, current, t[0] + (middle - t[0]) / 2, middle)
    later = measure.average(t, current, middle, t[-1])
    return later, measure.drift_ratio(earlier, later, HELD_SHARE * abs(later))


def pump(folder):
    """Pump gain near lock from the runs with UP first and DN first, and from both together and the held cells where they were run."""
    level = supply() / 2
    up = pump_run(folder, "pump_up.txt", level)
    down = pump_run(folder, "pump_down.txt", level)
    if not up[1] > down[1]:
        raise measure.MeasureError(f"phase errors {up[1]:g} and {down[1]:g} s are not in falling order")
    charge, drift, ratio = phase_charge(up, down)
    gain = charge / (up[1] - down[1])

    figures = {"icp_ua": gain * 1e6, "charge_fc": charge * 1e15, "charge_drift_fc": drift * 1e15}
    ratios = [ratio]

    # DC cell currents, UP into the held output and DN out of it, where they were run
    held = [os.path.exists(os.path.join(folder, name)) for name in HELD_TABLES]
    if any(held):
        i_up, held_up_ratio = held_current(folder, HELD_TABLES[0])
        i_down, held_down_ratio = held_current(folder, HELD_TABLES[1])
        if not (i_up > 0 and i_down < 0):
            raise measure.MeasureError(f"held currents {i_up:g} and {i_down:g} A do not flow UP in and DN out")
        dc = (i_up - i_down) / 2
        figures["idc_ua"] = dc * 1e6
        figures["gain_error_pct"] = 100 * (gain - dc) / dc
        figures["held_drift_ratio"] = max(held_up_ratio, held_down_ratio)

    # UP and DN gains about zero phase error
    if os.path.exists(os.path.join(folder, "pump_zero.txt")):
        zero = pump_run(folder, "pump_zero.txt", level)
        charges = (up[0][1], zero[0][1], down[0][1])
        ratios.append(phase_charge(up, zero)[2])
        ratios.append(phase_charge(zero, down)[2])
        _, gain_up, gain_down = measure.pump_gains(charges, (up[1], zero[1], down[1]))
        figures["asym_pct"] = measure.asymmetry_percent(gain_up, gain_down)
    figures["drift_ratio"] = max(ratios)
    return figures


def lock_charge(folder):
    """Net charge per cycle in the last window, its drift from the window before and the drift's share of its tolerance."""
    data = table(folder, "lock.txt")
    earlier, later = measure.window_charges(measure.column(data, "time"), measure.column(data, "i(vlf)"),
                                            PERIOD, CHARGE_CYCLES)
    tolerance = CHARGE_TOLERANCE + CHARGE_TOLERANCE_SHARE * abs(later)
    return later, later - earlier, measure.drift_ratio(earlier, later, tolerance)


def charge(folder):
    net, drift, ratio = lock_charge(folder)
    return {"net_fc": abs(net) * 1e15, "signed_fc": net * 1e15, "drift_fc": drift * 1e15, "drift_ratio": ratio}


def charge_run(folder):
    """The charge figures, and in a mismatch sample also its reading over the model's sigma."""
    figures = charge(folder)
    run_deck = os.path.join(folder, "run.sp")
    if spread.draws_mismatch(run_deck):
        sigma, _ = spread.predicted_charge_sigma(run_deck, supply(), os.path.join(folder, "cells.spice"))
        figures["signed_sigmas"] = measure.in_sigmas(figures["signed_fc"] * 1e-15, sigma)
    return figures


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise measure.MeasureError("SIGNOFF_VDD is not set to a number") from error


def power(folder):
    """Supply power over the charge bench's last window, with the drift ratio of its net charge."""
    vdd = supply()
    _, _, ratio = lock_charge(folder)
    data = table(folder, "lock.txt")
    t = measure.column(data, "time")
    drawn = -measure.column(data, "i(vdd)")
    current = measure.average(t, drawn, t[-1] - CHARGE_CYCLES * PERIOD, t[-1])
    return {"power_mw": vdd * current * 1e3, "drift_ratio": ratio}


def match(folder):
    up = measure.column(table(folder, "match_up.txt"), "i(vhold)")
    down = measure.column(table(folder, "match_down.txt"), "i(vhold)")
    if up.shape != down.shape:
        raise measure.MeasureError("UP and DN sweeps differ in length")
    if np.any(up <= 0) or np.any(down >= 0):
        raise measure.MeasureError("a cell current flows the wrong way")
    return {"mismatch_pct": measure.worst_mismatch_percent(up, down)}


def mc(folder):
    up_table = table(folder, "match_up.txt")
    up = measure.column(up_table, "i(vhold)")
    down = measure.column(table(folder, "match_down.txt"), "i(vhold)")
    vout = measure.column(up_table, "v-sweep")
    middle = int(np.argmin(np.abs(vout - (vout[0] + vout[-1]) / 2)))
    if abs(vout[middle] - (vout[0] + vout[-1]) / 2) > 1e-3:
        raise measure.MeasureError("the sweep has no point at mid-rail")
    if up[middle] <= 0 or down[middle] >= 0:
        raise measure.MeasureError("a cell current flows the wrong way")
    return {"mismatch_pct": float(measure.mismatch_percent(up[middle], down[middle]))}


def offset(folder):
    """Worst |v(dump) - v(cpout)| over the output range, in mV."""
    data = table(folder, "offset.txt")
    return {"buffer_offset_mv": 1e3 * float(np.max(np.abs(measure.column(data, "offset"))))}


def mc_run(folder):
    """The mismatch sample's reading, and that reading over the model's sigma."""
    figures = mc(folder)
    sigma = 100 * spread.predicted_mismatch_sigma(os.path.join(folder, "run.sp"), supply())
    figures["mismatch_sigmas"] = measure.in_sigmas(figures["mismatch_pct"], sigma)
    return figures


def trim_currents(folder, name, sign):
    """Cell currents at codes 0 to 15, positive in the cell's own direction."""
    data = table(folder, name)
    codes = measure.column(data, "code")
    if not np.array_equal(codes, np.arange(TRIM_CODES)):
        raise measure.MeasureError(f"{name} does not hold codes 0 to {TRIM_CODES - 1} in order")
    current = sign * measure.column(data, "current")
    if np.any(current <= 0):
        raise measure.MeasureError(f"{name}: a cell current flows the wrong way")
    return current


def trim_step(folder):
    """Smallest and largest step of the UP current between adjacent codes, in % of the code-8 current."""
    current = trim_currents(folder, "trim_up.txt", 1)
    steps = measure.trim_steps_percent(current, TRIM_NOMINAL_CODE)
    return {"step_pct": [float(np.min(steps)), float(np.max(steps))]}


def loop_curve(folder, loop):
    """Frequency and loop gain T of one amplifier from its two injection runs."""
    voltage = table(folder, f"loop_{loop}_v.txt")
    current = table(folder, f"loop_{loop}_i.txt")
    frequency = measure.column(voltage, "frequency")
    if not np.allclose(frequency, measure.column(current, "frequency")):
        raise measure.MeasureError("the two injection runs have different frequencies")
    tv = -measure.complex_column(voltage, "drive") / measure.complex_column(voltage, "load")
    into_driver = measure.complex_column(current, "vinj")
    ti = into_driver / (1 - into_driver)
    return frequency, measure.loop_gain(tv, ti)


def loop_margin(folder, loop):
    return measure.phase_margin(*loop_curve(folder, loop))


def stability(folder):
    _, dump = loop_margin(folder, "dump")
    _, replica = loop_margin(folder, "replica")
    return {"pm_dump_deg": dump, "pm_replica_deg": replica}


def leak(folder):
    data = table(folder, "leak.txt")
    t = measure.column(data, "time")
    current = measure.average(t, measure.column(data, "i(vhold)"), t[-1] / 2, t[-1])
    return {"leak_na": abs(current) * 1e9}


def testpin(folder):
    data = table(folder, "testpin.txt")
    t = measure.column(data, "time")
    pairs = []
    for normal, test in TEST_PIN_WINDOWS:
        pairs.append((measure.average(t, measure.column(data, "i(vatest)"), *test),
                      measure.average(t, measure.column(data, "i(vhold)"), *normal)))
    return {"error_pct": measure.test_pin_error_percent(pairs)}


def precharge(folder):
    """Distance of cpout inside the output range as precharge ends."""
    vdd = supply()
    data = table(folder, "precharge.txt")
    cpout = float(np.interp(PRECHARGE_END, measure.column(data, "time"), measure.column(data, "v(cpout)")))
    return {"pre_margin_mv": min(cpout - RANGE_MARGIN, vdd - RANGE_MARGIN - cpout) * 1e3}


def gate_times(t, data):
    """Time after which each cell gate stays within its band."""
    return {name: measure.settle_time(t, measure.column(data, name), band) for name, band in SETTLE_BANDS.items()}


def startup(folder):
    """Time until every cell gate is settled and cpout is inside the output range."""
    vdd = supply()
    data = table(folder, "startup.txt")
    t = measure.column(data, "time")
    gates = gate_times(t, data)
    cpout_in = measure.time_inside(t, measure.column(data, "v(cpout)"), RANGE_MARGIN, vdd - RANGE_MARGIN)
    figures = {"settle_us": max(cpout_in, *gates.values()) * 1e6, "cpout_in_us": cpout_in * 1e6}
    figures.update({f"{name}_us": value * 1e6 for name, value in gates.items()})
    return figures


def recover_times(t, data, vdd):
    """Times from the command until cpout is in range and each cell gate is settled again."""
    cpout = measure.column(data, "v(cpout)")
    stuck = t < STUCK_UNTIL
    if not np.any(stuck) or np.all(stuck):
        raise measure.MeasureError(f"the run must span the command at {STUCK_UNTIL:g} s")
    if np.min(cpout[stuck]) > RANGE_MARGIN and np.max(cpout[stuck]) < vdd - RANGE_MARGIN:
        raise measure.MeasureError("the output never left the range while it was held")
    after = ~stuck
    times = {"cpout": measure.time_inside(t[after], cpout[after], RANGE_MARGIN, vdd - RANGE_MARGIN)}
    for name, band in SETTLE_BANDS.items():
        times[name] = measure.settle_time(t[after], measure.column(data, name)[after], band)
    return {name: value - STUCK_UNTIL for name, value in times.items()}


def recover(folder):
    """Worst recovery of the runs with cpout held at the supply and at 0 V."""
    vdd = supply()
    runs = []
    for name in ("recover_high.txt", "recover_low.txt"):
        data = table(folder, name)
        runs.append(recover_times(measure.column(data, "time"), data, vdd))
    high, low = (max(times.values()) for times in runs)
    figures = {"return_us": max(high, low) * 1e6, "return_high_us": high * 1e6, "return_low_us": low * 1e6}
    figures.update({f"{name}_us": max(times[name] for times in runs) * 1e6 for name in runs[0]})
    return figures


def resistor_noise(folder):
    """Noise of each kit resistor against 4kT/R, refused when a model is silent or off."""
    values = table(folder, "resistors.txt")
    temp_c = float(measure.column(values, "temp_c")[0])
    ratios = {}
    for name in ("rppd", "rhigh"):
        data = table(folder, f"noise_{name}.txt")
        density = measure.value_at(measure.column(data, "frequency"), measure.column(data, "onoise_spectrum"),
                                   RESISTOR_NOISE_AT)
        ratio = measure.thermal_noise_ratio(density, float(measure.column(values, f"r_{name}")[0]), temp_c)
        if abs(ratio - 1) > RESISTOR_NOISE_TOLERANCE:
            raise measure.MeasureError(f"{name} gives {ratio:.3f} times the thermal noise of its resistance")
        ratios[f"{name}_noise_ratio"] = ratio
    return ratios


def noise(folder):
    checks = resistor_noise(folder)
    data = table(folder, "noise.txt")
    density = measure.value_at(measure.column(data, "frequency"), measure.column(data, "onoise_spectrum"), 1e6)
    return {"in_pa_rthz": density * 1e12, **checks}


BENCHES = {
    "pump": pump, "charge": charge_run, "power": power, "match": match, "mc": mc_run,
    "stability": stability, "leak": leak, "testpin": testpin, "startup": startup, "noise": noise,
    "recover": recover, "precharge": precharge, "trim_step": trim_step, "offset": offset,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: post.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[argv[1]](folder)
    except (measure.MeasureError, ModelError) as error:
        print(f"post.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        for each in np.atleast_1d(value):
            print(f"{name} = {each:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

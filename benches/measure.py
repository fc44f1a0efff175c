"""Measurements of the charge-pump testbenches"""

import math

import numpy as np


class MeasureError(ValueError):
    pass


# tables written by wrdata

def read_table(path):
    """Read a wrdata table with one x column and a header of vector names."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    names = []
    for name in (field.lower() for field in lines[0]):
        # wrdata heads a complex vector's real and imaginary columns alike
        if names and names[-1] == name:
            names[-1] = f"re({name})"
            name = f"im({name})"
        names.append(name)
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    key = name.lower()
    if key not in table:
        raise MeasureError(f"no vector {name} in the table ({', '.join(sorted(table))})")
    return table[key]


def complex_column(table, name):
    """A complex AC vector, written by wrdata as real and imaginary columns."""
    real = column(table, f"re({name})")
    imaginary = column(table, f"im({name})")
    return real + 1j * imaginary


# charge and current

def integrate(t, y, start, stop):
    """Trapezoidal integral of y over [start, stop] on a non-uniform grid."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.size < 2 or t.shape != y.shape:
        raise MeasureError("integral needs two equal vectors of two points or more")
    if not np.all(np.diff(t) >= 0):
        raise MeasureError("time is not monotonic")
    if start < t[0] or stop > t[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} is outside the data {t[0]:g} to {t[-1]:g}")
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(grid, t, y)
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2))


def charge_per_cycle(t, current, start, period, cycles):
    """Net charge per cycle over a whole number of cycles."""
    if cycles < 1 or period <= 0:
        raise MeasureError("need a positive period and at least one cycle")
    return integrate(t, current, start, start + cycles * period) / cycles


def window_charges(t, current, period, cycles):
    """Charge per cycle over the last two windows of whole cycles, earlier first.

    Both windows end on the record's last whole cycle, counted back from its
    end, so the record must stop on a cycle boundary of the stimulus.
    """
    t = np.asarray(t, dtype=float)
    if t.size < 2:
        raise MeasureError("a charge window needs two points or more")
    stop = t[-1]
    middle = stop - cycles * period
    start = middle - cycles * period
    return (charge_per_cycle(t, current, start, period, cycles),
            charge_per_cycle(t, current, middle, period, cycles))


def require_settled(earlier, later, tolerance, what):
    """Refuse a figure that still moves by more than tolerance between two windows."""
    if drift_ratio(earlier, later, tolerance) > 1:
        raise MeasureError(f"{what} has not settled: it moves by {later - earlier:.3g} between the last two windows, "
                           f"more than {tolerance:.3g}")
    return later


def drift_ratio(earlier, later, tolerance):
    """Change of a reading between its last two windows over the change allowed."""
    if not (math.isfinite(earlier) and math.isfinite(later)):
        raise MeasureError(f"readings {earlier:g} and {later:g} are not both finite")
    if not tolerance > 0:
        raise MeasureError("a settling tolerance must be positive")
    return abs(later - earlier) / tolerance


def pulse_width(t, y, level, after=0.0):
    """Width of the first pulse after a given time, between its crossings of a level."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    rise = first_crossing(t, y, level, after, falling=False)

    # look for the fall only once the pulse is above the level
    high = np.nonzero((t > rise) & (y > level))[0]
    if high.size == 0:
        raise MeasureError(f"no pulse above {level:g} after {rise:g} s")
    return first_crossing(t, y, level, t[high[0]], falling=True) - rise


def pump_gains(charges, errors):
    """Pump gain across the whole phase-error range, and the UP and DN gains about zero error.

    charges and errors are those of the runs with UP first, with both together
    and with DN first, in that order. A phase error is positive with UP first.
    """
    (q_up, q_zero, q_down), (error_up, error_zero, error_down) = charges, errors
    if not error_up > error_zero > error_down:
        raise MeasureError(f"phase errors {error_up:g}, {error_zero:g}, {error_down:g} s are not in falling order")
    gain = (q_up - q_down) / (error_up - error_down)
    gain_up = (q_up - q_zero) / (error_up - error_zero)
    gain_down = (q_zero - q_down) / (error_zero - error_down)
    return gain, gain_up, gain_down


def asymmetry_percent(gain_up, gain_down):
    """|Gup - Gdn| over their mean, in percent."""
    mean = (gain_up + gain_down) / 2
    if mean <= 0:
        raise MeasureError("the mean pump gain is not positive")
    return 100 * abs(gain_up - gain_down) / mean


def average(t, y, start, stop):
    return integrate(t, y, start, stop) / (stop - start)


# matching

def mismatch_percent(i_up, i_down):
    """Signed (Iup - Idn) / Icp in percent, Icp the mean of both magnitudes."""
    i_up = np.abs(np.asarray(i_up, dtype=float))
    i_down = np.abs(np.asarray(i_down, dtype=float))
    icp = (i_up + i_down) / 2
    if np.any(icp <= 0):
        raise MeasureError("a cell current is zero")
    return 100 * (i_up - i_down) / icp


def in_sigmas(value, sigma):
    """A reading in units of a predicted sigma."""
    if not (sigma > 0 and math.isfinite(sigma)) or not math.isfinite(value):
        raise MeasureError(f"a reading of {value:g} against a sigma of {sigma:g}")
    return value / sigma


def trim_steps_percent(current, nominal_code):
    """Steps between adjacent codes over the current at the nominal code, in %."""
    current = np.asarray(current, dtype=float)
    if current.ndim != 1 or current.size <= nominal_code:
        raise MeasureError("the trim sweep has no nominal code")
    if current[nominal_code] <= 0:
        raise MeasureError("the current at the nominal code is not positive")
    return 100 * np.diff(current) / current[nominal_code]


def worst_mismatch_percent(i_up, i_down):
    """Largest |Iup - Idn| / Icp over a sweep, in percent."""
    values = mismatch_percent(i_up, i_down)
    if values.size == 0:
        raise MeasureError("empty sweep")
    return float(np.max(np.abs(values)))


def test_pin_error_percent(pairs):
    """Worst |Itest / Inormal - 1| in percent over (test, normal) pairs."""
    worst = None
    for test, normal in pairs:
        if normal == 0:
            raise MeasureError("normal-mode current is zero")
        error = abs(test / normal - 1) * 100
        worst = error if worst is None else max(worst, error)
    if worst is None:
        raise MeasureError("no current pairs")
    return worst


# loop gain by double injection

def loop_gain(tv, ti):
    """Loop gain from the voltage and current injection ratios (Middlebrook)."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """Crossover frequency and phase margin in degrees of a loop gain T.

    T is positive at low frequency for negative feedback, so the margin is
    180 degrees plus the unwrapped phase at the first fall through unity.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.shape != gain.shape:
        raise MeasureError("loop gain needs equal vectors of two points or more")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(gain)):
        raise MeasureError("loop gain or frequency is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must be positive and rising")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} is below unity at the first frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls to unity")
    k = below[0]
    log_f = np.log10(frequency[k - 1:k + 1])
    log_m = np.log10(magnitude[k - 1:k + 1])
    share = (0 - log_m[0]) / (log_m[1] - log_m[0])
    crossover = 10 ** (log_f[0] + share * (log_f[1] - log_f[0]))
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return float(crossover), float(180 + phase_at)


# settling

def time_after_last(t, outside, message):
    """First time after the last sample flagged outside; raises with message if that is the last one."""
    flagged = np.nonzero(outside)[0]
    if flagged.size == 0:
        return float(t[0])
    if flagged[-1] == t.size - 1:
        raise MeasureError(message)
    return float(t[flagged[-1] + 1])


def settle_time(t, y, tolerance, final=None):
    """Time after which y stays within tolerance (absolute) of its final value."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.size < 2 or t.shape != y.shape:
        raise MeasureError("settling needs equal vectors of two points or more")
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    target = y[-1] if final is None else final
    return time_after_last(t, np.abs(y - target) > tolerance, "the signal has not settled by the end of the run")


def time_inside(t, y, low, high):
    """Time after which y stays between two levels."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.size < 2 or t.shape != y.shape:
        raise MeasureError("a range check needs equal vectors of two points or more")
    if not low < high:
        raise MeasureError(f"the range {low:g} to {high:g} is empty")
    return time_after_last(t, (y < low) | (y > high), f"the signal ends outside {low:g} to {high:g}")


def first_crossing(t, y, level, after, falling=True):
    """First time after a given time that y crosses a level in one direction."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    sign = -1 if falling else 1
    later = np.nonzero(t >= after)[0]
    if later.size < 2:
        raise MeasureError(f"no data after {after:g} s")
    start = later[0]
    beyond = np.nonzero(sign * (y[start:] - level) >= 0)[0]
    if beyond.size == 0:
        raise MeasureError(f"the signal never crosses {level:g} after {after:g} s")
    k = start + beyond[0]
    if k == start:
        return float(t[k])
    share = (level - y[k - 1]) / (y[k] - y[k - 1])
    return float(t[k - 1] + share * (t[k] - t[k - 1]))


# noise

def value_at(frequency, spectrum, at):
    """Log-log interpolation of a spectrum at one frequency."""
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz is outside the sweep")
    if np.any(spectrum <= 0):
        raise MeasureError("a noise density that is not positive")
    return float(10 ** np.interp(math.log10(at), np.log10(frequency), np.log10(spectrum)))


BOLTZMANN = 1.380649e-23


def thermal_noise_ratio(density, resistance, temp_c):
    """A resistor's voltage noise density against sqrt(4kTR)."""
    if not resistance > 0:
        raise MeasureError(f"a resistance of {resistance:g} ohm")
    kelvin = temp_c + 273.15
    if not kelvin > 0:
        raise MeasureError(f"a temperature of {temp_c:g} C")
    if not density >= 0:
        raise MeasureError(f"a noise density of {density:g}")
    return density / math.sqrt(4 * BOLTZMANN * kelvin * resistance)

"""Net charge per cycle in lock"""

import numpy as np

from benches import measure

from .spice import ModelError


def on_time(t, drive, after, pulses):
    """Mean width of the next pulses of a switch pair's gate difference above zero.

    The pair steers the cell current to the output while drive is positive, and
    splits it equally at zero. Derived here.
    """
    widths = []
    # start where the pair is steered away, so that no pulse is cut short
    away = np.nonzero((np.asarray(t) >= after) & (np.asarray(drive) < 0))[0]
    if away.size == 0:
        raise ModelError(f"the switch pair never steers away after {after:g} s")
    start = float(t[away[0]])
    for _ in range(pulses):
        try:
            rise = measure.first_crossing(t, drive, 0.0, start, falling=False)
            fall = measure.first_crossing(t, drive, 0.0, rise + 1e-12, falling=True)
        except measure.MeasureError as error:
            raise ModelError(f"switch pulse: {error}") from error
        widths.append(fall - rise)
        start = fall + 1e-12
    return float(np.mean(widths))


def rise_time(t, drive, after):
    """Time of the first rise of a switch pair's gate difference through zero after a given time."""
    try:
        return measure.first_crossing(t, drive, 0.0, after, falling=False)
    except measure.MeasureError as error:
        raise ModelError(f"switch edge: {error}") from error


def folded_shape(t, y, start, period, cycles, bins):
    """Mean of y at bins evenly spaced phases of the cycle, over whole cycles from start."""
    if cycles < 1 or bins < 4:
        raise ModelError("a cycle's shape needs one cycle and four phases or more")
    t = np.asarray(t, dtype=float)
    if start < t[0] or start + cycles * period > t[-1] + 1e-15:
        raise ModelError(f"cycles from {start:g} s run past the record, {t[0]:g} to {t[-1]:g} s")
    phase = np.arange(bins) / bins * period
    samples = [np.interp(start + k * period + phase, t, y) for k in range(cycles)]
    return phase, np.mean(samples, axis=0)


def zero_phase(lock_charge, advance, i_up, i_down, t_up, t_down):
    """Net charge and on-times at zero phase error, from a run in which one pulse started early by advance.

    An advance of UP (positive) adds i_up advance to the charge and advance to UP's
    on-time, and an advance of DN takes i_down |advance| and adds it to DN's.
    Derived here.
    """
    up_advance = np.maximum(advance, 0)
    down_advance = np.maximum(-np.asarray(advance, dtype=float), 0)
    return (np.asarray(lock_charge) - i_up * up_advance + i_down * down_advance,
            np.asarray(t_up) - up_advance, np.asarray(t_down) - down_advance)


def switching_residual(block_charge, i_up, i_down, t_up, t_down, buffer_charge):
    """Channel charge and feedthrough left after a whole period.

    The charge that a held output takes a cycle in the driver bench, less the
    static currents over their on-times and the steering nodes' charge.
    Derived here.
    """
    return block_charge - (i_up * t_up - i_down * t_down) - buffer_charge


def net_charge(mismatch, icp, t_up, t_down, buffer_offset, steer_capacitance, residual):
    """Net charge into cpout a cycle, UP positive.

    The sum of four terms: static mismatch over the mean on-time, UP against
    DN on-time at Icp, the dump buffer offset across both steering nodes, and
    the switching residual. The steering nodes sit at the dump voltage while
    away and release C (v_dump - v_cpout) into the output as they steer to it,
    UP and DN alike. Derived here.
    """
    if np.any(np.asarray(icp) <= 0):
        raise ModelError("the pump current is not positive")
    terms = charge_terms(mismatch, icp, t_up, t_down, buffer_offset, steer_capacitance, residual)
    return sum(terms.values())


def charge_terms(mismatch, icp, t_up, t_down, buffer_offset, steer_capacitance, residual):
    mean_on = (np.asarray(t_up) + np.asarray(t_down)) / 2
    return {
        "static": np.asarray(mismatch) * icp * mean_on,
        "on_time": np.asarray(icp) * (np.asarray(t_up) - np.asarray(t_down)),
        "buffer": np.asarray(buffer_offset) * np.asarray(steer_capacitance),
        "residual": np.asarray(residual, dtype=float),
    }

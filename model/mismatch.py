"""UP/DN mismatch against output voltage"""

import numpy as np

from .spice import ModelError

# main units of each polarity against the one replica unit
MAIN_UNITS = 4


def ratio_error(main, replica, units=MAIN_UNITS):
    """Main-to-replica current ratio error, main / (units * replica) - 1.

    The main cells are four times the replica on the same gates and drain
    voltages, so this ratio error is what the replica cannot correct.
    Derived here.
    """
    main = np.asarray(main, dtype=float)
    replica = np.asarray(replica, dtype=float)
    if np.any(replica <= 0) or np.any(main <= 0):
        raise ModelError("a cell current is not positive")
    return main / (units * replica) - 1


def input_error(offset, output, level, gain):
    """Replica amplifier input error v(rep) - v(cpout), offset plus output over gain.

    offset is the input that puts the output at level, and gain the
    large-signal gain from there to the output that the loop needs.
    Derived here.
    """
    gain = np.asarray(gain, dtype=float)
    if np.any(gain <= 0):
        raise ModelError("the replica amplifier gain is not positive")
    return np.asarray(offset, dtype=float) + (np.asarray(output, dtype=float) - level) / gain


def conductance_term(g_up, g_down, rep_error, unit_current):
    """(Iup - Idn) / Icp from rep standing off cpout.

    The replica loop makes the replica UP and DN currents equal at rep, not at
    cpout. The UP unit loses g_up (v_cpout - v_rep) and the DN unit gains
    g_down (v_cpout - v_rep) at the output, so the main cells differ by
    (g_up + g_down)(v_rep - v_cpout) a unit. g_up is -dIup/dv and g_down
    dIdn/dv, both positive. Derived here.
    """
    unit_current = np.asarray(unit_current, dtype=float)
    if np.any(unit_current <= 0):
        raise ModelError("the unit current is not positive")
    return (np.asarray(g_up, dtype=float) + np.asarray(g_down, dtype=float)) \
        * np.asarray(rep_error, dtype=float) / unit_current


def mismatch(error_up, error_down, g_up, g_down, rep_error, unit_current):
    """(Iup - Idn) / Icp as a fraction, to first order in each error."""
    return (np.asarray(error_up, dtype=float) - np.asarray(error_down, dtype=float)
            + conductance_term(g_up, g_down, rep_error, unit_current))


def agreement(model_pct, transistor_pct):
    """Worst |model - transistor| in percentage points."""
    model_pct = np.asarray(model_pct, dtype=float)
    transistor_pct = np.asarray(transistor_pct, dtype=float)
    if model_pct.shape != transistor_pct.shape or model_pct.size == 0:
        raise ModelError("model and transistor mismatch have different points")
    return float(np.max(np.abs(model_pct - transistor_pct)))

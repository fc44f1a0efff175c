"""Output leakage in tri-state"""

import numpy as np


def leakage(core, amplifier_inputs, mux):
    """Current out of cpout with both cells on the dump node.

    The sum of the off output switches, the inputs of both amplifiers and the
    guarded test and precharge paths, each signed as current out of the
    macro. Derived here.
    """
    return np.asarray(core, dtype=float) + np.asarray(amplifier_inputs, dtype=float) \
        + np.asarray(mux, dtype=float)


def worst(values):
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])

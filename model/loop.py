"""Static phase offset and reference spur in the CDR loop"""

import math

import numpy as np

from .spice import ModelError

# Assumptions of the model: the loop filter of the start-up testbench
# (2 pF at cpout, 2 kohm in series with 20 pF) and a VCO gain of 1 GHz/V,
# updated at 625 MHz.
FILTER_C2 = 2e-12
FILTER_R = 2e3
FILTER_C1 = 20e-12
VCO_GAIN = 1e9
UPDATE_RATE = 625e6


def phase_offset(net_charge, icp):
    """Static phase offset in seconds, UP leading positive.

    In lock the net charge a cycle is zero, so the loop moves the PFD edges
    until Icp times the offset cancels the pump's own net charge. Derived here.
    """
    icp = np.asarray(icp, dtype=float)
    if np.any(icp <= 0):
        raise ModelError("the pump current is not positive")
    return -np.asarray(net_charge, dtype=float) / icp


def filter_impedance(frequency, c2=FILTER_C2, resistance=FILTER_R, c1=FILTER_C1):
    s = 2j * math.pi * frequency
    return 1 / (s * c2 + 1 / (resistance + 1 / (s * c1)))


def ripple_current(edge_charges, mismatch_current, on_time, frequency=UPDATE_RATE):
    """Amplitude of the output current at the update rate in lock.

    edge_charges are (time, charge) pairs, and the mismatch current flows
    from 0 to the on-time. Derived here.
    """
    omega = 2 * math.pi * frequency
    period = 1 / frequency
    phasor = sum(charge * np.exp(-1j * omega * time) for time, charge in edge_charges)
    phasor += mismatch_current * (1 - np.exp(-1j * omega * on_time)) / (1j * omega)
    return 2 * abs(phasor) / period


def spur_dbc(ripple, frequency=UPDATE_RATE, vco_gain=VCO_GAIN):
    """Sideband of the VCO at the update rate, narrow-band FM. Derived here."""
    voltage = ripple * abs(filter_impedance(frequency))
    deviation = vco_gain * voltage / frequency
    if deviation <= 0:
        return -math.inf
    return 20 * math.log10(deviation / 2)


def lock_spur(net_charge, mismatch_current, on_time, start_charges, end_charges):
    """Spur in lock from the pump's charges.

    The correction pulse that cancels the net charge and the charges released
    as the cells steer to the output (start_charges) sit at the leading edge,
    and those of the trailing edge (end_charges) at the on-time.
    """
    edges = [(0.0, -net_charge + start_charges), (on_time, end_charges)]
    return spur_dbc(ripple_current(edges, mismatch_current, on_time))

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


def cycle_coefficient(phase, current, period):
    """c1 = (1/T) integral over one cycle of i(t) exp(-j w t), from samples at evenly spaced phases.

    The tone of the current at the update rate then has the amplitude 2|c1|.
    """
    phase = np.asarray(phase, dtype=float)
    current = np.asarray(current, dtype=float)
    if phase.size < 4 or phase.shape != current.shape:
        raise ModelError("a cycle's current needs equal vectors of four samples or more")
    if not np.allclose(np.diff(phase), period / phase.size, rtol=1e-6, atol=0):
        raise ModelError("the current is not sampled evenly over exactly one cycle")
    return complex(np.mean(current * np.exp(-2j * math.pi * phase / period)))


def lock_ripple(phase, current, net_charge, edge_time, period=1 / UPDATE_RATE):
    """Amplitude of the output current's tone at the update rate in lock.

    current is the block's own output current over one cycle at zero phase
    error, whose net charge is net_charge. In lock the loop cancels that charge
    with a phase offset, so a charge -net_charge flows at the leading switch
    edge, edge_time, while one switch pair is on and the other not yet.
    Derived here.
    """
    correction = -net_charge * np.exp(-2j * math.pi * edge_time / period) / period
    return 2 * abs(cycle_coefficient(phase, current, period) + correction)


def voltage_spur_dbc(voltage, frequency=UPDATE_RATE, vco_gain=VCO_GAIN):
    """Sideband of the VCO from a tone of amplitude voltage on its control, narrow-band FM.

    The peak frequency deviation over the tone's frequency is the modulation
    index, and each sideband is half of it. Derived here.
    """
    if voltage < 0 or frequency <= 0:
        raise ModelError("a tone needs a positive frequency and an amplitude of 0 or more")
    deviation = vco_gain * voltage / frequency
    if deviation == 0:
        return -math.inf
    return 20 * math.log10(deviation / 2)


def spur_dbc(ripple, frequency=UPDATE_RATE, vco_gain=VCO_GAIN, impedance=None):
    """Sideband of the VCO from a current tone of amplitude ripple into the loop filter.

    The filter's impedance at the tone is the nominal one unless a simulated
    one is given.
    """
    if impedance is None:
        impedance = filter_impedance(frequency)
    return voltage_spur_dbc(ripple * abs(impedance), frequency, vco_gain)

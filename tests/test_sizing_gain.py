"""Predicted against simulated amplifier gain."""

import json
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from sizing import check, fit, sweep  # noqa: E402

BUILD = ROOT / "build" / "sizing"
DECK = ROOT / "tests" / "cases" / "amp_gain_typ.sp"

# Fitted gm, gmb and gds at the simulated operating point, in the two-node
# first-stage equations, came within 0.5 dB of ngspice at typical. The held-out
# gds error of the fits (up to about 10% RMS) moves the gain by up to 1 dB.
TOLERANCE_DB = 1.5

# The unity-gain estimate gm/Cc leaves out the wiring and the load's pole
UGB_TOLERANCE = 0.15


def test_predicted_gain_near_ngspice(tmp_path):
    assert (BUILD / "fits_quadratic.json").exists(), "fits missing, run make sizing first"
    assert shutil.which("ngspice"), "ngspice not found"

    # Simulate the follower loop and its operating point at typical
    print(f"running ngspice on {DECK.name}")
    sweep.run_ngspice(DECK, tmp_path)
    loop_table = measure.read_table(tmp_path / "amp_gain_typ.txt")
    frequency = measure.column(loop_table, "frequency")
    loop = measure.column(loop_table, "real(loop)") + 1j * measure.column(loop_table, "imag(loop)")
    simulated_db = float(20 * np.log10(abs(loop[0])))
    unity, margin = measure.phase_margin(frequency, loop)

    # Predict from the fits at that operating point
    operating = check.operating_point(measure.read_table(tmp_path / "amp_op.txt"))
    size = check.circuit_sizes(ROOT / "circuits" / "cp_amp.spice")
    predicted = check.predict(fit.load_models(BUILD / "fits_quadratic.json"), size, operating)
    with open(BUILD / "amp_typ.json") as handle:
        planned = json.load(handle)["cases"]["both_+0uA"]
    print(f"gain: ngspice {simulated_db:.1f} dB, fits at the simulated operating point "
          f"{predicted['gain_db']:.1f} dB, sizing plan {planned['gain_db']:.1f} dB")
    print(f"unity gain: ngspice {unity / 1e6:.2f} MHz (PM {margin:.1f} deg), fits "
          f"{predicted['ugb_hz'] / 1e6:.2f} MHz, sizing plan {planned['ugb_hz'] / 1e6:.2f} MHz")
    assert predicted["gain_db"] == pytest.approx(simulated_db, abs=TOLERANCE_DB)
    assert predicted["ugb_hz"] == pytest.approx(unity, rel=UGB_TOLERANCE)

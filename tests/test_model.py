"""Error and noise model"""

import math
import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from benches import measure  # noqa: E402
from model import blocks, charge, leakage, loop, mismatch, noise, spice  # noqa: E402
from model.spice import ModelError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "model")


# mismatch

def test_ratio_error_of_four_units():
    error = mismatch.ratio_error(101e-6, 25e-6)
    print("ratio error:", error)
    assert error == pytest.approx(0.01, abs=1e-12)


def test_ratio_error_refuses_a_reversed_current():
    with pytest.raises(ModelError):
        mismatch.ratio_error(101e-6, -25e-6)


def test_input_error_is_offset_plus_output_over_gain():
    error = mismatch.input_error(1e-3, 0.3, 0.6, 1000.0)
    print("input error:", error)
    assert error == pytest.approx(0.7e-3, rel=1e-9)


def test_rep_above_cpout_makes_up_larger():
    # rep 1 mV above cpout: the UP unit gains and the DN unit loses at the output
    term = mismatch.conductance_term(1e-7, 3e-7, 1e-3, 25e-6)
    print("conductance term:", term)
    assert term == pytest.approx(1.6e-5, rel=1e-9)
    assert mismatch.conductance_term(1e-7, 3e-7, -1e-3, 25e-6) == pytest.approx(-1.6e-5, rel=1e-9)


def test_mismatch_subtracts_dn_ratio_error():
    value = mismatch.mismatch(0.010, 0.004, 1e-7, 3e-7, 1e-3, 25e-6)
    print("mismatch:", value)
    assert value == pytest.approx(0.006 + 1.6e-5, rel=1e-9)


@pytest.mark.parametrize("model_pct, transistor_pct", [
    ([0.1, -0.2], [0.0, 0.1]),
    ([-0.2, 0.1], [0.1, 0.0]),
])
def test_agreement_takes_the_worst_point_in_either_order(model_pct, transistor_pct):
    value = mismatch.agreement(model_pct, transistor_pct)
    print("agreement:", value)
    assert value == pytest.approx(0.3, rel=1e-9)


def test_agreement_refuses_unequal_sweeps():
    with pytest.raises(ModelError):
        mismatch.agreement([0.1, 0.2], [0.1])


# cells against the replica, from synthetic sweeps

def write_cell_tables(folder, voltages, vbn):
    """Sweeps with known ratio errors (+1% UP, -1% DN) and conductances (0.1 and 0.2 uS)."""
    x, trim = np.meshgrid(voltages - 0.6, vbn)
    replica_up = 25e-6 - 1e-7 * x
    replica_down = 20e-6 + 10e-6 * trim + 2e-7 * x
    main_up = 4 * 1.01 * replica_up
    main_down = 4 * 0.99 * replica_down
    sweep = np.broadcast_to(voltages, x.shape)
    columns = ["v-sweep", "v(vbn)", "i(vout)", "i(vdump)", "i(vrep)", "i(vcore_vdd)", "i(vcore_vss)"]
    runs = {
        "core_up.txt": [sweep, trim, main_up, -main_down, replica_up - replica_down, main_up + replica_up,
                        main_down + replica_down],
        "core_down.txt": [sweep, trim, -main_down, main_up, replica_up - replica_down, main_up + replica_up,
                          main_down + replica_down],
    }
    paths = []
    for name, values in runs.items():
        path = os.path.join(folder, name)
        with open(path, "w") as handle:
            handle.write(" ".join(columns) + "\n")
            for row in zip(*(np.ravel(value) for value in values)):
                handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
        paths.append(path)
    gates = os.path.join(folder, "core_gates.txt")
    with open(gates, "w") as handle:
        handle.write("vdd v(vbp) v(vcp) v(vcn) v(vbn0)\n1.2 0.7 0.5 0.6 0.35\n")
    return [gates] + paths


class TableCorner:
    vdd = 1.2

    def __init__(self, paths):
        self.paths = paths

    def run(self, name, deck, params, outputs):
        return self.paths


def test_cells_recover_known_ratio_errors_and_balance(tmp_path):
    voltages = np.array([0.42, 0.6, 0.78])
    vbn = np.arange(blocks.VBN_MARGIN, 1.2 - blocks.VBN_MARGIN + blocks.VBN_STEP / 2, blocks.VBN_STEP)
    result = blocks.cells(TableCorner(write_cell_tables(str(tmp_path), voltages, vbn)), voltages)
    print("balance:", result["vbn"], "errors:", result["error_up"], result["error_down"])
    assert result["vbn"] == pytest.approx(0.5 - 0.03 * (voltages - 0.6), abs=1e-9)
    assert result["error_up"] == pytest.approx([0.01] * 3, abs=1e-9)
    assert result["error_down"] == pytest.approx([-0.01] * 3, abs=1e-9)
    assert result["g_up"] == pytest.approx([1e-7] * 3, rel=1e-6)
    assert result["g_down"] == pytest.approx([2e-7] * 3, rel=1e-6)
    assert result["unit"] == pytest.approx(25e-6 - 1e-7 * (voltages - 0.6), rel=1e-9)
    assert result["gates"]["vbn0"] == pytest.approx(0.35)


def test_cells_fail_on_a_garbled_table(tmp_path):
    voltages = np.array([0.42, 0.6, 0.78])
    paths = [os.path.join(CASES, "garbled_table.txt")] * 3
    with pytest.raises(measure.MeasureError):
        blocks.cells(TableCorner(paths), voltages)


def test_cells_fail_on_a_missing_table(tmp_path):
    voltages = np.array([0.42, 0.6, 0.78])
    paths = [str(tmp_path / "core_gates.txt")] * 3
    with pytest.raises(measure.MeasureError):
        blocks.cells(TableCorner(paths), voltages)


def test_grid_refuses_a_sweep_that_stops_short():
    table = measure.read_table(os.path.join(CASES, "short_sweep.txt"))
    with pytest.raises(ModelError):
        blocks.grid(table, "v-sweep", "v(vbn)", [0.42, 0.6], "short sweep")


def test_crossing_finds_rising_and_falling_levels():
    x = np.array([0.0, 1.0, 2.0])
    assert blocks.crossing(x, [0.0, 2.0, 4.0], 1.0) == pytest.approx(0.5)
    assert blocks.crossing(x, [4.0, 2.0, 0.0], 1.0) == pytest.approx(1.5)
    with pytest.raises(ModelError):
        blocks.crossing(x, [0.0, 2.0, 4.0], 5.0)


# charge

def switch_drive(width, period=1.6e-9, start=0.2e-9, cycles=6, step=1e-12):
    """Gate difference of a switch pair, +0.5 V while steered to the output."""
    t = np.arange(0, cycles * period, step)
    phase = np.mod(t - start, period)
    return t, np.where(phase < width, 0.5, -0.5)


def test_on_time_of_a_known_pulse():
    t, drive = switch_drive(210e-12)
    width = charge.on_time(t, drive, 2.8e-9, 3)
    print("on-time:", width)
    assert width == pytest.approx(210e-12, abs=1.5e-12)


def test_on_time_of_the_inverted_pair_is_the_rest_of_the_period():
    t, drive = switch_drive(210e-12)
    assert charge.on_time(t, -drive, 2.8e-9, 3) == pytest.approx(1.6e-9 - 210e-12, abs=1.5e-12)


def write_drive_table(folder, charge_of_time, up_width=210e-12, down_width=200e-12, cycles=44):
    """Driver-bench table: switch gates, a held output's current and a dump node 1 mV above it."""
    t = np.arange(0, 0.2e-9 + cycles * 1.6e-9 + 0.5e-12, 1e-12)
    phase = np.mod(t - 0.2e-9, 1.6e-9)
    up = np.where(phase < up_width, 0.5, -0.5)
    down = np.where(phase < down_width, 0.5, -0.5)
    current = np.where(phase < 100e-12, charge_of_time(t) / 100e-12, 0.0)
    path = os.path.join(folder, "drive.txt")
    with open(path, "w") as handle:
        handle.write("time i(vout) v(dump) v(hold) v(sw_up) v(sw_upb) v(sw_dn) v(sw_dnb)\n")
        for row in zip(t, current, np.full_like(t, 0.601), np.full_like(t, 0.6), up, -up * 0, down, -down * 0):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return [path]


def test_drive_reads_the_settled_end(tmp_path):
    paths = write_drive_table(str(tmp_path), lambda t: -1.5e-15 + 0.5e-15 * np.exp(-t / 5e-9))
    result = blocks.drive(TableCorner(paths), [0.6], [0.35])
    print("driver figures:", result)
    assert result["block_charge"][0] == pytest.approx(-1.5e-15, abs=0.01e-15)
    assert result["t_up"][0] == pytest.approx(210e-12, abs=1.5e-12)
    assert result["t_down"][0] == pytest.approx(200e-12, abs=1.5e-12)
    assert result["dump_offset"][0] == pytest.approx(1e-3, rel=1e-6)


def test_drive_refuses_a_drifting_charge(tmp_path):
    paths = write_drive_table(str(tmp_path), lambda t: -1.5e-15 - 2e-15 * np.exp(-t / 40e-9))
    with pytest.raises(ModelError, match="not settled"):
        blocks.drive(TableCorner(paths), [0.6], [0.35])


def test_on_time_fails_without_pulses():
    t = np.arange(0, 8e-9, 1e-12)
    with pytest.raises(ModelError):
        charge.on_time(t, -np.ones_like(t), 2.8e-9, 3)


def test_switching_residual_removes_the_static_charges():
    residual = charge.switching_residual(1.5e-15, 100e-6, 100e-6, 210e-12, 200e-12, 0.2e-15)
    print("residual:", residual)
    assert residual == pytest.approx(0.3e-15, rel=1e-9)


def test_net_charge_sums_the_budget_terms():
    terms = charge.charge_terms(0.01, 100e-6, 210e-12, 200e-12, 1e-3, 100e-15, -0.3e-15)
    print({name: float(value) for name, value in terms.items()})
    assert terms["static"] == pytest.approx(0.205e-15, rel=1e-9)
    assert terms["on_time"] == pytest.approx(1.0e-15, rel=1e-9)
    assert terms["buffer"] == pytest.approx(0.1e-15, rel=1e-9)
    total = charge.net_charge(0.01, 100e-6, 210e-12, 200e-12, 1e-3, 100e-15, -0.3e-15)
    assert total == pytest.approx(1.005e-15, rel=1e-9)
    # DN on longer than UP takes charge out
    swapped = charge.net_charge(0.0, 100e-6, 200e-12, 210e-12, 0.0, 0.0, 0.0)
    assert swapped == pytest.approx(-1.0e-15, rel=1e-9)


# leakage

def test_leakage_sums_its_paths():
    total = leakage.leakage([1e-9, 2e-9], [0.5e-9, -0.5e-9], [-3e-9, 1e-9])
    assert total == pytest.approx([-1.5e-9, 2.5e-9], rel=1e-9)


@pytest.mark.parametrize("values", [[1e-9, -3e-9, 2e-9], [2e-9, -3e-9, 1e-9], [-3e-9, 1e-9, 2e-9]])
def test_worst_leakage_keeps_its_sign_in_any_order(values):
    assert leakage.worst(values) == pytest.approx(-3e-9)


# noise

def test_noise_parts_sum_in_quadrature():
    powers = noise.parts(3e-12, 5e-12, 13e-12)
    print("noise powers:", powers)
    assert powers["cells"] == pytest.approx(9e-24)
    assert powers["bias"] == pytest.approx(16e-24)
    assert powers["replica"] == pytest.approx(144e-24)
    assert noise.total(powers) == pytest.approx(13e-12)


def test_noise_part_that_lowers_the_total_stays_negative():
    powers = noise.parts(3e-12, 5e-12, 4e-12)
    assert noise.density(powers["replica"]) == pytest.approx(-3e-12)
    assert noise.total(powers) == pytest.approx(4e-12)


def test_noise_refuses_a_missing_density():
    with pytest.raises(ModelError):
        noise.parts(3e-12, float("nan"), 4e-12)


# loop

def test_phase_offset_cancels_the_net_charge():
    offset = loop.phase_offset(1e-15, 100e-6)
    print("phase offset:", offset)
    assert offset == pytest.approx(-10e-12, rel=1e-9)


def test_filter_is_c2_at_high_and_both_capacitors_at_low_frequency():
    high = loop.filter_impedance(10e9)
    assert abs(high) == pytest.approx(1 / (2 * math.pi * 10e9 * loop.FILTER_C2), rel=0.01)
    low = loop.filter_impedance(1e3)
    assert abs(low) == pytest.approx(1 / (2 * math.pi * 1e3 * (loop.FILTER_C1 + loop.FILTER_C2)), rel=0.01)


def test_ripple_of_one_impulse_and_of_two_that_cancel():
    period = 1 / loop.UPDATE_RATE
    one = loop.ripple_current([(0.0, 1e-15)], 0.0, 200e-12)
    assert one == pytest.approx(2e-15 / period, rel=1e-9)
    assert loop.ripple_current([(0.0, 1e-15), (0.0, -1e-15)], 0.0, 200e-12) == pytest.approx(0.0, abs=1e-18)
    # a short mismatch pulse carries its charge as an impulse would
    short = loop.ripple_current([], 1e-6, 1e-12)
    assert short == pytest.approx(2e-18 / period, rel=1e-3)


def test_spur_is_zero_dbc_at_a_modulation_index_of_two():
    impedance = abs(loop.filter_impedance(loop.UPDATE_RATE))
    ripple = 2 * loop.UPDATE_RATE / (loop.VCO_GAIN * impedance)
    assert loop.spur_dbc(ripple) == pytest.approx(0.0, abs=1e-9)
    assert loop.spur_dbc(2 * ripple) == pytest.approx(20 * math.log10(2), abs=1e-9)


# simulations

def test_bare_top_drops_the_leaf_includes():
    text = spice.bare_top()
    assert ".include" not in text.lower()
    assert ".subckt cp_top_loops" in text


def fake_ngspice(tmp_path, monkeypatch, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    shutil.copy(os.path.join(CASES, script), folder / "ngspice")
    os.chmod(folder / "ngspice", 0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_run_fails_on_an_ngspice_error(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "ngspice_error")
    with pytest.raises(ModelError, match="simulation failed"):
        spice.run(str(tmp_path), "cells", "title\n.end\n", "", ["core_up.txt"])


def test_run_fails_when_a_table_is_missing(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "ngspice_silent")
    with pytest.raises(ModelError, match="wrote no"):
        spice.run(str(tmp_path), "cells", "title\n.end\n", "", ["core_up.txt"])


def test_run_names_the_deck_in_its_spiceinit(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "ngspice_silent")
    with pytest.raises(ModelError):
        spice.run(str(tmp_path), "drive_1", "title\n.end\n", "set num_threads=1\n", ["drive.txt"])
    with open(tmp_path / "drive_1" / ".spiceinit") as handle:
        lines = handle.read().splitlines()
    print("spiceinit", lines)
    assert lines == ["set num_threads=1", "set deck_file=drive_1.sp"]
    assert (tmp_path / "drive_1" / "drive_1.sp").is_file()


def test_sweep_ends_half_a_step_past_the_last_point():
    # A fine search about a 30 mV offset stopped one point short with a smaller margin
    points = np.linspace(-0.0307139225, -0.0284962656, 241)
    start, stop, step = blocks.sweep(points)
    print(f"sweep {start:.6g} to {stop:.6g} by {step:.6g}")
    assert start == points[0]
    assert step == pytest.approx((points[-1] - points[0]) / 240)
    assert stop - points[-1] == pytest.approx(step / 2)
    assert blocks.sweep(np.array([0.6]))[2] == 1.0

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
from model import blocks, charge, closed_loop, leakage, loop, mismatch, noise, spice, spread  # noqa: E402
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

    def run(self, name, deck, params, outputs, control=None):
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
        handle.write("time i(vout) i(vpump) v(dump) v(hold) v(sw_up) v(sw_upb) v(sw_dn) v(sw_dnb)\n")
        for row in zip(t, current, current, np.full_like(t, 0.601), np.full_like(t, 0.6), up, -up * 0, down,
                       -down * 0):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    advance = os.path.join(folder, "drive_advance.txt")
    with open(advance, "w") as handle:
        handle.write("-1.5e-11\n")
    return [path, advance]


def test_drive_reads_the_settled_end(tmp_path):
    paths = write_drive_table(str(tmp_path), lambda t: -1.5e-15 + 0.5e-15 * np.exp(-t / 5e-9))
    result = blocks.drive(TableCorner(paths), [0.6], [0.35])
    print("driver figures:", result)
    assert result["lock_charge"][0] == pytest.approx(-1.5e-15, abs=0.01e-15)
    assert result["advance"][0] == pytest.approx(-15e-12)
    assert result["t_up"][0] == pytest.approx(210e-12, abs=1.5e-12)
    assert result["t_down"][0] == pytest.approx(200e-12, abs=1.5e-12)
    assert result["dump_offset"][0] == pytest.approx(1e-3, rel=1e-6)
    # the shape holds the cycle's charge, and both pairs rise at the window's start
    assert np.mean(result["shape"][0]) * 1.6e-9 == pytest.approx(-1.5e-15, abs=0.05e-15)
    assert result["edge"][0] == pytest.approx(0.0, abs=1.5e-12)


def test_drive_refuses_a_drifting_charge(tmp_path):
    paths = write_drive_table(str(tmp_path), lambda t: -1.5e-15 - 2e-15 * np.exp(-t / 40e-9))
    with pytest.raises(ModelError, match="not settled"):
        blocks.drive(TableCorner(paths), [0.6], [0.35])


def test_folded_shape_of_a_pulse_train():
    t = np.arange(0, 10 * 1.6e-9 + 0.5e-12, 1e-12)
    phase_of_time = np.mod(t, 1.6e-9)
    current = np.where((phase_of_time > 0.05e-9) & (phase_of_time < 0.45e-9), 2e-6, 0.0)
    phase, shape = charge.folded_shape(t, current, 3.2e-9, 1.6e-9, 4, 16)
    print("shape:", shape)
    assert phase[4] == pytest.approx(0.4e-9, rel=1e-9)
    assert shape[1:5] == pytest.approx([2e-6] * 4)
    assert shape[5:] == pytest.approx([0.0] * 11, abs=1e-9)
    assert shape[0] == pytest.approx(0.0, abs=1e-9)


def test_folded_shape_refuses_cycles_past_the_record():
    t = np.arange(0, 4 * 1.6e-9, 1e-12)
    with pytest.raises(ModelError):
        charge.folded_shape(t, np.ones_like(t), 1.6e-9, 1.6e-9, 4, 16)


def test_rise_time_of_a_switch_pair():
    t, drive = switch_drive(210e-12)
    assert charge.rise_time(t, drive, 3.0e-9) == pytest.approx(0.2e-9 + 2 * 1.6e-9, abs=1.5e-12)
    with pytest.raises(ModelError):
        charge.rise_time(t, -np.ones_like(t), 0.0)


def test_on_time_fails_without_pulses():
    t = np.arange(0, 8e-9, 1e-12)
    with pytest.raises(ModelError):
        charge.on_time(t, -np.ones_like(t), 2.8e-9, 3)


@pytest.mark.parametrize("advance, charge_fc, t_up, t_down", [(10e-12, -1.0, 200e-12, 210e-12),
                                                           (-10e-12, 1.0, 210e-12, 200e-12)])
def test_zero_phase_takes_the_advance_back(advance, charge_fc, t_up, t_down):
    # the leading pulse carried 100 uA for 10 ps more than at zero phase error
    net, up, down = charge.zero_phase(0.0, advance, 100e-6, 100e-6, 210e-12, 210e-12)
    print("zero phase:", net, up, down)
    assert net == pytest.approx(charge_fc * 1e-15, rel=1e-9)
    assert up == pytest.approx(t_up, rel=1e-9)
    assert down == pytest.approx(t_down, rel=1e-9)


def test_driver_advance_of_a_garbled_file_fails(tmp_path):
    path = tmp_path / "drive_advance.txt"
    path.write_text("advance\n")
    with pytest.raises(ModelError):
        blocks.read_advance(str(path))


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


def test_cycle_coefficient_of_a_cosine_is_half_its_amplitude():
    period = 1 / loop.UPDATE_RATE
    phase = np.arange(64) / 64 * period
    coefficient = loop.cycle_coefficient(phase, 3e-6 * np.cos(2 * math.pi * phase / period) + 1e-6, period)
    print("c1:", coefficient)
    assert coefficient == pytest.approx(1.5e-6, abs=1e-15)


def test_cycle_coefficient_refuses_a_partial_cycle():
    period = 1 / loop.UPDATE_RATE
    phase = np.arange(64) / 128 * period
    with pytest.raises(ModelError):
        loop.cycle_coefficient(phase, np.ones(64), period)


def test_lock_ripple_of_a_cancelled_charge_and_of_a_correction_alone():
    period = 1 / loop.UPDATE_RATE
    bins = 320
    phase = np.arange(bins) / bins * period
    # 1 fC in the bin at 100 ps: the loop's correction at the same time cancels it
    current = np.where(np.arange(bins) == 20, 1e-15 / (period / bins), 0.0)
    assert loop.lock_ripple(phase, current, 1e-15, 100e-12) == pytest.approx(0.0, abs=1e-12)
    # a quiet block with a net charge: only the correction, an impulse of -1 fC
    quiet = loop.lock_ripple(phase, np.zeros(bins), 1e-15, 100e-12)
    print("ripple of the correction:", quiet)
    assert quiet == pytest.approx(2e-15 / period, rel=1e-9)
    # half a cycle apart, the block's charge and the correction add
    assert loop.lock_ripple(phase, current, 1e-15, 100e-12 + period / 2) == pytest.approx(4e-15 / period, rel=1e-9)


def test_voltage_spur_of_a_known_tone():
    # 1 mV at 625 MHz with 1 GHz/V: 1 MHz of deviation, modulation index 1.6e-3
    assert loop.voltage_spur_dbc(1e-3) == pytest.approx(20 * math.log10(0.8e-3), abs=1e-9)
    assert loop.voltage_spur_dbc(2e-3) - loop.voltage_spur_dbc(1e-3) == pytest.approx(20 * math.log10(2), abs=1e-9)
    with pytest.raises(ModelError):
        loop.voltage_spur_dbc(-1e-3)


def test_spur_is_zero_dbc_at_a_modulation_index_of_two():
    impedance = abs(loop.filter_impedance(loop.UPDATE_RATE))
    ripple = 2 * loop.UPDATE_RATE / (loop.VCO_GAIN * impedance)
    assert loop.spur_dbc(ripple) == pytest.approx(0.0, abs=1e-9)
    assert loop.spur_dbc(2 * ripple) == pytest.approx(20 * math.log10(2), abs=1e-9)


# simulations

def test_trim_control_replaces_the_deck_control():
    text = "title\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    replaced = spice.with_control(text, spice.trim_control([0, 13], 1.2))
    print(replaced)
    assert "\nop\n" not in replaced
    # code 13 is binary 1101, UP forced before DN
    code = replaced[replaced.index("* code 13"):]
    assert [line.split()[-1] for line in code.splitlines()[1:5]] == ["1.2", "0", "1.2", "1.2"]
    assert code.index("alter vupf dc = 1.2") < code.index("wrdata trim_up_13.txt") < code.index(
        "alter vdnf dc = 1.2") < code.index("wrdata trim_down_13.txt")
    assert replaced.endswith(".endc\n.end\n")
    with pytest.raises(ModelError):
        spice.with_control("title\n.end\n", spice.trim_control([8], 1.2))
    with pytest.raises(ModelError):
        spice.trim_control([16], 1.2)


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


# closed loop

def test_window_means_count_back_from_the_end():
    t = np.arange(0, 3 * 8 * 1.6e-9 + 0.5e-12, 1e-12)
    lag = np.where(t < 8 * 1.6e-9, 3.0, 1.0)
    means, stops = closed_loop.window_means(t, lag, 1.6e-9, 8)
    print("window means:", means)
    assert means == pytest.approx([3.0, 1.0, 1.0], abs=1e-3)
    assert stops[-1] == pytest.approx(t[-1])
    with pytest.raises(ModelError):
        closed_loop.window_means(t[:100], lag[:100], 1.6e-9, 8)


def test_fourier_coefficient_of_a_shifted_sine():
    period = 1.6e-9
    t = np.arange(0, 16 * period, 0.5e-12)
    y = 0.6 + 2e-4 * np.sin(2 * math.pi * t / period)
    coefficient = closed_loop.fourier_coefficient(t, y, 1 / period, 7 * period, 8)
    print("c1:", coefficient)
    assert 2 * abs(coefficient) == pytest.approx(2e-4, rel=1e-4)
    assert coefficient.imag == pytest.approx(-1e-4, rel=1e-4)


def trapezoids(t, starts, width, vdd, edge=30e-12):
    """Detector pulses that rise at each start and are width wide at half height."""
    y = np.zeros_like(t)
    for start in starts:
        y = np.maximum(y, vdd * np.clip(np.minimum((t - start) / edge, (start + width + edge - t) / edge), 0, 1))
    return y


def lock_tables(lag_ps, ripple, step=1e-12, cycles=32):
    period = 1.6e-9
    t = np.arange(round(cycles * period / step) + 1) * step
    starts = 0.2e-9 + period * np.arange(cycles)
    lock = {"time": t, "v(lag)": np.full_like(t, lag_ps), "v(cpout)": 0.6 + ripple * np.cos(2 * math.pi * t / period),
            "i(vpump)": np.zeros_like(t),
            "v(up_s)": trapezoids(t, starts, 200e-12 - min(lag_ps, 0) * 1e-12, 1.2),
            "v(dn_s)": trapezoids(t, starts + lag_ps * 1e-12 * (lag_ps > 0), 200e-12 - max(lag_ps, 0) * 1e-12
                                  + max(lag_ps, 0) * 1e-12, 1.2)}
    settle_t = np.arange(0, 64 * period + step / 2, 10e-12)
    settle = {"time": settle_t, "v(lag)": lag_ps + 5 * np.exp(-settle_t / 10e-9)}
    return settle, lock


@pytest.mark.parametrize("lag_ps", [-3.0, 3.0])
def test_closed_loop_figures_of_a_known_lock(lag_ps):
    settle, lock = lock_tables(lag_ps, 1e-4)
    values, course = closed_loop.figures(settle, lock, 1.2, 0.6)
    print(values)
    assert values["offset_ps"] == pytest.approx(lag_ps, abs=1e-9)
    assert values["drift_ps"] == pytest.approx(0.0, abs=1e-9)
    assert values["spur_dbc"] == pytest.approx(loop.voltage_spur_dbc(1e-4), abs=0.01)
    assert values["ripple_uv"] == pytest.approx(100, rel=1e-3)
    assert values["cpout_offset_uv"] == pytest.approx(0.0, abs=0.01)
    assert course["settle_lag_ps"][0] > course["settle_lag_ps"][-1] + 1


def test_closed_loop_figures_refuse_a_record_between_cycles():
    settle, lock = lock_tables(2.0, 1e-4)
    short = {name: values[:-300] for name, values in lock.items()}
    with pytest.raises(ModelError):
        closed_loop.figures(settle, short, 1.2, 0.6)


# random spread

KIT = {"delvto": 4e-3, "factuo": 5e-3, "dw": 4e-9, "dl": 2e-9}


def test_current_sigma_of_a_square_micron():
    sigma = spread.current_sigma(10.0, 1e-6, 1e-6, KIT)
    print("device sigma:", sigma)
    assert sigma == pytest.approx(math.sqrt(0.04 ** 2 + 0.005 ** 2 + 0.004 ** 2 + 0.002 ** 2), rel=1e-9)
    # four times the area halves the threshold and mobility terms
    larger = spread.current_sigma(10.0, 2e-6, 2e-6, KIT)
    assert larger == pytest.approx(math.sqrt(0.02 ** 2 + 0.0025 ** 2 + 0.002 ** 2 + 0.001 ** 2), rel=1e-9)
    with pytest.raises(ModelError):
        spread.current_sigma(10.0, 0.0, 1e-6, KIT)


def test_group_and_mismatch_sigmas():
    assert spread.group_sigma([0.02] * 4) == pytest.approx(0.01, rel=1e-9)
    assert spread.mismatch_sigma(0.003, 0.004, 0.0, 0.012) == pytest.approx(0.013, rel=1e-9)
    assert spread.split_sigma(0.01, 0.02) == pytest.approx(math.sqrt(0.008 ** 2 + 0.004 ** 2), rel=1e-9)
    with pytest.raises(ModelError):
        spread.group_sigma([])


def test_offset_sigma_refers_current_errors_to_the_input():
    # 1% of 10 uA in each of two devices over 0.2 mS
    sigma = spread.offset_sigma([10e-6, 10e-6], [0.01, 0.01], 0.2e-3)
    assert sigma == pytest.approx(math.sqrt(2) * 0.5e-3, rel=1e-9)
    with pytest.raises(ModelError):
        spread.offset_sigma([10e-6], [0.01], 0.0)


def test_net_charge_sigma_of_its_four_terms():
    # 1% of 100 uA for 200 ps, 2 mV across 150 fF, 1 mV on 50 fF and 2 mV on 100 fF
    sigma = spread.net_charge_sigma(0.01, 100e-6, 200e-12, 2e-3, 50e-15, 100e-15, 1e-3, 2e-3)
    print("net charge sigma:", sigma)
    assert sigma == pytest.approx(math.sqrt(0.2 ** 2 + 0.3 ** 2 + 0.05 ** 2 + 0.2 ** 2) * 1e-15, rel=1e-9)
    with pytest.raises(ModelError):
        spread.net_charge_sigma(0.01, 100e-6, 200e-12, 2e-3, 0.0, 100e-15, 1e-3, 2e-3)


def test_gm_over_id_of_an_exponential():
    x = np.linspace(0.2, 0.6, 401)
    current = 1e-9 * np.exp(x / 0.05)
    assert spread.gm_over_id(x, current, 1e-6) == pytest.approx(20.0, rel=1e-3)
    with pytest.raises(ModelError):
        spread.gm_over_id(x, current, 1.0)


def test_kit_parameters_read_and_refuse_a_missing_one(tmp_path):
    good = tmp_path / "good.lib"
    lines = [f".param sg13g2_lv_{polarity}_{name}_mm = {value}"
             for polarity in ("nmos", "pmos") for name, value in KIT.items()]
    good.write_text("\n".join(lines) + "\n")
    assert spread.kit_parameters(str(good))["pmos"]["delvto"] == pytest.approx(4e-3)
    bad = tmp_path / "bad.lib"
    bad.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ModelError):
        spread.kit_parameters(str(bad))


def test_source_devices_of_the_core():
    devices = spread.source_devices()
    counts = {name: len(values) for name, values in devices.items()}
    print("source devices:", counts)
    assert counts == {"up_main": 8, "up_replica": 2, "dn_fixed_main": 8, "dn_trim_main": 8,
                      "dn_fixed_replica": 2, "dn_trim_replica": 2}
    assert devices["up_main"][0] == pytest.approx((15e-6, 1e-6))


def test_deck_with_and_without_mismatch(tmp_path):
    plain = tmp_path / "plain.sp"
    plain.write_text("* run\n.lib /kit/models/cornerMOSlv.lib mos_tt\n.lib /kit/models/cornerRES.lib res_typ\n"
                     ".temp 27\n")
    sample = tmp_path / "sample.sp"
    sample.write_text("* run\n.lib /kit/models/cornerMOSlv.lib mos_tt_mismatch\n"
                      ".lib /kit/models/cornerRES.lib res_typ_mismatch\n.temp 27\n")
    assert not spread.draws_mismatch(str(plain))
    assert spread.draws_mismatch(str(sample))
    assert spread.header_library(str(sample)) == spread.header_library(str(plain))
    assert "mos_tt\n" in spread.header_library(str(sample))
    empty = tmp_path / "empty.sp"
    empty.write_text("* run\n.temp 27\n")
    with pytest.raises(ModelError):
        spread.draws_mismatch(str(empty))


def plain_deck(tmp_path):
    kit = os.path.join(os.environ.get("PDK_ROOT", "/missing"), "ihp-sg13g2", "libs.tech", "ngspice", "models")
    deck = tmp_path / "run.sp"
    deck.write_text(f"* run\n.lib {kit}/cornerMOSlv.lib mos_tt\n.temp 27\n")
    return str(deck)


@pytest.mark.skipif(shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"),
                    reason="needs ngspice and the kit")
def test_predicted_mismatch_sigma_at_typical(tmp_path):
    sigma = spread.predicted_mismatch_sigma(plain_deck(tmp_path), 1.2)
    print("predicted mismatch sigma:", sigma)
    # about 1.1%, the UP sources near 0.5% and the DN cells near 0.9%
    assert 0.009 < sigma < 0.013


def test_loop_filter_reads_its_impedance(tmp_path):
    path = tmp_path / "filter.txt"
    path.write_text("frequency v(cpout) v(cpout)\n6.25e8 3.0 -120.0\n")
    assert blocks.loop_filter(TableCorner([str(path)])) == pytest.approx(3.0 - 120.0j)
    path.write_text("frequency v(cpout) v(cpout)\n6.25e8 0 0\n")
    with pytest.raises(ModelError):
        blocks.loop_filter(TableCorner([str(path)]))


def test_spur_follows_the_given_impedance():
    nominal = loop.spur_dbc(1e-6)
    doubled = loop.spur_dbc(1e-6, impedance=2 * loop.filter_impedance(loop.UPDATE_RATE))
    assert doubled - nominal == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_record_lists_a_failed_corner(tmp_path):
    settle, lock = lock_tables(2.0, 1e-4)
    values, course = closed_loop.figures(settle, lock, 1.2, 0.6)
    path = tmp_path / "record.rst"
    closed_loop.write_record(str(path), [("typical", dict(values, **course), 9.5, 10.0),
                                         ("slow", "the closed-loop run at slow failed (exit 1)", 0.2, 0.3)], "abc1234")
    text = path.read_text()
    print(text)
    assert "abc1234" in text
    assert "     - failed" in text
    assert "- slow: the closed-loop run at slow failed" in text
    assert "     - 2.00" in text

"""Measurements of the testbenches"""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import post  # noqa: E402

# a window that starts after the first edges of a 625 MHz record
WINDOW_START = 6.0e-9


def write_table(folder, name, header, rows):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def pulse_train(high_start, width, current, period=post.PERIOD, cycles=14, step=1e-12):
    """Rectangular current pulses, one a cycle."""
    t = np.arange(0, cycles * period, step)
    phase = np.mod(t - high_start, period)
    return t, np.where((phase >= 0) & (phase < width), current, 0.0)


# tables

def test_table_reads_names_and_complex_columns(tmp_path):
    path = write_table(tmp_path, "t.txt", ["frequency", "drive", "drive"], [[1, 2, -3], [10, 4, 5]])
    table = measure.read_table(path)
    print("columns:", sorted(table))
    assert np.allclose(measure.complex_column(table, "drive"), [2 - 3j, 4 + 5j])


def test_table_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(os.path.join(tmp_path, "none.txt"))


def test_table_garbled_row_fails(tmp_path):
    path = os.path.join(tmp_path, "bad.txt")
    with open(path, "w") as handle:
        handle.write("time i(vlf)\n0 1\n1e-9 nonsense\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)


def test_table_short_row_fails(tmp_path):
    path = os.path.join(tmp_path, "short.txt")
    with open(path, "w") as handle:
        handle.write("time i(vlf)\n0 1\n1e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)


def test_missing_vector_fails(tmp_path):
    table = measure.read_table(write_table(tmp_path, "t.txt", ["time", "i(vlf)"], [[0, 1], [1, 2]]))
    with pytest.raises(measure.MeasureError):
        measure.column(table, "i(vdd)")


# charge and pump current

def test_charge_per_cycle_of_known_pulses():
    t, i = pulse_train(0.2e-9, 200e-12, 100e-6)
    charge = measure.charge_per_cycle(t, i, WINDOW_START, post.PERIOD, post.CYCLES)
    print(f"charge per cycle {charge * 1e15:.4f} fC, expected 20 fC")
    assert charge == pytest.approx(20e-15, rel=1e-3)


def settling_record(tau, stop=96e-9):
    """A 625 MHz pulse train whose charge per cycle settles from 3 fC towards 2 fC."""
    t = np.arange(0, stop + 1e-13, 2e-12)
    charge = 2e-15 + 1e-15 * np.exp(-t / tau)
    phase = t % post.PERIOD
    shape = np.where(phase < 200e-12, 2 * np.sin(math.pi * phase / 200e-12) ** 2, 0.0)
    return t, charge / 200e-12 * shape


def test_window_charges_count_back_from_the_end():
    t, i = settling_record(tau=30e-9)
    earlier, later = measure.window_charges(t, i, post.PERIOD, post.CYCLES)
    assert earlier > later > 2e-15
    window_start = 96e-9 - post.CYCLES * post.PERIOD
    assert 2e-15 + 1e-15 * math.exp(-96e-9 / 30e-9) < later < 2e-15 + 1e-15 * math.exp(-window_start / 30e-9)


def test_settled_record_passes_and_drifting_one_fails():
    t, i = settling_record(tau=5e-9)
    earlier, later = measure.window_charges(t, i, post.PERIOD, post.CYCLES)
    assert measure.require_settled(earlier, later, 5e-18, "charge") == later

    t, i = settling_record(tau=40e-9)
    earlier, later = measure.window_charges(t, i, post.PERIOD, post.CYCLES)
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.require_settled(earlier, later, 5e-18, "charge")
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.require_settled(later, earlier, 5e-18, "charge")


def test_window_charges_need_a_long_record():
    t, i = settling_record(tau=5e-9, stop=20e-9)
    with pytest.raises(measure.MeasureError):
        measure.window_charges(t, i, post.PERIOD, post.CYCLES)


def test_drift_ratio_known_answer_and_sign():
    assert measure.drift_ratio(2.0e-15, 2.03e-15, 0.02e-15) == pytest.approx(1.5)
    assert measure.drift_ratio(2.03e-15, 2.0e-15, 0.02e-15) == pytest.approx(1.5)
    assert measure.drift_ratio(-1e-15, -1e-15, 0.02e-15) == 0


@pytest.mark.parametrize("earlier, later, tolerance", [
    (1.0, 1.1, 0.0), (1.0, 1.1, -0.1), (math.nan, 1.0, 0.1), (1.0, math.inf, 0.1), (1.0, 1.0, math.nan),
])
def test_drift_ratio_of_garbled_input_fails(earlier, later, tolerance):
    with pytest.raises(measure.MeasureError):
        measure.drift_ratio(earlier, later, tolerance)


def test_pulse_width_between_crossings():
    t = np.linspace(0, 2e-9, 2001)
    y = np.interp(t, [0, 0.2e-9, 0.23e-9, 0.6e-9, 0.63e-9, 2e-9], [0, 0, 1.2, 1.2, 0, 0])
    width = measure.pulse_width(t, y, 0.6)
    print(f"pulse width {width * 1e12:.2f} ps, expected 400 ps")
    assert width == pytest.approx(400e-12, abs=0.1e-12)


def test_pump_gains_of_unequal_cells_in_both_orders():
    error = 25e-12
    for i_up, i_down in ((102e-6, 98e-6), (98e-6, 102e-6)):
        charges = [i_up * (200e-12 + error) - i_down * 200e-12,
                   (i_up - i_down) * 200e-12,
                   i_up * 200e-12 - i_down * (200e-12 + error)]
        gain, gain_up, gain_down = measure.pump_gains(charges, (error, 0.0, -error))
        print(f"gain {gain * 1e6:.3f} uA, UP {gain_up * 1e6:.3f} uA, DN {gain_down * 1e6:.3f} uA")
        assert gain == pytest.approx(100e-6, rel=1e-9)
        assert gain_up == pytest.approx(i_up, rel=1e-9)
        assert gain_down == pytest.approx(i_down, rel=1e-9)
        assert measure.asymmetry_percent(gain_up, gain_down) == pytest.approx(4.0, rel=1e-9)


def test_pump_gains_need_falling_phase_errors():
    with pytest.raises(measure.MeasureError):
        measure.pump_gains([-2.5e-15, 0.0, 2.5e-15], (-25e-12, 0.0, 25e-12))


def trapezoid_train(rise_start, width, vdd, t, edge=30e-12, period=post.PERIOD):
    """PFD pulses of a given 50% width with linear edges, one a cycle."""
    phase = np.mod(t - rise_start, period)
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - width) / edge, 0, 1)
    return vdd * (up - down)


def write_pump_tables(folder, i_up, i_down, error, width=200e-12, vdd=1.2, cycles=34, both=True,
                      drift=0.0, drifting="pump_up.txt", held=None, held_ramp=(0.0, 0.0)):
    """Tables of the lock runs and held runs of cells with known currents.

    drift adds a charge per cycle that decays with a 15 ns time constant to one
    run, as an unsettled dump buffer would. held_ramp adds a current that rises
    linearly by that much over each held run.
    """
    t = np.arange(round(cycles * post.PERIOD / 1e-12) + 1) * 1e-12
    end = 0.6e-9

    runs = [("pump_up.txt", error), ("pump_zero.txt", 0.0), ("pump_down.txt", -error)]
    for name, shift in runs if both else runs[::2]:
        up_width = width + max(shift, 0)
        down_width = width + max(-shift, 0)
        current = (trapezoid_train(end - up_width, up_width, i_up, t, edge=10e-12)
                   - trapezoid_train(end - down_width, down_width, i_down, t, edge=10e-12))
        if name == drifting:
            current += drift / post.PERIOD * np.exp(-t / 15e-9)
        v_up = trapezoid_train(end - up_width - 15e-12, up_width, vdd, t)
        v_down = trapezoid_train(end - down_width - 15e-12, down_width, vdd, t)
        write_table(folder, name, ["time", "i(vhold)", "v(up_s)", "v(dn_s)"],
                    np.column_stack([t, current, v_up, v_down])[::5])

    # DC currents, UP into the held output and DN out of it
    held = (i_up, i_down) if held is None else held
    t_held = np.linspace(0, 2e-9, 201)
    for name, current, ramp in (("pump_held_up.txt", held[0], held_ramp[0]),
                                ("pump_held_down.txt", -held[1], held_ramp[1])):
        write_table(folder, name, ["time", "i(vhold)"], np.column_stack([t_held, current + ramp * t_held / 2e-9]))


@pytest.mark.parametrize("i_up, i_down, error, width, icp_ua, asym_pct", [
    (104e-6, 96e-6, 25e-12, 200e-12, 100, 8.0),
    (50e-6, 50e-6, 200e-12, 100e-12, 50, 0.0),
], ids=["near lock, unequal cells", "wide phase error, narrow overlap"])
def test_pump_figures_from_tables(tmp_path, monkeypatch, i_up, i_down, error, width, icp_ua, asym_pct):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_pump_tables(tmp_path, i_up, i_down, error, width=width)
    figures = post.pump(str(tmp_path))
    print("pump figures", figures)
    assert figures["icp_ua"] == pytest.approx(icp_ua, rel=3e-3)
    assert figures["asym_pct"] == pytest.approx(asym_pct, abs=0.1)
    assert figures["idc_ua"] == pytest.approx(icp_ua, rel=1e-9)
    assert figures["gain_error_pct"] == pytest.approx(0, abs=0.3)


def test_pump_gain_error_against_held_currents(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    for held, error_pct in (((95e-6, 105e-6), 0.0), ((90e-6, 90e-6), 100 / 0.9 - 100), ((110e-6, 110e-6), 100 / 1.1 - 100)):
        write_pump_tables(tmp_path, 100e-6, 100e-6, 25e-12, held=held)
        figures = post.pump(str(tmp_path))
        print(f"held {held}: gain error {figures['gain_error_pct']:.3f}%, expected {error_pct:.3f}%")
        assert figures["gain_error_pct"] == pytest.approx(error_pct, abs=0.3)


def test_pump_held_currents_of_the_wrong_sign_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_pump_tables(tmp_path, 100e-6, 100e-6, 25e-12, held=(-100e-6, -100e-6))
    with pytest.raises(measure.MeasureError, match="held currents"):
        post.pump(str(tmp_path))


def test_pump_without_the_run_of_equal_pulses_has_no_asymmetry(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_pump_tables(tmp_path, 100e-6, 100e-6, 10e-12, both=False)
    figures = post.pump(str(tmp_path))
    print("pump figures", figures)
    assert "asym_pct" not in figures
    assert figures["icp_ua"] == pytest.approx(100, rel=3e-3)


def test_pump_without_the_held_runs_has_no_gain_error(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_pump_tables(tmp_path, 104e-6, 96e-6, 200e-12, both=False)
    for name in post.HELD_TABLES:
        os.remove(os.path.join(tmp_path, name))
    figures = post.pump(str(tmp_path))
    print("pump figures", figures)
    for name in ("idc_ua", "gain_error_pct", "held_drift_ratio"):
        assert name not in figures
    assert figures["icp_ua"] == pytest.approx(100, rel=3e-3)
    assert figures["drift_ratio"] < 1


def test_pump_drift_ratio_of_the_phase_error_charge(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")

    # 0.5 fC decaying from the start is gone by the windows of a long run
    write_pump_tables(tmp_path, 100e-6, 100e-6, 25e-12, cycles=60, drift=0.5e-15)
    figures = post.pump(str(tmp_path))
    print("settled pump figures", figures)
    assert figures["icp_ua"] == pytest.approx(100, rel=3e-3)
    assert figures["drift_ratio"] < 1
    assert figures["charge_fc"] == pytest.approx(5.0, rel=3e-3)

    # In a short run it still moves the UP charge by more than 0.2% between
    # the windows from cycle 8 and from cycle 16
    write_pump_tables(tmp_path, 100e-6, 100e-6, 25e-12, cycles=24, drift=0.5e-15)
    figures = post.pump(str(tmp_path))
    decay = [math.exp(-cycle * 1.6 / 15) for cycle in (8, 16, 24)]
    expected = 0.5 * 15 / (8 * 1.6) * ((decay[0] - decay[1]) - (decay[1] - decay[2]))
    print("unsettled pump figures", figures, "expected drift", -expected, "fC")
    assert figures["charge_drift_fc"] == pytest.approx(-expected, rel=0.05)
    # the worst pair is UP first against both together, whose charge is 2.5 fC less
    assert figures["drift_ratio"] == pytest.approx(expected / (0.002 * (figures["charge_fc"] - 2.5)), rel=0.05)
    assert figures["drift_ratio"] > 1
    assert figures["icp_ua"] > 100

    # The same drift on the run with DN first or on that with both together is
    # the worst ratio as well
    for drifting in ("pump_down.txt", "pump_zero.txt"):
        write_pump_tables(tmp_path, 100e-6, 100e-6, 25e-12, cycles=24, drift=0.5e-15, drifting=drifting)
        figures = post.pump(str(tmp_path))
        print(f"drift on {drifting}", figures)
        assert figures["drift_ratio"] > 1


def test_pump_held_drift_ratio_takes_the_worse_cell(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")

    # A ramp of 0.4 uA over the run moves the later half's mean by 0.15 uA
    # from the quarter before it, against 0.1 uA allowed at 100 uA
    for ramp in ((0.4e-6, 0.0), (0.0, -0.4e-6)):
        write_pump_tables(tmp_path, 100e-6, 100e-6, 25e-12, held_ramp=ramp)
        figures = post.pump(str(tmp_path))
        print(f"held ramp {ramp}", figures)
        assert figures["held_drift_ratio"] == pytest.approx(1.5, rel=0.01)
    write_pump_tables(tmp_path, 100e-6, 100e-6, 25e-12)
    assert post.pump(str(tmp_path))["held_drift_ratio"] < 1e-6


def test_pump_run_that_stops_between_cycles_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_pump_tables(tmp_path, 100e-6, 100e-6, 25e-12)
    path = os.path.join(tmp_path, "pump_down.txt")
    lines = open(path).read().splitlines()
    open(path, "w").write("\n".join(lines[:-100]) + "\n")
    with pytest.raises(measure.MeasureError, match="between two cycles"):
        post.pump(str(tmp_path))


@pytest.mark.parametrize("missing", ["pump_up.txt", "pump_down.txt", "pump_held_up.txt", "pump_held_down.txt"])
def test_pump_figure_without_a_table_fails(tmp_path, monkeypatch, missing):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_pump_tables(tmp_path, 100e-6, 100e-6, 25e-12)
    os.remove(os.path.join(tmp_path, missing))
    with pytest.raises(measure.MeasureError):
        post.pump(str(tmp_path))


def test_pump_figure_of_a_garbled_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_pump_tables(tmp_path, 100e-6, 100e-6, 25e-12)
    with open(os.path.join(tmp_path, "pump_zero.txt"), "a") as handle:
        handle.write("1e-9 garbled\n")
    with pytest.raises(measure.MeasureError):
        post.pump(str(tmp_path))


def test_window_outside_data_fails():
    t = np.linspace(0, 5e-9, 100)
    with pytest.raises(measure.MeasureError):
        measure.charge_per_cycle(t, np.ones_like(t), WINDOW_START, post.PERIOD, post.CYCLES)


def test_power_figure_reads_the_last_window(tmp_path, monkeypatch):
    t = np.linspace(0, 32e-9, 3201)
    drawn = np.where(t < 32e-9 - post.CHARGE_CYCLES * post.PERIOD - 1e-9, -900e-6, -500e-6)
    lock_table(tmp_path, t, np.zeros_like(t), drawn)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    figures = post.power(str(tmp_path))
    print("power figures", figures)
    assert figures["power_mw"] == pytest.approx(0.6, rel=1e-6)


def test_power_figure_gives_the_drift_of_its_charge(tmp_path, monkeypatch):
    t, i = charge_record(2e-15, 2e-15, 40e-9)
    lock_table(tmp_path, t, i, -500e-6)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    figures = post.power(str(tmp_path))
    print("power figures", figures)
    assert figures["power_mw"] == pytest.approx(0.6, rel=1e-6)
    assert figures["drift_ratio"] > 1


def test_power_without_supply_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(measure.MeasureError):
        post.power(str(tmp_path))


# matching

def test_mismatch_sign_and_worst_in_both_orders():
    up = np.array([101e-6, 100e-6, 99e-6])
    down = np.array([-99e-6, -100e-6, -100e-6])
    signed = measure.mismatch_percent(up, down)
    print("signed mismatch", signed)
    assert signed[0] == pytest.approx(2.0, rel=1e-9)
    assert signed[2] == pytest.approx(-100 / 99.5, rel=1e-9)
    assert measure.worst_mismatch_percent(up, down) == pytest.approx(2.0, rel=1e-9)
    assert measure.worst_mismatch_percent(up[::-1], down[::-1]) == pytest.approx(2.0, rel=1e-9)


def test_match_figure_rejects_wrong_direction(tmp_path):
    write_table(tmp_path, "match_up.txt", ["v-sweep", "i(vhold)"], [[0.42, -1e-4], [0.6, -1e-4]])
    write_table(tmp_path, "match_down.txt", ["v-sweep", "i(vhold)"], [[0.42, -1e-4], [0.6, -1e-4]])
    with pytest.raises(measure.MeasureError):
        post.match(str(tmp_path))


def test_mc_figure_takes_mid_rail(tmp_path, monkeypatch):
    vout = np.linspace(0.42, 0.78, 13)
    up = np.full(13, 100e-6)
    up[6] = 103e-6
    down = np.full(13, -100e-6)
    write_table(tmp_path, "match_up.txt", ["v-sweep", "i(vhold)"], np.column_stack([vout, up]))
    write_table(tmp_path, "match_down.txt", ["v-sweep", "i(vhold)"], np.column_stack([vout, down]))
    run_deck(tmp_path, "mos_tt_mismatch")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr(post.spread, "predicted_mismatch_sigma", lambda deck, vdd: 0.02)
    figures = post.mc_run(str(tmp_path))
    print("mc figures", figures)
    assert figures["mismatch_pct"] == pytest.approx(300 / 101.5, rel=1e-9)
    assert figures["mismatch_sigmas"] == pytest.approx(300 / 101.5 / 2, rel=1e-9)


def test_mc_sample_without_its_run_deck_fails(tmp_path, monkeypatch):
    vout = np.linspace(0.42, 0.78, 13)
    write_table(tmp_path, "match_up.txt", ["v-sweep", "i(vhold)"], np.column_stack([vout, np.full(13, 100e-6)]))
    write_table(tmp_path, "match_down.txt", ["v-sweep", "i(vhold)"], np.column_stack([vout, np.full(13, -100e-6)]))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.mc(str(tmp_path))["mismatch_pct"] == pytest.approx(0.0)
    with pytest.raises(post.ModelError):
        post.mc_run(str(tmp_path))


def test_reading_in_sigmas_keeps_its_sign_and_refuses_a_bad_sigma():
    assert measure.in_sigmas(-3.0, 1.5) == pytest.approx(-2.0)
    assert measure.in_sigmas(3.0, 1.5) == pytest.approx(2.0)
    for sigma in (0.0, -1.0, float("nan")):
        with pytest.raises(measure.MeasureError):
            measure.in_sigmas(1.0, sigma)


def test_test_pin_error_worst_in_both_orders():
    pairs = [(99e-6, 100e-6), (-101.5e-6, -100e-6)]
    assert measure.test_pin_error_percent(pairs) == pytest.approx(1.5, rel=1e-9)
    assert measure.test_pin_error_percent(pairs[::-1]) == pytest.approx(1.5, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.test_pin_error_percent([])


# loop gain

def one_pole_loop(frequency, dc_gain, pole, second_pole=None):
    s = 2j * math.pi * frequency
    gain = dc_gain / (1 + s / (2 * math.pi * pole))
    if second_pole:
        gain = gain / (1 + s / (2 * math.pi * second_pole))
    return gain


def test_phase_margin_of_two_pole_loop():
    f = np.logspace(3, 10, 400)
    gain = one_pole_loop(f, 1000, 10e3, 10e6)
    crossover, margin = measure.phase_margin(f, gain)
    # two poles: crossover near 7.86 MHz, margin 51.8 degrees
    expected_f = 10e6 * math.sqrt((math.sqrt(1 + 4 * (1000 * 10e3 / 10e6) ** 2) - 1) / 2)
    expected_pm = 180 - math.degrees(math.atan(expected_f / 10e3)) - math.degrees(math.atan(expected_f / 10e6))
    print(f"crossover {crossover:.4g} Hz, margin {margin:.2f} deg; expected {expected_f:.4g} Hz, {expected_pm:.2f} deg")
    assert crossover == pytest.approx(expected_f, rel=0.02)
    assert margin == pytest.approx(expected_pm, abs=0.5)


def test_double_injection_recovers_loop_gain_with_loading():
    f = np.logspace(3, 9, 50)
    true = one_pole_loop(f, 1000, 10e3)
    z_driver, z_load = 200.0, 5e3
    open_circuit = true * (z_load + z_driver) / z_load
    tv = open_circuit + z_driver / z_load
    ti = open_circuit * z_load / z_driver + z_load / z_driver
    assert np.allclose(measure.loop_gain(tv, ti), true, rtol=1e-9)


def test_phase_margin_factor_two_and_sign():
    f = np.logspace(1, 9, 801)
    crossover, margin = measure.phase_margin(f, one_pole_loop(f, 1e4, 1e3, 2e7))
    doubled, doubled_margin = measure.phase_margin(f, one_pole_loop(f, 2e4, 1e3, 2e7))
    print(f"gain doubled: crossover {crossover / 1e6:.2f} -> {doubled / 1e6:.2f} MHz, "
          f"margin {margin:.1f} -> {doubled_margin:.1f} deg")
    assert doubled / crossover > 1.6
    assert doubled_margin < margin - 5

    # Positive feedback leaves no margin
    _, inverted = measure.phase_margin(f, -one_pole_loop(f, 1e4, 1e3, 2e7))
    print(f"inverted loop margin {inverted:.1f} deg")
    assert abs(inverted - margin) > 150


def test_phase_margin_needs_gain_above_unity():
    f = np.logspace(3, 6, 10)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(f, np.full(10, 0.5 + 0j))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(f, np.full(10, 5 + 0j))


def test_phase_margin_rejects_garbled_sweeps():
    f = np.logspace(3, 9, 200)
    gain = one_pole_loop(f, 1000, 10e3, 10e6)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(f[::-1], gain)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(f, gain[:-1])
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(f, np.where(f > 1e5, np.nan, gain))


# settling and noise

def test_settle_time_of_exponential():
    t = np.linspace(0, 10e-6, 10001)
    y = 0.6 * (1 - np.exp(-t / 1e-6))
    settled = measure.settle_time(t, y, 0.006, final=0.6)
    print(f"settled at {settled * 1e6:.3f} us, expected 4.605 us")
    assert settled == pytest.approx(1e-6 * math.log(100), rel=2e-3)


def test_settle_time_unsettled_fails():
    t = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, t, 0.01, final=0.0)


def test_noise_interpolation():
    f = np.logspace(5, 7, 21)
    density = 5e-12 * (1e6 / f) ** 0.5
    assert measure.value_at(f, density, 1e6) == pytest.approx(5e-12, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.value_at(f, density, 1e8)


def test_post_rejects_unknown_bench(capsys):
    assert post.main(["post.py", "nothing"]) == 2


def test_first_crossing_direction():
    t = np.linspace(0, 4, 401)
    y = np.where(t < 2, t, 4 - t)
    assert measure.first_crossing(t, y, 1.5, 0, falling=False) == pytest.approx(1.5, abs=1e-9)
    assert measure.first_crossing(t, y, 1.5, 2, falling=True) == pytest.approx(2.5, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(t, y, 5, 0, falling=False)


def test_time_inside_a_range():
    t = np.linspace(0, 10, 1001)
    y = np.minimum(t, 5.0)
    assert measure.time_inside(t, y, 2.0, 6.0) == pytest.approx(2.0, abs=0.011)
    assert measure.time_inside(t, 6.0 - y, 0.5, 4.5) == pytest.approx(1.5, abs=0.011)
    assert measure.time_inside(t, np.full_like(t, 3.0), 2.0, 6.0) == 0.0
    with pytest.raises(measure.MeasureError):
        measure.time_inside(t, y, 6.0, 7.0)
    with pytest.raises(measure.MeasureError):
        measure.time_inside(t, y, 2.0, 2.0)


GATES = ("vbp", "vbn0", "vbn", "vbnf", "vcp", "vcn")


def write_recovery(folder, name, t, rail, land, vbn_final, vbn_settled_at, vbnf_settled_at=None, gates=None):
    """cpout held at a rail until 3 us, then a 0.5 us ramp to land; vbn and vbnf step late."""
    ramp = np.clip((t - 3e-6) / 0.5e-6, 0, 1)
    cpout = rail + (land - rail) * ramp
    vbnf_at = vbn_settled_at if vbnf_settled_at is None else vbnf_settled_at
    columns = {name: np.full_like(t, 0.5) for name in GATES}
    columns["vbn"] = np.where(t < vbn_settled_at, 0.0, vbn_final)
    columns["vbnf"] = np.where(t < vbnf_at, 0.0, vbn_final)
    columns.update(gates or {})
    header = ["time", "v(cpout)", *GATES]
    write_table(folder, name, header, np.column_stack([t, cpout, *(columns[gate] for gate in GATES)]))


def test_recover_figure_takes_worst_direction(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    t = np.linspace(0, 6e-6, 6001)
    cases = ((4.0e-6, 4.5e-6, 1.0, 1.5), (4.5e-6, 4.0e-6, 1.5, 1.0))
    for high_settled, low_settled, high_us, low_us in cases:
        write_recovery(tmp_path, "recover_high.txt", t, 1.2, 0.6, 0.4, high_settled)
        write_recovery(tmp_path, "recover_low.txt", t, 0.0, 0.6, 0.4, low_settled)
        figures = post.recover(str(tmp_path))
        print("recover figures", figures)
        assert figures["return_high_us"] == pytest.approx(high_us, abs=2e-3)
        assert figures["return_low_us"] == pytest.approx(low_us, abs=2e-3)
        assert figures["return_us"] == pytest.approx(1.5, abs=2e-3)


def test_recover_figure_counts_the_output_when_vbn_is_quick(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    t = np.linspace(0, 6e-6, 6001)
    write_recovery(tmp_path, "recover_high.txt", t, 1.2, 0.5, 0.4, 3.1e-6)
    write_recovery(tmp_path, "recover_low.txt", t, 0.0, 0.6, 0.4, 3.1e-6)
    figures = post.recover(str(tmp_path))

    # cpout enters 0.42 to 0.78 V 0.3 us (from the supply) and 0.35 us (from 0 V) after the command
    assert figures["return_high_us"] == pytest.approx(0.3, abs=2e-3)
    assert figures["return_low_us"] == pytest.approx(0.35, abs=2e-3)


def test_recover_figure_fails_on_a_bad_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    t = np.linspace(0, 6e-6, 6001)

    # output never left the range
    write_recovery(tmp_path, "recover_high.txt", t, 0.6, 0.6, 0.4, 4e-6)
    write_recovery(tmp_path, "recover_low.txt", t, 0.0, 0.6, 0.4, 4e-6)
    with pytest.raises(measure.MeasureError):
        post.recover(str(tmp_path))

    # output ends outside the range
    write_recovery(tmp_path, "recover_high.txt", t, 1.2, 0.3, 0.4, 4e-6)
    with pytest.raises(measure.MeasureError):
        post.recover(str(tmp_path))

    # one direction missing
    (tmp_path / "recover_high.txt").unlink()
    with pytest.raises(measure.MeasureError):
        post.recover(str(tmp_path))

    # main DN trim gates not written
    write_recovery(tmp_path, "recover_high.txt", t, 1.2, 0.6, 0.4, 4e-6)
    write_table(tmp_path, "recover_low.txt", ["time", "v(cpout)", "vbp", "vbn0", "vbn", "vcp", "vcn"],
                np.column_stack([t, np.where(t < 3e-6, 0.0, 0.6), *(np.full_like(t, 0.4) for _ in range(5))]))
    with pytest.raises(measure.MeasureError):
        post.recover(str(tmp_path))


def test_recover_figure_counts_the_trim_gates_in_both_orders(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    t = np.linspace(0, 9e-6, 9001)
    for high_trim, low_trim, high_us, low_us in ((5.5e-6, 4.2e-6, 2.5, 1.2), (4.2e-6, 5.5e-6, 1.2, 2.5)):
        write_recovery(tmp_path, "recover_high.txt", t, 1.2, 0.6, 0.4, 4.0e-6, high_trim)
        write_recovery(tmp_path, "recover_low.txt", t, 0.0, 0.6, 0.4, 4.0e-6, low_trim)
        figures = post.recover(str(tmp_path))
        print("recover figures", figures)
        assert figures["return_high_us"] == pytest.approx(high_us, abs=2e-3)
        assert figures["return_low_us"] == pytest.approx(low_us, abs=2e-3)
        assert figures["return_us"] == pytest.approx(2.5, abs=2e-3)
        assert figures["vbnf_us"] == pytest.approx(2.5, abs=2e-3)
        assert figures["vbn_us"] == pytest.approx(1.0, abs=2e-3)


def test_recover_figure_counts_every_cell_gate(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    t = np.linspace(0, 9e-6, 9001)

    # a cascode gate 0.6 mV off until 4.6 us, a mirror gate 0.4 mV off throughout
    vcn = 0.5 + np.where(t < 4.6e-6, 0.6e-3, 0.0)
    vbp = 0.5 + np.where(t < 8e-6, 0.4e-3, 0.0)
    write_recovery(tmp_path, "recover_high.txt", t, 1.2, 0.6, 0.4, 3.2e-6, gates={"vcn": vcn, "vbp": vbp})
    write_recovery(tmp_path, "recover_low.txt", t, 0.0, 0.6, 0.4, 3.2e-6)
    figures = post.recover(str(tmp_path))
    print("recover figures", figures)
    assert figures["vcn_us"] == pytest.approx(1.6, abs=2e-3)
    assert figures["vbp_us"] == pytest.approx(0.0, abs=2e-3)
    assert figures["return_us"] == pytest.approx(1.6, abs=2e-3)


def test_recover_figure_without_a_gate_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    t = np.linspace(0, 9e-6, 9001)
    write_recovery(tmp_path, "recover_high.txt", t, 1.2, 0.6, 0.4, 4e-6)
    for gate in GATES:
        header = ["time", "v(cpout)", *(name for name in GATES if name != gate)]
        rows = np.column_stack([t, np.where(t < 3e-6, 0.0, 0.6), *(np.full_like(t, 0.5) for _ in header[2:])])
        write_table(tmp_path, "recover_low.txt", header, rows)
        with pytest.raises(measure.MeasureError):
            post.recover(str(tmp_path))


def test_recover_figure_of_a_garbled_gate_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    t = np.linspace(0, 9e-6, 9001)
    vcp = np.full_like(t, 0.5)
    vcp[4000] = np.inf
    write_recovery(tmp_path, "recover_high.txt", t, 1.2, 0.6, 0.4, 4e-6)
    write_recovery(tmp_path, "recover_low.txt", t, 0.0, 0.6, 0.4, 4e-6, gates={"vcp": vcp})
    with pytest.raises(measure.MeasureError):
        post.recover(str(tmp_path))


def test_recover_figure_needs_the_command_inside_the_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    t = np.linspace(0, 2.5e-6, 2501)
    write_recovery(tmp_path, "recover_high.txt", t, 1.2, 0.6, 0.4, 1e-6)
    write_recovery(tmp_path, "recover_low.txt", t, 0.0, 0.6, 0.4, 1e-6)
    with pytest.raises(measure.MeasureError):
        post.recover(str(tmp_path))


# figures of the remaining testbenches

def write_injection(folder, loop, frequency, true_gain, z_driver, z_load):
    """Tables of both injection runs around a loop with known gain and loading."""
    open_circuit = true_gain * (z_load + z_driver) / z_load
    load = 1 / (1 + open_circuit + z_driver / z_load)
    drive = load - 1
    node = 1 / (1 / z_load + (1 + open_circuit) / z_driver)
    into_driver = node * (1 + open_circuit) / z_driver
    write_table(folder, f"loop_{loop}_v.txt", ["frequency", "drive", "drive", "load", "load"],
                np.column_stack([frequency, drive.real, drive.imag, load.real, load.imag]))
    write_table(folder, f"loop_{loop}_i.txt", ["frequency", "vinj", "vinj"],
                np.column_stack([frequency, into_driver.real, into_driver.imag]))


def test_stability_figures_from_injection_tables(tmp_path):
    f = np.logspace(3, 10, 561)
    write_injection(tmp_path, "dump", f, one_pole_loop(f, 1000, 10e3, 10e6), 200.0, 5e3)
    write_injection(tmp_path, "replica", f, one_pole_loop(f, 300, 10e3, 50e6), 5e3, 200.0)
    figures = post.stability(str(tmp_path))
    _, dump = measure.phase_margin(f, one_pole_loop(f, 1000, 10e3, 10e6))
    _, replica = measure.phase_margin(f, one_pole_loop(f, 300, 10e3, 50e6))
    print("stability figures", figures, "expected", dump, replica)
    assert figures["pm_dump_deg"] == pytest.approx(dump, abs=0.2)
    assert figures["pm_replica_deg"] == pytest.approx(replica, abs=0.2)
    assert figures["pm_dump_deg"] < figures["pm_replica_deg"]


def run_deck(folder, section="mos_tt"):
    """The lines of a run's deck that name its corner, plain or with mismatch."""
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write(f"* run\n.lib /kit/models/cornerMOSlv.lib {section}\n.temp 27\n")
    return path


def lock_table(folder, t, current, supply_current=0.0):
    write_table(folder, "lock.txt", ["time", "i(vlf)", "i(vdd)"],
                np.column_stack([t, current, np.full_like(t, supply_current)]))
    run_deck(folder)


@pytest.mark.parametrize("current, signed_fc", [(-10e-6, -1.0), (20e-6, 2.0)])
def test_charge_figures_of_settled_pulses(tmp_path, current, signed_fc):
    t, i = pulse_train(0.2e-9, 100e-12, current, cycles=20)
    lock_table(tmp_path, t, i)
    figures = post.charge(str(tmp_path))
    print("charge figures", figures)
    assert figures["signed_fc"] == pytest.approx(signed_fc, rel=2e-2)
    assert figures["net_fc"] == pytest.approx(abs(signed_fc), rel=2e-2)


def charge_record(base, amplitude, tau, stop=96e-9):
    """A 625 MHz pulse train whose charge per cycle settles from base + amplitude to base."""
    t = np.arange(0, stop + 1e-13, 2e-12)
    charge = base + amplitude * np.exp(-t / tau)
    phase = t % post.PERIOD
    shape = np.where(phase < 200e-12, 2 * np.sin(math.pi * phase / 200e-12) ** 2, 0.0)
    return t, charge / 200e-12 * shape


def test_charge_figure_gives_the_drift_of_a_drifting_record(tmp_path):
    # 0.08 fC between the windows on a 2.2 fC reading, 0.042 fC allowed
    t, i = charge_record(2e-15, 2e-15, 40e-9)
    earlier = 2 + 2 * math.exp(-(96 - 25.6) / 40) * (1 - math.exp(-12.8 / 40)) / (12.8 / 40)
    later = 2 + 2 * math.exp(-(96 - 12.8) / 40) * (1 - math.exp(-12.8 / 40)) / (12.8 / 40)
    for sign in (1, -1):
        lock_table(tmp_path, t, sign * i)
        figures = post.charge(str(tmp_path))
        print(f"charge figures of sign {sign}", figures, "expected", earlier, later)
        assert figures["signed_fc"] == pytest.approx(sign * later, rel=2e-3)
        assert figures["drift_fc"] == pytest.approx(sign * (later - earlier), rel=2e-2)
        assert figures["drift_ratio"] == pytest.approx((earlier - later) / (0.02 + 0.01 * later), rel=2e-2)
        assert figures["drift_ratio"] > 1


def test_charge_figure_takes_the_settled_end(tmp_path):
    t, i = settling_record(tau=3e-9)
    lock_table(tmp_path, t, i)
    figures = post.charge(str(tmp_path))
    print("charge figures", figures)
    assert figures["signed_fc"] == pytest.approx(2.0, abs=0.01)


def test_charge_tolerance_grows_with_the_reading(tmp_path):
    # 0.04 fC between the windows on a 20 fC reading, 0.22 fC allowed
    t, i = charge_record(20e-15, 1e-15, 40e-9)
    lock_table(tmp_path, t, -i)
    figures = post.charge(str(tmp_path))
    print("charge figures", figures)
    assert figures["signed_fc"] == pytest.approx(-20.1, abs=0.05)
    assert figures["net_fc"] == pytest.approx(20.1, abs=0.05)
    assert 0.1 < figures["drift_ratio"] < 1


def test_charge_of_a_plain_run_has_no_reading_in_sigmas(tmp_path):
    t, i = pulse_train(0.2e-9, 100e-12, -10e-6, cycles=20)
    lock_table(tmp_path, t, i)
    assert "signed_sigmas" not in post.charge_run(str(tmp_path))


def test_charge_of_a_mismatch_sample_in_sigmas(tmp_path, monkeypatch):
    t, i = pulse_train(0.2e-9, 100e-12, -10e-6, cycles=20)
    lock_table(tmp_path, t, i)
    run_deck(tmp_path, "mos_tt_mismatch")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr(post.spread, "predicted_charge_sigma", lambda deck, vdd, cells: (0.4e-15, {}))
    figures = post.charge_run(str(tmp_path))
    print("charge figures", figures)
    assert figures["signed_sigmas"] == pytest.approx(-2.5, rel=2e-2)


def test_charge_without_its_run_deck_fails(tmp_path):
    t, i = pulse_train(0.2e-9, 100e-12, -10e-6, cycles=20)
    lock_table(tmp_path, t, i)
    os.remove(os.path.join(tmp_path, "run.sp"))
    with pytest.raises(post.ModelError):
        post.charge_run(str(tmp_path))


def test_charge_figure_without_a_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        post.charge(str(tmp_path))


def test_leak_figure(tmp_path):
    t = np.linspace(0, 2e-6, 201)
    current = np.where(t < 0.5e-6, 1e-6, -3e-9)
    write_table(tmp_path, "leak.txt", ["time", "i(vhold)"], np.column_stack([t, current]))
    figures = post.leak(str(tmp_path))
    assert figures["leak_na"] == pytest.approx(3.0, rel=1e-6)


def test_testpin_figure_takes_worst_state(tmp_path):
    t = np.linspace(0, 13e-6, 13001)
    normal = np.where(t < 3.5e-6, 100e-6, -100e-6)
    test = np.where(t < 9.6e-6, 100.5e-6, -98e-6)
    write_table(tmp_path, "testpin.txt", ["time", "i(vhold)", "i(vatest)"], np.column_stack([t, normal, test]))
    figures = post.testpin(str(tmp_path))
    print("test-pin figures", figures)
    assert figures["error_pct"] == pytest.approx(2.0, rel=1e-6)


def test_precharge_margin_both_edges(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    t = np.linspace(0, 2.2e-6, 221)
    for level, expected in ((0.50, 80.0), (0.62, 40.0), (0.30, -120.0)):
        write_table(tmp_path, "precharge.txt", ["time", "v(cpout)"], np.column_stack([t, np.full_like(t, level)]))
        assert post.precharge(str(tmp_path))["pre_margin_mv"] == pytest.approx(expected, abs=1e-6)


def write_startup(folder, t, cpout, **gates):
    """Start-up table with every cell gate settled at 0.5 V unless given."""
    columns = {name: np.full_like(t, 0.5) for name in GATES}
    columns.update(gates)
    header = ["time", *(name for name in GATES if name in columns), "v(cpout)"]
    write_table(folder, "startup.txt", header, np.column_stack([t, *(columns[name] for name in header[1:-1]), cpout]))


def test_startup_figure_takes_slowest_gate_in_both_orders(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    t = np.linspace(0, 12e-6, 12001)
    fast = 0.35 * (1 - np.exp(-t / 0.4e-6))
    slow = 0.35 * (1 - np.exp(-t / 1.2e-6))
    expected_fast = 0.4e-6 * math.log(0.35 / 2.5e-3) * 1e6
    expected_slow = 1.2e-6 * math.log(0.35 / 2.5e-3) * 1e6
    for vbn, vbnf in ((fast, slow), (slow, fast)):
        write_startup(tmp_path, t, np.full_like(t, 0.6), vbn=vbn, vbnf=vbnf)
        figures = post.startup(str(tmp_path))
        print("start-up figures", figures)
        assert figures["settle_us"] == pytest.approx(expected_slow, rel=2e-3)
        assert max(figures["vbn_us"], figures["vbnf_us"]) == pytest.approx(expected_slow, rel=2e-3)
        assert min(figures["vbn_us"], figures["vbnf_us"]) == pytest.approx(expected_fast, rel=2e-3)
        assert figures["cpout_in_us"] == 0.0


def test_startup_figure_counts_the_cascode_gates(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    t = np.linspace(0, 12e-6, 12001)

    # vcp within 0.5 mV from 2.2 us, vbp from 0.7 us
    vcp = 0.3 + 0.1 * np.exp(-t / 0.4e-6)
    vbp = 0.7 + 0.1 * np.exp(-t / 0.13e-6)
    write_startup(tmp_path, t, np.full_like(t, 0.6), vcp=vcp, vbp=vbp)
    figures = post.startup(str(tmp_path))
    expected = 0.4e-6 * math.log(0.1 / 0.5e-3) * 1e6
    print(f"settled at {figures['settle_us']:.3f} us, expected {expected:.3f} us")
    assert figures["settle_us"] == pytest.approx(expected, rel=2e-3)
    assert figures["vcp_us"] == figures["settle_us"]
    assert figures["vbp_us"] == pytest.approx(0.13e-6 * math.log(0.1 / 0.5e-3) * 1e6, rel=5e-3)


def test_startup_figure_without_a_gate_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    t = np.linspace(0, 12e-6, 1201)
    for gate in GATES:
        columns = {name: np.full_like(t, 0.5) for name in GATES if name != gate}
        header = ["time", *columns, "v(cpout)"]
        write_table(tmp_path, "startup.txt", header, np.column_stack([t, *columns.values(), np.full_like(t, 0.6)]))
        with pytest.raises(measure.MeasureError):
            post.startup(str(tmp_path))


def test_startup_figure_of_a_garbled_gate_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    t = np.linspace(0, 12e-6, 1201)
    vcn = np.full_like(t, 0.6)
    vcn[600] = np.nan
    write_startup(tmp_path, t, np.full_like(t, 0.6), vcn=vcn)
    with pytest.raises(measure.MeasureError):
        post.startup(str(tmp_path))


def test_startup_figure_waits_for_the_output(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    t = np.linspace(0, 12e-6, 12001)
    cpout = 0.6 * (1 - np.exp(-t / 2e-6))
    write_startup(tmp_path, t, cpout)
    figures = post.startup(str(tmp_path))
    expected = -2e-6 * math.log(1 - 0.42 / 0.6)
    print(f"cpout in range at {figures['cpout_in_us']:.3f} us, expected {expected * 1e6:.3f} us")
    assert figures["cpout_in_us"] == pytest.approx(expected * 1e6, abs=2e-3)
    assert figures["settle_us"] == figures["cpout_in_us"]

    # an output left below the range never counts as settled
    write_startup(tmp_path, t, np.full_like(t, 0.15))
    with pytest.raises(measure.MeasureError):
        post.startup(str(tmp_path))


def write_resistor_noise(folder, temp_c=27.0, rppd_scale=1.0, rhigh_scale=1.0):
    """Resistor tables at one temperature, each density sqrt(4kTR) times its scale."""
    values = {"rppd": 50e3, "rhigh": 2e6}
    write_table(folder, "resistors.txt", ["vdd", "r_rppd", "r_rhigh", "temp_c"],
                [[1.2, values["rppd"], values["rhigh"], temp_c]])
    f = np.logspace(5, 7, 21)
    for name, scale in (("rppd", rppd_scale), ("rhigh", rhigh_scale)):
        density = scale * math.sqrt(4 * 1.380649e-23 * (temp_c + 273.15) * values[name])
        write_table(folder, f"noise_{name}.txt", ["frequency", "onoise_spectrum"],
                    np.column_stack([f, np.full_like(f, density)]))


def test_thermal_noise_ratio_known_answer():
    # 1 kohm at 27 C gives 4.07 nV/rtHz
    assert measure.thermal_noise_ratio(4.0704e-9, 1e3, 26.85) == pytest.approx(1.0, abs=1e-4)
    assert measure.thermal_noise_ratio(4.0704e-9, 4e3, 26.85) == pytest.approx(0.5, abs=1e-4)
    for bad in ((1e-9, 0.0, 27.0), (1e-9, 1e3, -300.0), (-1e-9, 1e3, 27.0)):
        with pytest.raises(measure.MeasureError):
            measure.thermal_noise_ratio(*bad)


def test_noise_figure(tmp_path):
    f = np.logspace(5, 7, 21)
    write_table(tmp_path, "noise.txt", ["frequency", "onoise_spectrum"],
                np.column_stack([f, 8e-12 * np.sqrt(1e6 / f)]))
    write_resistor_noise(tmp_path, temp_c=105.0, rppd_scale=1.02, rhigh_scale=0.97)
    figures = post.noise(str(tmp_path))
    print("noise figures", figures)
    assert figures["in_pa_rthz"] == pytest.approx(8.0, rel=1e-6)
    assert figures["rppd_noise_ratio"] == pytest.approx(1.02, rel=1e-6)
    assert figures["rhigh_noise_ratio"] == pytest.approx(0.97, rel=1e-6)


def test_noise_refuses_a_silent_or_wrong_resistor(tmp_path):
    f = np.logspace(5, 7, 21)
    write_table(tmp_path, "noise.txt", ["frequency", "onoise_spectrum"], np.column_stack([f, np.full_like(f, 8e-12)]))

    # a silent model, twice the noise power, and a wrong temperature, on either resistor
    for scales in ((1e-6, 1.0), (1.0, 1e-6), (math.sqrt(2), 1.0), (1.0, math.sqrt(0.5))):
        write_resistor_noise(tmp_path, rppd_scale=scales[0], rhigh_scale=scales[1])
        with pytest.raises(measure.MeasureError):
            post.noise(str(tmp_path))
    write_resistor_noise(tmp_path, temp_c=27.0)
    write_table(tmp_path, "resistors.txt", ["vdd", "r_rppd", "r_rhigh", "temp_c"], [[1.2, 50e3, 2e6, 105.0]])
    with pytest.raises(measure.MeasureError):
        post.noise(str(tmp_path))

    # a missing resistor table
    write_resistor_noise(tmp_path)
    (tmp_path / "noise_rhigh.txt").unlink()
    with pytest.raises(measure.MeasureError):
        post.noise(str(tmp_path))


def write_trim(folder, up):
    write_table(folder, "trim_up.txt", ["code", "current"], np.column_stack([np.arange(len(up)), up]))


def test_trim_steps_against_the_nominal_code():
    current = 100e-6 * (1 + 0.03 * (np.arange(16) - 8))
    steps = measure.trim_steps_percent(current, 8)
    print("trim steps", steps)
    assert steps == pytest.approx(np.full(15, 3.0))


def test_trim_step_figures_take_the_smallest_and_largest_step(tmp_path):
    up = 100e-6 * (1 + 0.03 * (np.arange(16) - 8))
    up[12:] += 1e-6
    write_trim(tmp_path, up)
    figures = post.trim_step(str(tmp_path))
    print("trim figures", figures)
    assert figures["step_pct"] == pytest.approx([3.0, 4.0])
    early = 100e-6 * (1 + 0.03 * (np.arange(16) - 8))
    early[4:] += 1e-6
    write_trim(tmp_path, early)
    assert post.trim_step(str(tmp_path))["step_pct"] == pytest.approx([300 / 101, 400 / 101])


def test_trim_step_figures_show_a_step_back(tmp_path):
    up = 100e-6 * (1 + 0.03 * (np.arange(16) - 8))
    up[[7, 8]] = up[[8, 7]]
    write_trim(tmp_path, up)
    assert post.trim_step(str(tmp_path))["step_pct"][0] < 0


def test_trim_step_figures_reject_bad_tables(tmp_path):
    up = 100e-6 * (1 + 0.03 * (np.arange(16) - 8))
    write_trim(tmp_path, -up)
    with pytest.raises(measure.MeasureError):
        post.trim_step(str(tmp_path))
    write_trim(tmp_path, up[:12])
    with pytest.raises(measure.MeasureError):
        post.trim_step(str(tmp_path))
    os.remove(tmp_path / "trim_up.txt")
    with pytest.raises(measure.MeasureError):
        post.trim_step(str(tmp_path))


def test_buffer_offset_takes_the_worst_magnitude(tmp_path):
    vout = np.linspace(0.42, 0.78, 13)
    offset = np.full(13, 0.5e-3)
    offset[3] = -2e-3
    write_table(tmp_path, "offset.txt", ["v-sweep", "offset"], np.column_stack([vout, offset]))
    figures = post.offset(str(tmp_path))
    print("offset figures", figures)
    assert figures["buffer_offset_mv"] == pytest.approx(2.0)
    offset[3] = 2e-3
    offset[9] = -3e-3
    write_table(tmp_path, "offset.txt", ["v-sweep", "offset"], np.column_stack([vout, offset]))
    assert post.offset(str(tmp_path))["buffer_offset_mv"] == pytest.approx(3.0)


def test_buffer_offset_fails_without_its_table(tmp_path):
    with pytest.raises(measure.MeasureError):
        post.offset(str(tmp_path))
    write_table(tmp_path, "offset.txt", ["v-sweep", "other"], [[0.42, 1e-3]])
    with pytest.raises(measure.MeasureError):
        post.offset(str(tmp_path))

"""Readers of the datasheet plots"""

import os
import shutil
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
import plot_datasheet as plots  # noqa: E402

MODEL = os.path.join(ROOT, "tests", "cases", "datasheet_model")
SUPPLIES = {"typical": 1.2, "slow": 1.08, "fast": 1.32}
CELLS = ("* The cells of bench x\n* cp_core, extracted by Magic\n.subckt cp_core a b\n* output\n.ends\n"
         "* cp_bias\n.subckt cp_bias a b\n.ends\n")

# two-pole loop gain: 60 dB, poles at 1 kHz and a corner-dependent second pole
DC_GAIN = 1000.0
FIRST_POLE = 1e3


def write_table(path, header, rows):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def two_pole(frequency, second_pole):
    return DC_GAIN / ((1 + 1j * frequency / FIRST_POLE) * (1 + 1j * frequency / second_pole))


def expected_margin(second_pole):
    """Phase margin of the two-pole loop, solved directly."""
    crossover = brentq(lambda f: abs(two_pole(f, second_pole)) - 1, 1e3, 1e9)
    return 180 + np.degrees(np.angle(two_pole(crossover, second_pole)))


def write_loop(folder, loop, second_pole):
    """Injection tables whose double-injection loop gain is exactly the two-pole T."""
    frequency = np.logspace(3, 9, 121)
    gain = two_pole(frequency, second_pole)

    # Tv = Ti = 2T + 1 gives (Tv Ti - 1) / (Tv + Ti + 2) = T
    ratio = 2 * gain + 1
    drive = -ratio
    into_driver = ratio / (1 + ratio)
    write_table(os.path.join(folder, f"loop_{loop}_v.txt"), ["frequency", "drive", "drive", "load", "load"],
                [[f, d.real, d.imag, 1.0, 0.0] for f, d in zip(frequency, drive)])
    write_table(os.path.join(folder, f"loop_{loop}_i.txt"), ["frequency", "vinj", "vinj"],
                [[f, x.real, x.imag] for f, x in zip(frequency, into_driver)])


def write_match(folder, vdd, up, down):
    vout = np.linspace(0.42, vdd - 0.42, 13)
    write_table(os.path.join(folder, "match_up.txt"), ["v-sweep", "i(vhold)"], [[v, up] for v in vout])
    write_table(os.path.join(folder, "match_down.txt"), ["v-sweep", "i(vhold)"], [[v, down] for v in vout])


def write_lock(folder, current):
    """A constant filter current, so the charge per cycle is current times 1.6 ns."""
    t = np.linspace(0, 70.6e-9, 707)
    write_table(os.path.join(folder, "lock.txt"), ["time", "i(vlf)", "i(vdd)"], [[x, current, -3e-4] for x in t])


def second_pole(corner, steer, fraction):
    """Unequal margins, the least at steer=1, vout_frac=0 (typical) or steer=-1, vout_frac=1."""
    least = (1, 0.0) if corner == "typical" else (-1, 1.0)
    return 0.5e6 if (steer, fraction) == least else 5e6 + 1e6 * (steer + 2) + 2e6 * fraction


def make_run(base, samples=50):
    """A small run folder with known figures at typical, slow and fast."""
    spec = os.path.join(base, "spec")
    rows = ["row,where,value,unit,netlist"]
    for corner, vdd in SUPPLIES.items():
        folder = os.path.join(spec, "match", corner)
        write_match(folder, vdd, 101e-6, -99e-6)
        rows.append(f"mismatch_range,{corner},2,%,schematic")
        shutil.copytree(os.path.join(MODEL, corner), os.path.join(spec, "model", corner))
        for fraction in (0, 0.5, 1):
            folder = os.path.join(spec, "charge", f"{corner}_vout_frac_{fraction:g}")
            write_lock(folder, -0.5e-6 * (1 + fraction))
            rows.append(f"net_charge,{corner} vout_frac={fraction:g},{0.8 * (1 + fraction):g},fC,schematic")
            for steer in (-1, 0, 1):
                folder = os.path.join(spec, "stability", f"{corner}_steer_{steer}_vout_frac_{fraction:g}")
                pole = second_pole(corner, steer, fraction)
                write_loop(folder, "dump", pole)
                write_loop(folder, "replica", pole * 2)

                # the rows hold what post.py makes of the tables, as in a sign-off run
                for row, loop in (("pm_dump_buffer", "dump"), ("pm_replica", "replica")):
                    margin = plots.post.loop_margin(folder, loop)[1]
                    rows.append(f"{row},{corner} steer={steer} vout_frac={fraction:g},{margin:.6g},deg,schematic")

    # mid-rail samples from -1.2 % to 1.25 %, the row as mean and 3 sigma about it
    mismatches = [(number - 25) * 0.05 for number in range(1, samples + 1)]
    for number, mismatch in enumerate(mismatches, start=1):
        up = 100e-6 * (1 + mismatch / 200)
        down = -100e-6 * (1 - mismatch / 200)
        write_match(os.path.join(spec, "mc", f"typical_sample_{number}"), 1.2, up, down)
    for side in (-1, 1):
        value = np.mean(mismatches) + side * 3 * np.std(mismatches, ddof=1)
        rows.append(f'mismatch_random,"typical, 3sigma of {samples} samples",{float(value)!r},%,schematic')

    for folder, _, names in os.walk(spec):
        if any(name.endswith(".txt") for name in names):
            with open(os.path.join(folder, "cells.spice"), "w") as handle:
                handle.write(CELLS)
    with open(os.path.join(spec, "values.csv"), "w") as handle:
        handle.write("\n".join(rows) + "\n")
    return base


@pytest.fixture
def run(tmp_path):
    return make_run(str(tmp_path / "run"))


def read(run, name):
    return plots.PLOTS[name][0](run, plots.read_values(run), plots.read_limits())


# known answers

def test_mismatch_is_signed_and_in_percent(run):
    curves = read(run, "mismatch")["curves"]
    print("typical mismatch:", curves["typical"]["percent"])
    assert np.allclose(curves["typical"]["percent"], 2.0)
    assert np.isclose(curves["fast"]["vout"][-1], 0.9)


def test_mismatch_sign_follows_the_larger_cell(run):
    folder = os.path.join(run, "spec", "match", "typical")
    write_match(folder, 1.2, 99e-6, -101e-6)
    _, percent = plots.mismatch_tables(folder)
    assert np.allclose(percent, -2.0)


def test_net_charge_and_output_voltage(run):
    curves = read(run, "net_charge")["curves"]
    print("slow:", curves["slow"]["vout"], curves["slow"]["charge"])
    assert np.allclose(curves["slow"]["vout"], [0.42, 0.54, 0.66])
    assert np.allclose(curves["slow"]["charge"], [0.8, 1.2, 1.6], rtol=1e-3)
    assert curves["typical"]["model"]["model_fc"].size == 7


def test_phase_margin_of_a_two_pole_loop(tmp_path):
    folder = str(tmp_path)
    write_loop(folder, "dump", 1e6)
    curve = plots.loop_tables(folder, "dump")
    print("margin:", curve["margin"], "expected:", expected_margin(1e6))
    assert abs(curve["margin"] - expected_margin(1e6)) < 0.5
    assert 0.6e6 < curve["crossover"] < 0.9e6


def test_mc_samples_in_order(run):
    samples = read(run, "mismatch_mc")
    assert samples["percent"].size == 50
    assert np.isclose(samples["percent"][0], -1.2, atol=1e-6)
    assert np.isclose(samples["percent"][-1], 1.25, atol=1e-6)
    assert np.isclose(samples["mean"], 0.025, atol=1e-6)
    assert np.isclose(samples["sigma"], 0.7289, atol=1e-4)


def test_mc_row_that_disagrees_fails(run, capsys):
    path = os.path.join(run, "spec", "values.csv")
    with open(path) as handle:
        lines = handle.readlines()
    with open(path, "w") as handle:
        for line in lines:
            if not (line.startswith("mismatch_random") and ",-" in line):
                handle.write(line)
    fails(run, capsys, "mismatch_random")


def test_netlist_names_the_extracted_core(run):
    label = plots.netlist_label([os.path.join(run, "spec", "match", corner) for corner in SUPPLIES])
    assert label == "cp_core extracted by Magic, other cells schematic"


# worst point

@pytest.mark.parametrize("margins", [{"a": 61.0, "b": 72.0}, {"b": 72.0, "a": 61.0}])
def test_worst_point_in_both_orders(margins):
    assert plots.worst_point(margins) == "a"


def test_loops_pick_the_least_margin_at_each_corner(run):
    chosen = read(run, "loop_gain")["curves"]
    for corner in SUPPLIES:
        where = "steer=1 vout_frac=0" if corner == "typical" else "steer=-1 vout_frac=1"
        for loop in plots.LOOPS:
            print(corner, loop, chosen[(corner, loop)]["where"], chosen[(corner, loop)]["margin"])
            assert chosen[(corner, loop)]["where"] == f"{corner} {where}"


# missing and garbled inputs

def fails(run, capsys, text):
    assert plots.main([run, os.path.join(run, "plots")]) == 1
    error = capsys.readouterr().err
    print(error)
    assert text in error
    assert not os.path.exists(os.path.join(run, "plots"))


def test_all_plots_are_written_and_small(run):
    outdir = os.path.join(run, "plots")
    assert plots.main([run, outdir]) == 0
    for name in ("mismatch", "net_charge", "mismatch_mc", "loop_gain"):
        size = os.path.getsize(os.path.join(outdir, f"{name}.png"))
        print(name, size)
        assert 0 < size < 80_000


@pytest.mark.parametrize("path", [
    ("match", "slow", "match_down.txt"),
    ("charge", "fast_vout_frac_1"),
    ("model", "fast", "charge.csv"),
    ("mc", "typical_sample_50"),
])
def test_missing_input_fails(run, capsys, path):
    target = os.path.join(run, "spec", *path)
    if os.path.isdir(target):
        shutil.rmtree(target)
    else:
        os.remove(target)
    fails(run, capsys, path[-1])


def test_garbled_table_fails(run, capsys):
    path = os.path.join(run, "spec", "stability", "slow_steer_0_vout_frac_0.5", "loop_replica_i.txt")
    with open(path, "a") as handle:
        handle.write("1e9 nonsense 0\n")
    fails(run, capsys, "loop_replica_i.txt")


def test_garbled_model_fails(run, capsys):
    path = os.path.join(run, "spec", "model", "typical", "mismatch.csv")
    with open(path, "w") as handle:
        handle.write("vout_v,model_pct\n0.42,0.1\n0.78,0.2\n")
    fails(run, capsys, "transistor_pct")


def test_missing_column_fails(run, capsys):
    path = os.path.join(run, "spec", "match", "fast", "match_up.txt")
    write_table(path, ["v-sweep", "i(vdd)"], [[0.42, 1e-4]] * 13)
    fails(run, capsys, "i(vhold)")


def test_row_that_disagrees_with_the_tables_fails(run, capsys):
    path = os.path.join(run, "spec", "values.csv")
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(text.replace("net_charge,slow vout_frac=0.5,1.2,", "net_charge,slow vout_frac=0.5,0.6,"))
    fails(run, capsys, "values.csv has 0.6")


def test_missing_values_fail(run, capsys):
    os.remove(os.path.join(run, "spec", "values.csv"))
    fails(run, capsys, "values.csv")


def test_garbled_values_fail(run, capsys):
    path = os.path.join(run, "spec", "values.csv")
    with open(path, "a") as handle:
        handle.write("net_charge,typical vout_frac=2,lots,fC,schematic\n")
    fails(run, capsys, "'lots' is not a number")


def test_runs_on_different_netlists_fail(run, capsys):
    with open(os.path.join(run, "spec", "match", "fast", "cells.spice"), "w") as handle:
        handle.write("* cp_core\n.subckt cp_core a b\n.ends\n")
    fails(run, capsys, "different netlists")

"""Production trim search"""

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from benches import measure, trim_search  # noqa: E402
from model.spice import ModelError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "trim")


def table_reader(currents):
    """A tester on a made-up part, counting its reads."""
    reads = []

    def read(code):
        reads.append(code)
        return currents[code]

    return read, reads


def linear(start, step):
    return [start + step * code for code in range(trim_search.CODES)]


# known answers

def test_nominal_law_at_10_ua_keeps_code_8():
    read, reads = table_reader([10 * (25 + code) / 33 * 10 for code in range(16)])
    result = trim_search.Search(read).run()
    print("result:", result, "reads:", reads)
    assert result["code"] == 8
    assert result["error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["out_of_reach"] == 0
    assert reads[:4] == [8, 12, 10, 9]


def test_lower_neighbour_kept_when_nearer():
    # code 6 reads 99 uA and code 7 reads 102 uA
    read, reads = table_reader(linear(81.0, 3.0))
    result = trim_search.Search(read).run()
    print("result:", result, "reads:", reads)
    assert result["code"] == 6
    assert result["error_pct"] == pytest.approx(-1.0)


def test_upper_neighbour_kept_when_nearer():
    # code 6 reads 97.5 uA and code 7 reads 100.5 uA
    read, reads = table_reader(linear(79.5, 3.0))
    result = trim_search.Search(read).run()
    print("result:", result, "reads:", reads)
    assert result["code"] == 7
    assert result["error_pct"] == pytest.approx(0.5)


@pytest.mark.parametrize("best", range(16))
def test_every_code_found_within_five_reads(best):
    # the best code reads 100.5 uA, its lower neighbour 97.5 uA
    read, reads = table_reader([100.5 + 3.0 * (code - best) for code in range(16)])
    result = trim_search.Search(read).run()
    print("best", best, "result:", result, "reads:", reads)
    assert result["code"] == best
    assert result["reads"] == len(set(reads)) == len(reads) <= 5
    assert result["out_of_reach"] == 0


def test_tie_keeps_the_lower_code():
    read, _ = table_reader(linear(80.5, 3.0))
    assert trim_search.Search(read).run()["code"] == 6


# reach

def test_reference_too_high_is_out_of_reach_and_not_clamped():
    # code 0 already reads 104 uA
    read, _ = table_reader(linear(104.0, 3.0))
    result = trim_search.Search(read).run()
    print("result:", result)
    assert result["code"] == 0
    assert result["out_of_reach"] == 1
    assert result["error_pct"] == pytest.approx(4.0)


def test_reference_too_low_is_out_of_reach_and_not_clamped():
    # code 15 reads only 95 uA
    read, _ = table_reader(linear(50.0, 3.0))
    result = trim_search.Search(read).run()
    print("result:", result)
    assert result["code"] == 15
    assert result["out_of_reach"] == 1
    assert result["error_pct"] == pytest.approx(-5.0)


def test_end_codes_inside_the_band_are_in_reach():
    for start, code in ((101.9, 0), (98.1 - 45.0, 15)):
        read, _ = table_reader(linear(start, 3.0))
        result = trim_search.Search(read).run()
        print("start", start, "result:", result)
        assert (result["code"], result["out_of_reach"]) == (code, 0)


def test_large_error_inside_the_range_is_not_out_of_reach():
    # steps of 6 uA leave codes 8 and 9 at 97 and 103 uA
    read, _ = table_reader(linear(49.0, 6.0))
    result = trim_search.Search(read).run()
    print("result:", result)
    assert result["out_of_reach"] == 0
    assert abs(result["error_pct"]) > trim_search.BAND_PCT


# readings that cannot be trusted

def test_carry_glitch_at_the_msb_fails():
    # code 7 reads above code 8, which the search reads both of
    currents = linear(80.0, 3.0)
    currents[7] = 105.0
    read, _ = table_reader(currents)
    with pytest.raises(trim_search.TrimError, match="not monotonic"):
        trim_search.Search(read).run()


def test_falling_table_fails():
    read, _ = table_reader(linear(125.0, -3.0))
    with pytest.raises(trim_search.TrimError, match="not monotonic"):
        trim_search.Search(read).run()


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "101.2"])
def test_reading_that_is_not_a_number_fails(value):
    currents = linear(80.0, 3.0)
    currents[8] = value
    read, _ = table_reader(currents)
    with pytest.raises(trim_search.TrimError, match="not a number"):
        trim_search.Search(read).run()


def test_reading_into_the_pin_fails():
    read, _ = table_reader([-value for value in linear(80.0, 3.0)])
    with pytest.raises(trim_search.TrimError, match="does not flow out"):
        trim_search.Search(read).run()


# simulator output

def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)
    return str(path)


def test_reading_in_ua(tmp_path):
    path = write(tmp_path / "read.txt", "code current\n8 1.01748e-04\n")
    assert trim_search.reading(path, 8) == pytest.approx(101.748)


def test_missing_reading_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        trim_search.reading(str(tmp_path / "read.txt"), 8)


def test_garbled_reading_fails(tmp_path):
    path = write(tmp_path / "read.txt", "code current\n8 1.0e-04 7\n")
    with pytest.raises(measure.MeasureError):
        trim_search.reading(path, 8)


def test_reading_of_another_code_fails(tmp_path):
    path = write(tmp_path / "read.txt", "code current\n3 9.0e-05\n")
    with pytest.raises(trim_search.TrimError, match="not code 8"):
        trim_search.reading(path, 8)


def test_reading_without_its_column_fails(tmp_path):
    path = write(tmp_path / "read.txt", "code i(vtester)\n8 1.0e-04\n")
    with pytest.raises(measure.MeasureError):
        trim_search.reading(path, 8)


# the bench on a stand-in simulator

def fake_kit(tmp_path):
    """A header and netlist that point at a kit folder with the files the bench looks for."""
    kit = tmp_path / "kit"
    for folder in ("libs.tech/ngspice/models", "libs.tech/ngspice/osdi", "libs.ref/sg13g2_io/spice"):
        (kit / folder).mkdir(parents=True)
    write(kit / "libs.tech/ngspice/osdi/psp103.osdi", "")
    write(kit / trim_search.PAD_LIBRARY, "* pad\n")
    header = write(tmp_path / "header.spice", f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n")
    netlist = write(tmp_path / "cells.spice", "* cells\n")
    return header, netlist


def fake_ngspice(tmp_path, monkeypatch, script, folder=CASES):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    shutil.copy(os.path.join(folder, script), bin_folder / "ngspice")
    os.chmod(bin_folder / "ngspice", 0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")


def bench_environment(tmp_path, monkeypatch, iref_ua):
    header, netlist = fake_kit(tmp_path)
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    for name, value in (("SIGNOFF_DIR", run_folder), ("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist),
                        ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_IREF_UA", str(iref_ua)), ("SIGNOFF_CORNER", "typical")):
        monkeypatch.setenv(name, str(value))
    return run_folder


def figures(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def test_bench_finds_code_14_at_8_5_ua(tmp_path, monkeypatch, capsys):
    # the nominal law reads 97.88 uA at code 13 and 100.45 uA at code 14
    fake_ngspice(tmp_path, monkeypatch, "ngspice_formula")
    run_folder = bench_environment(tmp_path, monkeypatch, 8.5)
    trim_search.main()
    printed = figures(capsys.readouterr().out)
    print("figures:", printed)
    assert printed["code"] == 14
    assert printed["error_pct"] == pytest.approx(100 * (8.5 * 39 / 33 * 10 / 100 - 1), abs=1e-4)
    assert printed["out_of_reach"] == 0
    with open(run_folder / "reads.csv") as handle:
        rows = handle.read().splitlines()
    print("reads:", rows)
    assert rows[0].startswith("code,current_ua")
    assert len(rows) == 1 + printed["reads"]


def test_bench_refuses_the_transient_fallback(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "ngspice_fallback")
    bench_environment(tmp_path, monkeypatch, 10)
    with pytest.raises(trim_search.TrimError, match="transient"):
        trim_search.main()


def test_bench_refuses_a_garbled_reading(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "ngspice_garbled")
    bench_environment(tmp_path, monkeypatch, 10)
    with pytest.raises(measure.MeasureError):
        trim_search.main()


def test_bench_refuses_a_reading_of_another_code(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "ngspice_wrong_code")
    bench_environment(tmp_path, monkeypatch, 10)
    with pytest.raises(trim_search.TrimError, match="not code 8"):
        trim_search.main()


def test_bench_refuses_a_silent_simulator(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "ngspice_silent", os.path.join(ROOT, "tests", "cases", "model"))
    bench_environment(tmp_path, monkeypatch, 10)
    with pytest.raises(ModelError, match="wrote no"):
        trim_search.main()


def test_bench_needs_its_reference(tmp_path, monkeypatch):
    bench_environment(tmp_path, monkeypatch, 10)
    monkeypatch.delenv("SIGNOFF_IREF_UA")
    with pytest.raises(ModelError, match="SIGNOFF_IREF_UA"):
        trim_search.main()


def test_command_exits_non_zero_and_prints_no_figure(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "ngspice_garbled")
    bench_environment(tmp_path, monkeypatch, 10)
    done = subprocess.run([sys.executable, "-m", "benches.trim_search"], cwd=ROOT, capture_output=True, text=True)
    print("stdout:", done.stdout, "stderr:", done.stderr)
    assert done.returncode != 0
    assert " = " not in done.stdout

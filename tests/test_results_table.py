"""Results table of the datasheet"""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
import results_table  # noqa: E402

CONFIG = """
[[spec]]
name = "gain"
figure = "pump.icp_ua"
min = 90
max = 110
unit = "uA"
about = "pump gain"

[[spec]]
name = "spread"
figure = "mc.mismatch_pct"
min = -5
max = 5
samples = 50

[[spec]]
name = "slack"
figure = "seq_flow.setup_slack_ns"
min = 0
unit = "ns"

[[spec]]
name = "noise"
figure = "noise.in_pa_rthz"
max = 10
stretch = true
"""


def make_run(folder, rows):
    os.makedirs(os.path.join(folder, "spec"))
    with open(os.path.join(folder, "spec", "values.csv"), "w") as handle:
        handle.write("row,where,value,unit,netlist\n")
        for row in rows:
            handle.write(",".join(str(field) for field in row) + ",uA,schematic\n")
    config = os.path.join(folder, "run.toml")
    with open(config, "w") as handle:
        handle.write(CONFIG)
    return folder, config


ROWS = [("gain", "typical", 104.9), ("gain", "slow vout_frac=0", 95.0),
        ("gain", "slow vout_frac=1", 108.5), ("gain", "fast", 101.0),
        ("spread", '"typical, 3sigma of 50 samples"', -3.4),
        ("spread", '"typical, 3sigma of 50 samples"', 3.0),
        ("slack", "typical", 88.1), ("noise", "typical", 20.9)]


def test_table_known_values(tmp_path):
    lines = results_table.build([make_run(str(tmp_path / "run"), ROWS)])
    table = {line[0]: line for line in lines}
    print(table)
    assert table["gain"][2] == "90 to 110 uA"
    assert table["gain"][3:6] == ["104.9", "108.5", "101"]
    assert table["gain"][6] == "extracted core" and table["gain"][7] == "met"
    assert table["spread"][3] == "-3.4 to 3" and table["spread"][4] == ""
    assert table["slack"][6].startswith("OpenROAD") and table["slack"][2] == "at least 0 ns"
    assert table["noise"][7] == "stretch, missed"


@pytest.mark.parametrize("values, expected", [((95.0, 108.5), 108.5), ((108.5, 95.0), 108.5),
                                              ((92.0, 107.0), 92.0), ((107.0, 92.0), 92.0)])
def test_worst_in_both_orders(values, expected):
    row = {"name": "gain", "min": 90, "max": 110}
    assert results_table.worst(row, values) == expected


def test_missed_row(tmp_path):
    rows = ROWS[:-1] + [("noise", "typical", 9.0), ("gain", "fast vout_frac=1", 111.0)]
    lines = results_table.build([make_run(str(tmp_path / "run"), rows)])
    table = {line[0]: line for line in lines}
    assert table["gain"][7] == "missed" and table["gain"][5] == "111"
    assert table["noise"][7] == "stretch, met"


def test_missing_and_garbled_input(tmp_path):
    with pytest.raises(results_table.TableError):
        results_table.build([(str(tmp_path / "none"), str(tmp_path / "none.toml"))])
    run, config = make_run(str(tmp_path / "short"), ROWS[:-1])
    with pytest.raises(results_table.TableError):
        results_table.build([(run, config)])
    run, config = make_run(str(tmp_path / "garbled"), ROWS[:-1] + [("noise", "typical", "lots")])
    with pytest.raises(results_table.TableError):
        results_table.build([(run, config)])
    run, config = make_run(str(tmp_path / "corner"), ROWS + [("gain", "nocorner", 100.0)])
    with pytest.raises(results_table.TableError):
        results_table.build([(run, config)])


def test_bars_are_escaped(tmp_path):
    path = str(tmp_path / "table.rst")
    results_table.write([["leak", "|output current| in tri-state", "at most 20 nA", "", "", "0.96",
                          "extracted core", "met"]], path, "a test run")
    with open(path) as handle:
        text = handle.read()
    print(text)
    assert "\\|output current\\| in tri-state" in text
    assert "a test run" in text.splitlines()[0]

"""LU.b and wide-metal spacing checks on drawn layouts."""

import math
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import rules

SCRIPT = ROOT / "layout" / "rules.py"
SIDES = ["left", "right", "below", "above"]


def canvas():
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("TOP")


def draw(layout, cell, name, left, bottom, right, top, turned=False):
    if turned:
        left, bottom, right, top = bottom, left, top, right
    cell.shapes(layout.layer(*rules.LAYERS[name])).insert(kdb.DBox(left, bottom, right, top))


def counts(layout, cell):
    return {rule: found.count() for rule, found in rules.wide_space_markers(layout, cell).items()}


# wide-metal spacing

def draw_pair(layout, cell, layer, wide, other, gap, run, side, length=None):
    """Two parallel lines, the first on the named side of the second."""
    length = length or max(2 * run, run + 5.0)
    turned = side in ("below", "above")
    first = side in ("left", "below")
    offset = length - run

    # across the lines
    if first:
        wide_span = (0.0, wide)
        other_span = (wide + gap, wide + gap + other)
    else:
        other_span = (0.0, other)
        wide_span = (other + gap, other + gap + wide)

    # along the lines, overlapping by the run
    draw(layout, cell, layer, wide_span[0], 0.0, wide_span[1], length, turned)
    draw(layout, cell, layer, other_span[0], offset, other_span[1], offset + length, turned)


def space_violations(layer, wide, other, gap, run, side, **extra):
    layout, cell = canvas()
    draw_pair(layout, cell, layer, wide, other, gap, run, side, **extra)
    return counts(layout, cell)


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("gap, expected", [(0.21, 1), (0.23, 0)])
def test_metal1_gap_beside_031_line(side, gap, expected):
    found = space_violations("Metal1", 0.31, 0.20, gap, 2.0, side)
    assert found["M1.e"] == expected
    assert sum(found.values()) == expected


@pytest.mark.parametrize("side", SIDES)
def test_metal1_021_gap_beside_029_line_passes(side):
    found = space_violations("Metal1", 0.29, 0.20, 0.21, 2.0, side)
    assert sum(found.values()) == 0


@pytest.mark.parametrize("wide, gap, run", [(0.30, 0.21, 2.0), (0.31, 0.22, 2.0), (0.31, 0.21, 1.0)])
def test_metal1_exact_limits_pass(wide, gap, run):
    found = space_violations("Metal1", wide, 0.20, gap, run, "left")
    assert sum(found.values()) == 0


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("run, expected", [(0.9, 0), (1.1, 1)])
def test_metal1_parallel_run(side, run, expected):
    found = space_violations("Metal1", 0.31, 0.20, 0.21, run, side)
    assert found["M1.e"] == expected


@pytest.mark.parametrize("run, expected", [(0.9, 0), (1.1, 1)])
def test_metal1_short_wide_line_run(run, expected):
    found = space_violations("Metal1", 0.31, 0.20, 0.21, run, "left", length=run)
    assert found["M1.e"] == expected


@pytest.mark.parametrize("gap, expected", [(0.21, 1), (0.23, 0)])
def test_metal1_two_wide_lines_count_once(gap, expected):
    found = space_violations("Metal1", 0.31, 0.31, gap, 2.0, "left")
    assert found["M1.e"] == expected


def test_metal1_narrow_line_between_two_wide_lines_counts_both_gaps():
    layout, cell = canvas()
    draw(layout, cell, "Metal1", 0.0, 0.0, 0.31, 5.0)
    draw(layout, cell, "Metal1", 0.52, 0.0, 0.72, 5.0)
    draw(layout, cell, "Metal1", 0.93, 0.0, 1.24, 5.0)
    assert counts(layout, cell)["M1.e"] == 2


def test_metal1_jogged_line_beside_wide_line_counts_once():
    layout, cell = canvas()
    draw(layout, cell, "Metal1", 0.0, 0.0, 0.31, 5.0)
    draw(layout, cell, "Metal1", 0.51, 0.0, 0.71, 2.5)
    draw(layout, cell, "Metal1", 0.52, 2.5, 0.72, 5.0)
    assert counts(layout, cell)["M1.e"] == 1


def test_metal1_wide_line_with_narrow_branches_passes_alone():
    layout, cell = canvas()
    draw(layout, cell, "Metal1", 0.0, 0.0, 0.5, 5.0)
    draw(layout, cell, "Metal1", 0.0, 5.0, 0.2, 8.0)
    draw(layout, cell, "Metal1", 0.5, 1.0, 3.0, 1.2)
    draw(layout, cell, "Metal1", 0.5, 2.0, 3.0, 2.2)
    draw(layout, cell, "Metal1", 0.0, 5.0, 3.0, 5.5)
    assert rules.wide_space_violations(layout, cell) == 0


def test_metal1_notch_beside_wide_part_of_one_polygon():
    layout, cell = canvas()
    draw(layout, cell, "Metal1", 0.0, 0.0, 0.31, 5.0)
    draw(layout, cell, "Metal1", 0.0, 5.0, 0.72, 5.2)
    draw(layout, cell, "Metal1", 0.52, 0.0, 0.72, 5.0)
    assert counts(layout, cell)["M1.e"] == 1


@pytest.mark.parametrize("number", [2, 3, 4, 5])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("gap, expected", [(0.23, 1), (0.25, 0)])
def test_metal2_to_5_gap_beside_040_line(number, side, gap, expected):
    found = space_violations(f"Metal{number}", 0.40, 0.20, gap, 2.0, side)
    assert found[f"M{number}.e"] == expected
    assert sum(found.values()) == expected


@pytest.mark.parametrize("number", [2, 3, 4, 5])
def test_metal2_to_5_023_gap_beside_038_line_passes(number):
    found = space_violations(f"Metal{number}", 0.38, 0.20, 0.23, 2.0, "left")
    assert sum(found.values()) == 0


@pytest.mark.parametrize("number", [2, 3, 4, 5])
@pytest.mark.parametrize("run, expected", [(0.9, 0), (1.1, 1)])
def test_metal2_to_5_parallel_run(number, run, expected):
    found = space_violations(f"Metal{number}", 0.40, 0.20, 0.23, run, "right")
    assert found[f"M{number}.e"] == expected


@pytest.mark.parametrize("layer, rule", [("Metal1", "M1.f"), ("Metal2", "M2.f"), ("Metal3", "M3.f"),
                                         ("Metal4", "M4.f"), ("Metal5", "M5.f")])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("gap, expected", [(0.59, 1), (0.61, 0)])
def test_06_gap_beside_10um_line(layer, rule, side, gap, expected):
    found = space_violations(layer, 10.1, 0.20, gap, 10.1, side)
    assert found[rule] == expected
    assert sum(found.values()) == expected


@pytest.mark.parametrize("layer, rule", [("Metal1", "M1.f"), ("Metal3", "M3.f")])
@pytest.mark.parametrize("width, run", [(9.9, 10.1), (10.1, 9.9)])
def test_06_rule_needs_both_width_and_run_above_10um(layer, rule, width, run):
    found = space_violations(layer, width, 0.20, 0.5, run, "left")
    assert found[rule] == 0
    assert sum(found.values()) == 0


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("gap, expected", [(4.9, 1), (5.1, 0)])
def test_topmetal2_gap_beside_51_line(side, gap, expected):
    found = space_violations("TopMetal2", 5.1, 2.0, gap, 50.1, side)
    assert found["TM2.bR"] == expected


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("run, expected", [(49.9, 0), (50.1, 1)])
def test_topmetal2_parallel_run(side, run, expected):
    found = space_violations("TopMetal2", 5.1, 2.0, 4.9, run, side)
    assert found["TM2.bR"] == expected


def test_topmetal2_49_line_passes():
    found = space_violations("TopMetal2", 4.9, 2.0, 4.9, 50.1, "left")
    assert found["TM2.bR"] == 0


def test_topmetal2_wide_line_inside_inductor_is_not_judged():
    layout, cell = canvas()
    draw_pair(layout, cell, "TopMetal2", 5.1, 2.0, 4.9, 50.1, "left")
    draw(layout, cell, "IND", -1.0, -1.0, 6.0, 70.0)
    assert counts(layout, cell)["TM2.bR"] == 0


def test_rule_stays_on_its_own_layer():
    layout, cell = canvas()
    draw(layout, cell, "Metal2", 0.0, 0.0, 0.40, 5.0)
    draw(layout, cell, "Metal3", 0.55, 0.0, 0.75, 5.0)
    assert rules.wide_space_violations(layout, cell) == 0


# LU.b

def draw_tie(layout, cell):
    draw(layout, cell, "Activ", 0.0, 0.0, 1.0, 1.0)
    draw(layout, cell, "pSD", -0.2, -0.2, 1.2, 1.2)


def draw_nplus(layout, cell, side, near, far, layer="Activ"):
    """N+ Activ 1 um wide, from near to far um off the tie's named edge."""
    if side == "right":
        draw(layout, cell, layer, 1.0 + near, 0.0, 1.0 + far, 1.0)
    elif side == "left":
        draw(layout, cell, layer, -far, 0.0, -near, 1.0)
    elif side == "above":
        draw(layout, cell, layer, 0.0, 1.0 + near, 1.0, 1.0 + far)
    else:
        draw(layout, cell, layer, 0.0, -far, 1.0, -near)


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("far, expected", [(19.9, 0), (20.1, 1)])
def test_lub_far_edge_distance(side, far, expected):
    layout, cell = canvas()
    draw_tie(layout, cell)
    draw_nplus(layout, cell, side, far - 0.5, far)
    assert rules.lub_violations(layout, cell) == expected


@pytest.mark.parametrize("side", SIDES)
def test_lub_large_area_near_tie_reaching_beyond_20um(side):
    layout, cell = canvas()
    draw_tie(layout, cell)
    draw_nplus(layout, cell, side, 1.0, 25.0)
    assert rules.lub_violations(layout, cell) == 1


@pytest.mark.parametrize("reach, expected", [(19.9, 0), (20.1, 1)])
def test_lub_diagonal_uses_octagon_reach(reach, expected):
    layout, cell = canvas()
    draw_tie(layout, cell)
    corner = 1.0 + reach / math.sqrt(2)
    draw(layout, cell, "Activ", corner - 0.5, corner - 0.5, corner, corner)
    assert rules.lub_violations(layout, cell) == expected


def test_lub_nearest_of_two_ties_counts():
    layout, cell = canvas()
    draw_tie(layout, cell)
    draw(layout, cell, "Activ", 60.0, 0.0, 61.0, 1.0)
    draw(layout, cell, "pSD", 59.8, -0.2, 61.2, 1.2)
    draw(layout, cell, "Activ", 20.0, 0.0, 20.9, 1.0)
    assert rules.lub_violations(layout, cell) == 0


def test_lub_counts_each_area_once():
    layout, cell = canvas()
    draw_tie(layout, cell)
    draw_nplus(layout, cell, "right", 25.0, 30.0)
    draw_nplus(layout, cell, "left", 25.0, 40.0)
    draw_nplus(layout, cell, "above", 5.0, 10.0)
    assert rules.lub_violations(layout, cell) == 2


def test_lub_nsd_activ_is_nplus():
    layout, cell = canvas()
    draw_tie(layout, cell)
    draw_nplus(layout, cell, "right", 24.0, 25.0)
    draw(layout, cell, "nSD", 24.8, -0.2, 26.2, 1.2)
    assert rules.lub_violations(layout, cell) == 1


def test_lub_nplus_in_nwell_is_not_judged():
    layout, cell = canvas()
    draw_tie(layout, cell)
    draw_nplus(layout, cell, "right", 40.0, 45.0)
    draw(layout, cell, "NWell", 40.0, -1.0, 47.0, 2.0)
    assert rules.lub_violations(layout, cell) == 0


def test_lub_pplus_in_nwell_is_not_a_tie():
    layout, cell = canvas()
    draw(layout, cell, "Activ", 0.0, 0.0, 1.0, 1.0)
    draw(layout, cell, "pSD", -0.2, -0.2, 1.2, 1.2)
    draw(layout, cell, "NWell", -1.5, -1.5, 2.5, 2.5)
    draw_nplus(layout, cell, "right", 5.0, 6.0)
    assert rules.lub_violations(layout, cell) == 1


def test_lub_without_any_tie_flags_every_area():
    layout, cell = canvas()
    draw(layout, cell, "Activ", 0.0, 0.0, 1.0, 1.0)
    draw(layout, cell, "Activ", 3.0, 0.0, 4.0, 1.0)
    assert rules.lub_violations(layout, cell) == 2


def test_lub_sees_shapes_in_subcells():
    layout, cell = canvas()
    child = layout.create_cell("DEVICE")
    draw_nplus(layout, child, "right", 24.0, 25.0)
    draw_tie(layout, cell)
    cell.insert(kdb.DCellInstArray(child.cell_index(), kdb.DTrans(0.0, 0.0)))
    assert rules.lub_violations(layout, cell) == 1


# command line

def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def write_gds(path, build):
    layout, cell = canvas()
    build(layout, cell)
    layout.write(str(path))
    return path


def small_macro(layout, cell):
    draw_tie(layout, cell)
    draw_nplus(layout, cell, "right", 24.0, 25.0)
    draw(layout, cell, "GatPoly", 24.4, -0.2, 24.6, 1.2)
    draw_pair(layout, cell, "Metal1", 0.31, 0.20, 0.21, 2.0, "left")


def test_command_prints_two_figures(tmp_path):
    gds = write_gds(tmp_path / "macro.gds", small_macro)
    result = run_script(gds)
    assert result.returncode == 0, result.stderr
    figures = [line for line in result.stdout.splitlines() if " = " in line]
    assert figures == ["lub_violations = 1", "wide_space_violations = 1"]


def test_command_picks_named_cell(tmp_path):
    def two_tops(layout, cell):
        small_macro(layout, cell)
        draw(layout, layout.create_cell("SPARE"), "Metal1", 0.0, 0.0, 1.0, 1.0)

    gds = write_gds(tmp_path / "macro.gds", two_tops)
    assert run_script(gds).returncode != 0
    result = run_script(gds, "--cell", "TOP")
    assert result.returncode == 0, result.stderr
    assert "wide_space_violations = 1" in result.stdout


def assert_fails(result, message):
    assert result.returncode != 0
    assert message in result.stderr
    assert "violations =" not in result.stdout


def test_command_fails_on_missing_file(tmp_path):
    assert_fails(run_script(tmp_path / "absent.gds"), "no such file")


@pytest.mark.parametrize("damage", ["truncated", "overwritten", "text"])
def test_command_fails_on_garbled_gds(tmp_path, damage):
    data = write_gds(tmp_path / "good.gds", small_macro).read_bytes()
    if damage == "truncated":
        data = data[: len(data) // 2]
    elif damage == "overwritten":
        data = data[:4] + bytes(byte ^ 0x5A for byte in data[4:])
    else:
        data = b"not a layout\n"
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(data)
    assert_fails(run_script(gds), "unreadable layout")


def test_command_fails_on_missing_cell(tmp_path):
    gds = write_gds(tmp_path / "macro.gds", small_macro)
    assert_fails(run_script(gds, "--cell", "NOCELL"), "no cell NOCELL")


def test_command_fails_on_empty_cell(tmp_path):
    gds = write_gds(tmp_path / "empty.gds", lambda layout, cell: None)
    assert_fails(run_script(gds), "holds no shapes")


def test_command_fails_on_devices_without_activ(tmp_path):
    def gates_only(layout, cell):
        draw(layout, cell, "GatPoly", 0.0, 0.0, 0.13, 1.0)
        draw(layout, cell, "Metal1", 0.0, 0.0, 1.0, 1.0)

    gds = write_gds(tmp_path / "gates.gds", gates_only)
    assert_fails(run_script(gds), "no Activ")


def test_command_fails_on_devices_without_metal(tmp_path):
    def activ_only(layout, cell):
        draw_tie(layout, cell)

    gds = write_gds(tmp_path / "bare.gds", activ_only)
    assert_fails(run_script(gds), "no Metal1")


def test_command_fails_on_foreign_layers(tmp_path):
    def foreign(layout, cell):
        cell.shapes(layout.layer(200, 0)).insert(kdb.DBox(0.0, 0.0, 1.0, 1.0))

    gds = write_gds(tmp_path / "foreign.gds", foreign)
    assert_fails(run_script(gds), "none of the judged layers")

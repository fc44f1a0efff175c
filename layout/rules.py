#!/usr/bin/env python3
# Latch-up and wide-metal spacing checks

import argparse
import math
import os
import sys

import klayout.db as kdb

# SG13G2 layer and datatype numbers
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "DigiSub": (60, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

DEVICE_LAYERS = ("Activ", "GatPoly", "Cont")

# LU.b reach of a substrate tie
LUB_DISTANCE = 20.0
LUB_STEP = 0.5

# The size mode that KLayout's DRC calls octagon_limit
OCTAGON = 1

# wide-metal spacing: rule, layer, width above, run above, space
WIDE_SPACE_RULES = [
    ("M1.e", "Metal1", 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60),
    *[rule for n in range(2, 6) for rule in (
        (f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24),
        (f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.60),
    )],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

METAL_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2")


class RuleInputError(Exception):
    pass


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def has_shapes(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return False
    return not cell.begin_shapes_rec(index).at_end()


def default_cell(layout, cell):
    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleInputError(f"expected one top cell, found {len(tops)}")
        return tops[0]
    return cell


def lub_markers(layout, cell=None):
    cell = default_cell(layout, cell)
    activ = region(layout, cell, "Activ")
    nwell = region(layout, cell, "NWell")

    # PWell is everything not in NWell, PWell.block or a DigiSub outline
    extent = kdb.Region(cell.bbox())
    digisub = region(layout, cell, "DigiSub").merged()
    digisub_outline = digisub - digisub.sized(-to_dbu(layout, 0.001))
    pwell = extent - region(layout, cell, "PWell.block") - nwell - digisub_outline

    # N+ areas and substrate ties
    psd = region(layout, cell, "pSD")
    nactiv = activ - (psd + region(layout, cell, "nSD.block"))
    nplus = (nactiv & pwell).merged()
    ptap = (activ & psd) & pwell

    # Grow the ties in 0.5 um octagon steps, as the kit's own LU.b does, so that
    # the reach along a diagonal matches the kit's rather than a true circle.
    reach = ptap.merged()
    steps = math.ceil(LUB_DISTANCE / LUB_STEP - 1e-9)
    for _ in range(steps):
        reach = reach.sized(to_dbu(layout, LUB_STEP), OCTAGON)

    # Judge the far part of each area, not only its nearest edge
    beyond = nplus - reach
    return nplus.overlapping(beyond)


def lub_violations(layout, cell=None):
    """Count each merged N+ area in PWell with any part beyond 20 um of every tie once."""
    return lub_markers(layout, cell).count()


def wide_space_markers(layout, cell=None):
    cell = default_cell(layout, cell)
    inductor = region(layout, cell, "IND")
    markers = {}
    for rule, layer, width, run, space in WIDE_SPACE_RULES:
        metal = region(layout, cell, layer).merged()
        judged = metal - inductor if layer == "TopMetal2" else metal

        # Keep the parts wider than the limit
        half = to_dbu(layout, width / 2)
        wide = judged.sized(-half).sized(half)

        # Start the run 1 nm above its limit, so that a run of exactly the limit passes
        distance = to_dbu(layout, space)
        projection = to_dbu(layout, run) + 1

        # Check narrow parts against wide ones, then wide against wide. A single
        # separation check of metal against its wide part misses a gap between
        # two wide lines, because the coincident wide edge shields it.
        narrow = metal - wide
        beside = narrow.separation_check(
            wide, distance, min_projection=projection,
            zero_distance_mode=kdb.ZeroDistanceMode.NeverIncludeZeroDistance,
        )
        between = wide.space_check(distance, min_projection=projection)
        markers[rule] = (beside.polygons() + between.polygons()).merged()
    return markers


def wide_space_violations(layout, cell=None):
    """Count each merged gap marker once a rule, even where both lines are wide."""
    return sum(found.count() for found in wide_space_markers(layout, cell).values())


def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise RuleInputError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except (RuntimeError, OSError) as error:
        raise RuleInputError(f"{path}: unreadable layout ({error})") from None
    if layout.cells() == 0:
        raise RuleInputError(f"{path}: no cells")

    # Pick the top cell
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            names = ", ".join(top.name for top in layout.top_cells())
            raise RuleInputError(f"{path}: no cell {cell_name} (top cells: {names})")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) == 1:
        return layout, tops[0]
    stem = os.path.splitext(os.path.basename(path))[0]
    named = [top for top in tops if top.name == stem]
    if len(named) == 1:
        return layout, named[0]
    names = ", ".join(top.name for top in tops)
    raise RuleInputError(f"{path}: several top cells ({names}), give --cell")


def check_judged_layers(layout, cell):
    if cell.bbox().empty():
        raise RuleInputError(f"cell {cell.name} holds no shapes")
    devices = {name: has_shapes(layout, cell, name) for name in DEVICE_LAYERS}
    metals = any(has_shapes(layout, cell, name) for name in METAL_LAYERS)

    # A device layer without Activ means the layer numbers are not SG13G2's
    if (devices["GatPoly"] or devices["Cont"]) and not devices["Activ"]:
        raise RuleInputError(f"cell {cell.name} has GatPoly or Cont but no Activ {LAYERS['Activ']}")
    if devices["Activ"] and not metals:
        raise RuleInputError(f"cell {cell.name} has Activ but no Metal1 to TopMetal2 shapes")
    if not devices["Activ"] and not metals:
        raise RuleInputError(f"cell {cell.name} has none of the judged layers")


def report(rule, markers, layout, limit=5):
    print(f"{rule}: {markers.count()} markers")
    for polygon in list(markers.each())[:limit]:
        box = polygon.bbox()
        print(f"  {rule} at ({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f})"
              f" to ({box.right * layout.dbu:.3f}, {box.top * layout.dbu:.3f}) um")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check LU.b and wide-metal spacing on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell, needed when the file has several")
    args = parser.parse_args(argv)

    try:
        print(f"reading {args.gds}")
        layout, cell = load(args.gds, args.cell)
        print(f"top cell {cell.name}, dbu {layout.dbu} um")
        check_judged_layers(layout, cell)

        # LU.b
        print("checking LU.b")
        lub = lub_markers(layout, cell)
        report("LU.b", lub, layout)

        # wide-metal spacing
        print("checking wide-metal spacing")
        wide = wide_space_markers(layout, cell)
        for rule, markers in wide.items():
            report(rule, markers, layout)
    except RuleInputError as error:
        print(f"rules.py: error: {error}", file=sys.stderr)
        return 2

    print(f"lub_violations = {lub.count()}")
    print(f"wide_space_violations = {sum(markers.count() for markers in wide.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

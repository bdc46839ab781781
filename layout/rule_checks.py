#!/usr/bin/env python3
"""Our own check of the SG13G2 latch-up rule LU.b and the wide-line spacing rules on a GDS."""

import argparse
import math
import os
import sys

import klayout.db as db

# GDS layer/datatype, from the kit's rule_decks/layers_def.drc
LAYERS = {
    "activ": (1, 0),
    "cont": (6, 0),
    "nsd_block": (7, 21),
    "psd": (14, 0),
    "nwell": (31, 0),
    "pwell_block": (46, 21),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal2"]

# LU.b (kit section 7.2), um
TIE_REACH = 20.0

# wide-line spacing as (width above, parallel run above, min space), um
M1_WIDE = (0.3, 1.0, 0.22)  # M1.e
MN_WIDE = (0.39, 1.0, 0.24)  # Mn.e, Metal2 to Metal5
VERY_WIDE = (10.0, 10.0, 0.6)  # M1.f, Mn.f
TM2_WIDE = (5.0, 50.0, 5.0)  # TM2.bR

WIDE_SPACE_RULES = [("M1.e", "metal1", M1_WIDE), ("M1.f", "metal1", VERY_WIDE)]
for number in range(2, 6):
    WIDE_SPACE_RULES += [(f"M{number}.e", f"metal{number}", MN_WIDE),
                         (f"M{number}.f", f"metal{number}", VERY_WIDE)]
WIDE_SPACE_RULES.append(("TM2.bR", "topmetal2", TM2_WIDE))


class InputError(Exception):
    pass


def load(path, cell_name):
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"{path}: cannot read as a layout ({error})")

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise InputError(f"{path}: no cell named {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise InputError(f"{path}: {len(tops)} top cells, name one with --cell")
        cell = tops[0]

    # Shapes are copied out flat. A region built straight on the iterator
    # keeps pointing into the layout and turns empty once it is freed.
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        regions[name] = db.Region()
        index = layout.find_layer(layer, datatype)
        if index is not None:
            regions[name].insert(cell.begin_shapes_rec(index))

    if regions["activ"].is_empty():
        raise InputError(f"{path}: cell {cell.name} has no Activ (1/0), LU.b cannot run")
    if all(regions[metal].is_empty() for metal in METALS):
        raise InputError(f"{path}: cell {cell.name} has no Metal1 to Metal5 or TopMetal2, "
                         "wide-line spacing cannot run")
    return layout.dbu, regions


def disc(radius):
    # Vertices are rounded towards the centre, so the disc never reaches past the radius.
    count = 64
    points = []
    for step in range(count):
        angle = 2 * math.pi * step / count
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def lu_b(regions, dbu):
    # kit derivations: N+ is Activ without pSD or nSD:block, PWell is
    # everything outside NWell and PWell:block
    no_pwell = regions["nwell"] + regions["pwell_block"]
    nplus = regions["activ"] - regions["psd"] - regions["nsd_block"] - no_pwell
    ties = ((regions["activ"] & regions["psd"]) - no_pwell).interacting(regions["cont"])

    # The kit's deck flags only N+ shapes that miss the sized ties entirely.
    # We keep every part of N+ beyond the reach, so a long shape with one
    # near end still fails.
    reach = ties.minkowski_sum(disc(TIE_REACH / dbu)).merged()
    return [("LU.b", polygon) for polygon in (nplus - reach).merged().each()]


def wide_space(regions, dbu):
    markers = {metal: [] for metal in METALS}
    for rule, metal, (width, run, space) in WIDE_SPACE_RULES:
        lines = regions[metal]
        half = round(width / 2 / dbu)
        wide = lines.sized(-half).sized(half)

        # Unshielded, because the wide part's edges lie on the metal's own
        # edges and would otherwise shield every gap.
        pairs = lines.separation_check(wide, round(space / dbu),
                                       metrics=db.Metrics.Projection,
                                       min_projection=round(run / dbu) + 1,
                                       shielded=False)
        markers[metal] += [(rule, polygon) for polygon in pairs.polygons().merged().each()]
    return markers


def location(rule, polygon, dbu):
    box = polygon.bbox().to_dtype(dbu)
    centre = box.center()
    return f"  {rule} at ({centre.x:.3f}, {centre.y:.3f}) um, marker {box.width():.3f} x {box.height():.3f} um"


def main():
    parser = argparse.ArgumentParser(description="Check LU.b and the wide-line spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (needed when the file has several)")
    args = parser.parse_args()

    try:
        dbu, regions = load(args.gds, args.cell)
    except InputError as error:
        print(f"rule_checks: {error}", file=sys.stderr)
        return 2

    latchup = lu_b(regions, dbu)
    print(f"lu_b_violations = {len(latchup)}")
    for rule, polygon in latchup:
        print(location(rule, polygon, dbu))

    spacing = wide_space(regions, dbu)
    print(f"wide_space_violations = {sum(len(found) for found in spacing.values())}")
    for metal in METALS:
        print(f"wide_space_{metal} = {len(spacing[metal])}")
    for metal in METALS:
        for rule, polygon in spacing[metal]:
            print(location(rule, polygon, dbu))

    return 1 if latchup or any(spacing.values()) else 0


if __name__ == "__main__":
    sys.exit(main())

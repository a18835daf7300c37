#!/usr/bin/env python3
"""Two of the kit's layout rules, measured on a GDS apart from the kit's deck.

LU.b: every part of an N+ area outside a well lies within 20 um of a substrate tie.
Wide-line space: beside a line wider than 0.3 um (Metal1) or 0.39 um (Metal2 to 5) the space is
0.22 um (Metal1) or 0.24 um over a parallel run above 1 um, 0.6 um where width and run pass 10 um,
and 5 um on TopMetal2 beside lines wider than 5 um over a run above 50 um.
"""

import argparse
import math
import os
import sys

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
LU_B_UM = 20.0
SAMPLE_UM = 0.25

# layer, wider than, run above, space (um)
WIDE_RULES = [
    ("Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("Metal1", (8, 0), 10.0, 10.0, 0.6),
] + [
    (f"Metal{n}", layer, wide, run, space)
    for n, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0)))
    for wide, run, space in ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))
] + [("TopMetal2", (134, 0), 5.0, 50.0, 5.0)]


class RuleError(Exception):
    pass


def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise RuleError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({error})")
    tops = layout.top_cells()
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell {cell_name}")
    elif len(tops) == 1:
        cell = tops[0]
    else:
        raise RuleError(f"{path}: {len(tops)} top cells, name one")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def box_distance(x, y, box):
    dx = max(box[0] - x, 0.0, x - box[2])
    dy = max(box[1] - y, 0.0, y - box[3])
    return math.hypot(dx, dy)


def tie_distance(layout, cell):
    """Largest distance (um) from any point of N+ active outside a well to its nearest tie."""
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return 0.0, 0
    if ties.is_empty():
        return math.inf, nplus.count()
    boxes = []
    for polygon in ties.each():
        for trapezoid in polygon.decompose_trapezoids():
            b = trapezoid.bbox()
            boxes.append((b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu))
    worst = 0.0
    step = round(SAMPLE_UM / dbu)
    for polygon in nplus.each():
        points = [(p.x, p.y) for p in polygon.each_point_hull()]
        b = polygon.bbox()
        for x in range(b.left, b.right + 1, step):
            for y in range(b.bottom, b.top + 1, step):
                if polygon.inside(db.Point(x, y)):
                    points.append((x, y))
        for x, y in points:
            nearest = min(box_distance(x * dbu, y * dbu, box) for box in boxes)
            worst = max(worst, nearest)
    return worst, nplus.count()


def wide_space(layout, cell):
    """Places where a wide line stands closer to other metal than its rule allows."""
    dbu = layout.dbu
    found = []
    for name, layer, wider, run, space in WIDE_RULES:
        metal = region(layout, cell, layer)
        if metal.is_empty():
            continue
        half = round(wider / dbu / 2) + 1
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        pairs = metal.space_check(round(space / dbu), False, db.Metrics.Projection, None,
                                  round(run / dbu) + 1, None)
        for pair in pairs.each():
            touch = db.Region(pair.first.bbox().enlarged(1, 1)) + db.Region(pair.second.bbox().enlarged(1, 1))
            if not (touch & wide).is_empty():
                found.append((name, wider, space, pair.distance() * dbu,
                              pair.first.p1.x * dbu, pair.first.p1.y * dbu))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        layout, cell = load(args.gds, args.cell)
        print(f"rules: {args.gds}, cell {cell.name}")
        distance, count = tie_distance(layout, cell)
        print(f"# {count} N+ areas outside a well; farthest point {distance:.2f} um from a tie (LU.b {LU_B_UM} um)")
        found = wide_space(layout, cell)
        for name, wider, space, distance_um, x, y in found:
            print(f"# {name} wider than {wider} um: space {distance_um:.3f} um (rule {space}) near ({x:.2f}, {y:.2f})")
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    print(f"lu_b_max_um = {distance:.3f}")
    print(f"wide_space_violations = {len(found)}")
    return 0 if distance <= LU_B_UM and not found else 1


if __name__ == "__main__":
    sys.exit(main())

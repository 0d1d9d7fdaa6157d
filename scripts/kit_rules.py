#!/usr/bin/env python3
"""Measures two SG13G2 layout rules on a GDS: the substrate-tie distance (LU.b) and the space beside wide metal."""
import argparse
import math
import sys

import klayout.db as db

# GDS layers of the kit
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

TIE_DISTANCE = 20.0  # um, LU.b
GRID = 0.05  # um, spacing of the sample points over the N+ areas

# layer, width above which a line is wide (um), run above which the rule applies (um), space (um)
WIDE_RULES = [
    ("Metal1", 0.30, 1.0, 0.22), ("Metal1", 10.0, 10.0, 0.60),
    ("Metal2", 0.39, 1.0, 0.24), ("Metal2", 10.0, 10.0, 0.60),
    ("Metal3", 0.39, 1.0, 0.24), ("Metal3", 10.0, 10.0, 0.60),
    ("Metal4", 0.39, 1.0, 0.24), ("Metal4", 10.0, 10.0, 0.60),
    ("Metal5", 0.39, 1.0, 0.24), ("Metal5", 10.0, 10.0, 0.60),
    ("TopMetal2", 5.0, 50.0, 5.0),
]
SEARCH = 1.0  # um beyond the rule's space in which neighbours are measured


class RuleError(RuntimeError):
    pass


def load(path, top):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    if not layout.has_cell(top):
        raise RuleError(f"{path} has no cell {top}")
    return layout, layout.cell(top)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def boxes(reg):
    out = []
    for polygon in reg.each():
        for part in polygon.decompose_trapezoids():
            out.append(part.bbox())
    return out


# LU.B

def tie_distance(layout, cell):
    """Largest distance (um) from a point of N+ active outside NWell to the nearest substrate tie."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    cont = region(layout, cell, CONT)
    if activ.is_empty():
        raise RuleError("no active area in the layout")
    nplus = activ - psd - nwell
    ties = (activ & psd - nwell).interacting(cont)
    if nplus.is_empty():
        return 0.0, 0
    tie_boxes = boxes(ties)
    if not tie_boxes:
        raise RuleError("N+ active outside a well but no substrate tie")
    dbu = layout.dbu
    step = max(1, int(round(GRID / dbu)))
    worst = 0.0
    points = 0
    for box in boxes(nplus):
        xs = list(range(box.left, box.right, step)) + [box.right]
        ys = list(range(box.bottom, box.top, step)) + [box.top]
        for x in xs:
            for y in ys:
                nearest = min(math.hypot(max(b.left - x, 0, x - b.right), max(b.bottom - y, 0, y - b.top))
                              for b in tie_boxes)
                worst = max(worst, nearest * dbu)
                points += 1
    return worst, points


# WIDE METAL

def _edges(reg):
    edges = []
    for edge in reg.edges().each():
        if edge.dx() != 0 and edge.dy() != 0:
            raise RuleError(f"edge {edge} is not horizontal or vertical, which this measurement does not handle")
        edges.append(edge)
    return edges


def wide_space(layout, cell, name, width, run, space):
    """Violations and the smallest space (um) found beside lines wider than width over a run above run."""
    if name not in METALS:
        raise RuleError(f"unknown layer {name}")
    metal = region(layout, cell, METALS[name])
    if metal.is_empty():
        return 0, None
    dbu = layout.dbu
    half = int(math.floor(width / dbu / 2))
    # parts of a line wider than width: what survives shrinking by just over half of it
    wide = metal.sized(-(half + 1)).sized(half + 1) & metal
    if wide.is_empty():
        return 0, None
    wide_edges = [e for e in _edges(wide) if not (db.Edges(e) & metal.edges()).is_empty()]
    all_edges = _edges(metal)
    reach = int(round((space + SEARCH) / dbu))
    min_run = int(round(run / dbu))
    violations = 0
    smallest = None
    seen = set()
    for edge in wide_edges:
        horizontal = edge.dy() == 0
        for other in all_edges:
            if (other.dy() == 0) != horizontal:
                continue
            if horizontal:
                gap = abs(other.p1.y - edge.p1.y)
                low = max(min(edge.p1.x, edge.p2.x), min(other.p1.x, other.p2.x))
                high = min(max(edge.p1.x, edge.p2.x), max(other.p1.x, other.p2.x))
            else:
                gap = abs(other.p1.x - edge.p1.x)
                low = max(min(edge.p1.y, edge.p2.y), min(other.p1.y, other.p2.y))
                high = min(max(edge.p1.y, edge.p2.y), max(other.p1.y, other.p2.y))
            if gap == 0 or gap > reach or high - low <= min_run:
                continue
            if horizontal:
                between = db.Box(low, min(edge.p1.y, other.p1.y), high, max(edge.p1.y, other.p1.y))
            else:
                between = db.Box(min(edge.p1.x, other.p1.x), low, max(edge.p1.x, other.p1.x), high)
            # only an empty gap is a space; metal in between means the edges face away
            if not (db.Region(between) & metal).is_empty():
                continue
            key = (between.left, between.bottom, between.right, between.top)
            if key in seen:
                continue
            seen.add(key)
            value = gap * dbu
            smallest = value if smallest is None else min(smallest, value)
            if value < space - 1e-9:
                violations += 1
    return violations, smallest


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("top")
    args = parser.parse_args(argv)
    try:
        layout, cell = load(args.gds, args.top)
        failed = False
        distance, points = tie_distance(layout, cell)
        print(f"lu_b_max_tie_distance_um = {distance:.3f}  ({points} points, limit {TIE_DISTANCE})")
        failed |= distance > TIE_DISTANCE
        for name, width, run, space in WIDE_RULES:
            violations, smallest = wide_space(layout, cell, name, width, run, space)
            shown = "none" if smallest is None else f"{smallest:.3f}"
            print(f"{name} wider than {width} um, run above {run} um: smallest space {shown} um "
                  f"(at least {space}), violations = {violations}")
            failed |= violations > 0
    except RuleError as error:
        print(f"kit rules: {error}", file=sys.stderr)
        return 2
    print("kit rules: FAIL" if failed else "kit rules: pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

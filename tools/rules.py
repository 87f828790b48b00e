#!/usr/bin/env python3
# Latch-up and wide-line spacing measurements
import argparse
import math
import os
import sys

import klayout.db as db
import numpy

LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}

# A layout may have no well at all, so only NWell may be absent.
OPTIONAL = {"NWell"}

TIE_REACH = 20.0
RASTER = 0.2

# rule, layer, line wider than, parallel run above, least space
SPACING = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    SPACING += [(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24), (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6)]
SPACING.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

# pairs are searched this far beyond each limit
SEARCH = 2.0


class RuleError(Exception):
    pass


def load(path):
    """Flat merged regions of every layer that the rules read, in um."""
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected one")
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(tops[0].begin_shapes_rec(index))
        if region.is_empty() and name not in OPTIONAL:
            raise RuleError(f"{path}: layer {name} ({number}/{datatype}) is missing")
        region.merge()
        regions[name] = region
    return regions, layout.dbu


def segments(region, dbu):
    """Edges of a region as an array of (x1, y1, x2, y2) in um."""
    rows = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in region.edges().each()]
    return numpy.array(rows, dtype=float).reshape(-1, 4) * dbu


def distances(points, edges):
    """Distance from each point to the nearest edge."""
    best = numpy.full(len(points), numpy.inf)
    start, end = edges[:, :2], edges[:, 2:]
    direction = end - start
    length2 = numpy.maximum((direction ** 2).sum(axis=1), 1e-18)
    for low in range(0, len(points), 4096):
        chunk = points[low:low + 4096, None, :]
        t = numpy.clip(((chunk - start) * direction).sum(axis=2) / length2, 0.0, 1.0)
        nearest = start + t[..., None] * direction
        best[low:low + 4096] = numpy.sqrt(((chunk - nearest) ** 2).sum(axis=2)).min(axis=1)
    return best


def samples(region, dbu):
    """Vertices, points along every edge and a raster inside the region, in um."""
    points = []
    for edge in segments(region, dbu):
        steps = max(1, math.ceil(math.hypot(edge[2] - edge[0], edge[3] - edge[1]) / RASTER))
        for t in numpy.linspace(0.0, 1.0, steps + 1):
            points.append((edge[0] + t * (edge[2] - edge[0]), edge[1] + t * (edge[3] - edge[1])))
    box = region.bbox()
    pixel = round(RASTER / dbu)
    columns, rows = box.width() // pixel + 1, box.height() // pixel + 1
    cover = region.rasterize(box.p1, db.Vector(pixel, pixel), db.Vector(pixel, pixel), columns, rows)
    for row, line in enumerate(cover):
        for column, area in enumerate(line):
            if area >= pixel * pixel:
                points.append(((box.left + (column + 0.5) * pixel) * dbu, (box.bottom + (row + 0.5) * pixel) * dbu))
    return numpy.array(points, dtype=float)


def latchup(regions, dbu):
    """The largest distance from N+ active outside a well to a substrate tie, or None without N+."""
    nplus = regions["Activ"] - regions["pSD"] - regions["NWell"]
    ties = (regions["Activ"] & regions["pSD"]) - regions["NWell"]
    if nplus.is_empty():
        return None
    if ties.is_empty():
        return math.inf
    points = samples(nplus, dbu)
    return float(distances(points, segments(ties, dbu)).max())


def inside(region, x, y, dbu):
    spot = db.Region(db.Box(round(x / dbu) - 1, round(y / dbu) - 1, round(x / dbu) + 1, round(y / dbu) + 1))
    return not region.interacting(spot).is_empty()


def facing(pair, dbu):
    """The parallel run of an edge pair and a point just inside the metal on each side, in um."""
    first, second = pair.first, pair.second
    ax, ay = first.dx(), first.dy()
    length = math.hypot(ax, ay)
    if length == 0 or abs(ax * second.dy() - ay * second.dx()) > 1e-6 * length * max(second.length(), 1):
        return 0.0, []
    ux, uy = ax / length, ay / length
    spans = []
    for edge in (first, second):
        a = edge.p1.x * ux + edge.p1.y * uy
        b = edge.p2.x * ux + edge.p2.y * uy
        spans.append((min(a, b), max(a, b)))
    low, high = max(spans[0][0], spans[1][0]), min(spans[0][1], spans[1][1])
    if high <= low:
        return 0.0, []
    middle = (low + high) / 2
    points = []
    for edge in (first, second):
        origin = edge.p1.x * ux + edge.p1.y * uy
        base_x = edge.p1.x + (middle - origin) * ux
        base_y = edge.p1.y + (middle - origin) * uy
        for sign in (1, -1):
            points.append(((base_x - sign * uy * 2) * dbu, (base_y + sign * ux * 2) * dbu))
    return (high - low) * dbu, points


def spacing(metal, width, run, limit, dbu):
    """The least space found beside a line wider than width over a run above run, or None."""
    half = round(width / 2 / dbu) + 1
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None
    search = round((limit + SEARCH) / dbu)
    pairs = metal.space_check(search, False, db.Region.Projection, None, round(run / dbu), None)
    worst = None
    for pair in pairs.each():
        parallel, points = facing(pair, dbu)
        if parallel <= run:
            continue
        if not any(inside(wide, x, y, dbu) for x, y in points):
            continue
        distance = pair.distance() * dbu
        worst = distance if worst is None else min(worst, distance)
    return worst


def check(path):
    """Print every measurement of one layout and return the number of violations."""
    print(f"rules: {path}")
    regions, dbu = load(path)
    violations = 0

    # latch-up reach of the substrate ties
    reach = latchup(regions, dbu)
    if reach is None:
        print(f"  LU.b    no N+ active outside a well (limit {TIE_REACH:g} um)")
    else:
        verdict = "ok" if reach <= TIE_REACH else "VIOLATION"
        violations += reach > TIE_REACH
        print(f"  LU.b    farthest N+ point {reach:.3f} um from a substrate tie (limit {TIE_REACH:g} um)  {verdict}")

    # space beside wide lines
    for rule, layer, width, run, limit in SPACING:
        worst = spacing(regions[layer], width, run, limit, dbu)
        if worst is None:
            print(f"  {rule:7} no space under {limit + SEARCH:g} um beside {layer} wider than {width:g} um (limit {limit:g} um)")
            continue
        verdict = "ok" if worst >= limit - dbu / 2 else "VIOLATION"
        violations += verdict != "ok"
        print(f"  {rule:7} least space {worst:.3f} um beside {layer} wider than {width:g} um, run above {run:g} um "
              f"(limit {limit:g} um)  {verdict}")
    return violations


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules on GDS files.")
    parser.add_argument("gds", nargs="+")
    arguments = parser.parse_args()
    violations = 0
    try:
        for path in arguments.gds:
            violations += check(path)
    except RuleError as error:
        print(f"rules: error: {error}")
        return 2
    print(f"rules: {len(arguments.gds)} layouts, {violations} {'violation' if violations == 1 else 'violations'}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())

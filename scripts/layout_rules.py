#!/usr/bin/env python3
"""Latch-up distance (LU.b) and wide-metal spacing of an IHP SG13G2 GDS, printed as name = number lines."""

import math
import sys

import klayout.db as db

USAGE = "usage: layout_rules.py GDS [TOPCELL]"

LAYERS = {
    "Activ": (1, 0),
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

REQUIRED = ("Activ", "Metal1")

LUB_LIMIT_UM = 20.0

# Worst distance printed when N+ exists but no tie does, so that the figure can never read as clean
NO_TIE_UM = 1.0e6

# rule, figure, metal, width above (um), parallel run above (um), space (um)
WIDE_RULES = [
    ("M1.e", "m1_e_violations", "Metal1", 0.30, 1.0, 0.22),
    ("M1.f", "m1_f_violations", "Metal1", 10.0, 10.0, 0.60),
] + [
    (f"M{n}.{rule}", f"m{n}_{rule}_violations", f"Metal{n}", width, run, space)
    for n in (2, 3, 4, 5)
    for rule, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.60))
] + [
    ("TM2.bR", "tm2_br_violations", "TopMetal2", 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleError(f"cannot read {path}: {error}".strip())

    if top_name:
        if not layout.has_cell(top_name):
            raise RuleError(f"{path} has no cell {top_name}")
        top = layout.cell(top_name)
    else:
        tops = [cell.name for cell in layout.top_cells()]
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells ({', '.join(tops) or 'none'}); name one")
        top = layout.top_cell()

    if top.bbox().empty():
        raise RuleError(f"cell {top.name} in {path} is empty")
    return layout, top


def read_layers(layout, top):
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            regions[name] = db.Region()
        else:
            regions[name] = db.Region(top.begin_shapes_rec(index))
            regions[name].merge()

    for name in REQUIRED:
        if regions[name].is_empty():
            layer, datatype = LAYERS[name]
            raise RuleError(f"no {name} ({layer}/{datatype}) in cell {top.name}, so the rules cannot be judged")
    return regions


def um(value, dbu):
    return round(value / dbu)


# LU.b derivations

def n_plus_and_ties(regions, extent, dbu):
    # Same derivation as the kit's latch-up deck: PWell is the layout's extent outside
    # PWell.block, NWell and a 1 nm ring along the DigiSub edge.
    digisub = regions["DigiSub"]
    digisub_gap = digisub - digisub.sized(-max(1, um(0.001, dbu)))
    pwell = db.Region(extent) - regions["PWell.block"] - regions["NWell"] - digisub_gap

    n_activ = regions["Activ"] - (regions["pSD"] + regions["nSD.block"])
    p_activ = regions["Activ"] & regions["pSD"]
    return n_activ & pwell, p_activ & pwell


def segment_distance(px, py, edge):
    x1, y1, x2, y2 = edge
    dx, dy = x2 - x1, y2 - y1
    length2 = dx * dx + dy * dy
    t = 0.0 if length2 == 0 else max(0.0, min(1.0, ((px - x1) * dx + (py - y1) * dy) / length2))
    return math.hypot(px - (x1 + t * dx), py - (y1 + t * dy))


def point_distance(px, py, tie_edges):
    return min(segment_distance(px, py, edge) for edge in tie_edges)


def circle(radius):
    # Inscribed polygon with enough vertices to stay within half a database unit of the
    # circle, and a multiple of 8 so that offsets of Manhattan edges are exact.
    count = math.ceil(math.pi / math.acos(1.0 - min(1.0, 0.5 / radius)))
    count = min(4096, max(16, 8 * math.ceil(count / 8)))
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / count)),
                       round(radius * math.sin(2 * math.pi * k / count))) for k in range(count)]
    return db.Polygon(points)


def farthest_point(polygon, tie_edges, tie_segments):
    """Largest distance (dbu) from any point of polygon to the ties, and where it is."""
    vertices = [(point.x, point.y) for point in polygon.each_point_hull()]
    for hole in range(polygon.holes()):
        vertices += [(point.x, point.y) for point in polygon.each_point_hole(hole)]

    box = polygon.bbox()
    shape = db.Region(polygon)

    # N+ never overlaps a tie, so its distance to the ties is its distance to their edges,
    # and only the edges within reach of the region can cover it.
    def uncovered(distance):
        reach = db.Region(box.enlarged(distance + 1, distance + 1))
        disk = circle(distance)
        capsules = db.Region([disk.minkowski_sum(edge, False) for edge in (tie_edges & reach).each()])
        return shape - capsules

    # The farthest vertex bounds the answer from below and is usually the answer itself.
    # An interior point can be farther where two ties are about equally near.
    farthest_vertex = max(point_distance(x, y, tie_segments) for x, y in vertices)
    low = max(0, math.floor(farthest_vertex) - 2)
    high = math.ceil(farthest_vertex) + 1
    if not uncovered(high).is_empty():
        center = box.center()
        radius = max(math.hypot(x - center.x, y - center.y) for x, y in vertices)
        low = high
        high = math.ceil(point_distance(center.x, center.y, tie_segments) + radius) + 2
        if not uncovered(high).is_empty():
            raise RuleError(f"N+ region at {box} is not covered at its upper bound of {high} dbu")

    # Bisect on the smallest whole distance that covers the region; low stays uncovered
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(middle).is_empty():
            high = middle
        else:
            low = middle

    left = uncovered(low) if low > 0 else shape
    piece = max(left.each(), key=lambda item: item.area())
    return high, piece.bbox().center()


def latchup(regions, extent, dbu):
    n_plus, ties = n_plus_and_ties(regions, extent, dbu)
    tie_edges = ties.edges()
    tie_segments = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in tie_edges.each()]
    limit = um(LUB_LIMIT_UM, dbu)

    results = []
    for polygon in n_plus.each():
        if tie_segments:
            distance, where = farthest_point(polygon, tie_edges, tie_segments)
            distance_um = distance * dbu
        else:
            distance, where = None, polygon.bbox().center()
            distance_um = NO_TIE_UM
        results.append((distance_um, distance is None or distance > limit, polygon.bbox(), where))
    return results, ties.is_empty()


# Wide-metal spacing

def wide_space(regions, rule, dbu):
    _, _, metal_name, width, run, space = rule
    metal = regions[metal_name]
    if metal.is_empty():
        return []

    # As in the kit's deck: the wide part is what survives shrinking and regrowing by half
    # the width, and the parallel run is the projection of one whole edge on the other.
    source = metal - regions["IND"] if metal_name == "TopMetal2" else metal
    half = um(width / 2, dbu)
    wide = source.sized(-half).sized(half)
    distance = um(space, dbu)
    projection = um(run, dbu) + 1
    pairs = metal.separation_check(wide, distance, min_projection=projection)

    # The metal edge of a neighbour that is wide along its whole side coincides with an edge
    # of the wide part, which shields it in the check above, so wide against wide is
    # checked on its own.
    pairs += wide.space_check(distance, min_projection=projection)

    markers = pairs.polygons().merged()
    found = []
    for marker in markers.each():
        box = marker.bbox()
        spaces = [pair.distance() for pair in pairs.each() if pair.bbox().touches(box)]
        found.append((box.center(), min(spaces) * dbu if spaces else 0.0))
    return found


def report(layout, top):
    dbu = layout.dbu
    regions = read_layers(layout, top)

    results, no_ties = latchup(regions, top.bbox(), dbu)
    worst = max(results, key=lambda item: item[0]) if results else None
    print(f"lub_regions = {len(results)}")
    print(f"lub_worst_um = {worst[0] if worst else 0.0:.4f}")
    print(f"lub_violations = {sum(1 for item in results if item[1])}")
    if results and no_ties:
        print(f"LU.b: no substrate tie in {top.name}, every N+ region fails")
    for distance, failed, box, where in results:
        if failed:
            print(f"LU.b: N+ region ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to "
                  f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) um has its point "
                  f"({where.x * dbu:.3f}, {where.y * dbu:.3f}) um {distance:.4f} um from the nearest tie")
    if worst:
        print(f"LU.b worst point ({worst[3].x * dbu:.3f}, {worst[3].y * dbu:.3f}) um")

    total = 0
    for rule in WIDE_RULES:
        found = wide_space(regions, rule, dbu)
        total += len(found)
        print(f"{rule[1]} = {len(found)}")
        for where, space in found:
            print(f"{rule[0]}: space {space:.3f} um beside a wide {rule[2]} line "
                  f"at ({where.x * dbu:.3f}, {where.y * dbu:.3f}) um")
    print(f"wide_space_violations = {total}")


def main(argv):
    if len(argv) not in (2, 3):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        layout, top = load(argv[1], argv[2] if len(argv) == 3 else None)
        report(layout, top)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
"""Latch-up and wide-metal spacing of a drawn layout"""

# The rules follow "SG13G2 Layout Rules" (Rev. 0.4), sections 4.2 (Special Layer
# Configuration), 5.16 (Metal1), 5.17 (Metal(n=2-5)), 5.25 (TopMetal2) and 7.2.2
# (Additional Rules for Substrate and NWell Ties). The layer derivations (pwell, nactiv,
# ptap), the values and the layer numbers are those of the kit's own KLayout DRC deck.

import argparse
import math
import os
import sys

import klayout.db as db

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
GDS = os.path.join(ROOT, "build", "gds", "hiprailbuffer_core.gds")
TOP = "hiprailbuffer_core"

LAYERS = {
    "Activ": (1, 0),
    "nSD": (7, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell": (46, 0),
    "PWell.block": (46, 21),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LU.b, max. space from any portion of N+Activ inside PWell to a pSD-PWell tie (um)
LU_B = 20.0

# Wide-line spacing: rule, layer, space, width above, parallel run above (um)
WIDE_RULES = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M2.e", "Metal2", 0.24, 0.39, 1.0),
    ("M3.e", "Metal3", 0.24, 0.39, 1.0),
    ("M4.e", "Metal4", 0.24, 0.39, 1.0),
    ("M5.e", "Metal5", 0.24, 0.39, 1.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
    ("M2.f", "Metal2", 0.6, 10.0, 10.0),
    ("M3.f", "Metal3", 0.6, 10.0, 10.0),
    ("M4.f", "Metal4", 0.6, 10.0, 10.0),
    ("M5.f", "Metal5", 0.6, 10.0, 10.0),
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]

# Search this far (um), or ten times the rule if that is more, for the smallest space
SEARCH = 10.0

# Vertices of the polygon standing in for a circle
DISK_POINTS = 720


class LayoutError(Exception):
    pass


def figure(name, value):
    if isinstance(value, int):
        print(f"{name} = {value}")
    else:
        print(f"{name} = {value:.3f}")


def load(path, top_name):
    if not os.path.isfile(path):
        raise LayoutError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}")
    tops = [cell for cell in layout.top_cells() if cell.name == top_name]
    if not tops:
        raise LayoutError(f"{path} has no top cell {top_name}")
    if tops[0].bbox().empty():
        raise LayoutError(f"top cell {top_name} in {path} is empty")
    return layout, tops[0]


def layer_region(layout, top, name):
    number, datatype = LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


# Latch-up, LU.b

def disk(radius):
    # Circumscribe the circle so that a point exactly at the radius counts as covered.
    # With the vertices on the grid, distances are resolved to about 1 dbu.
    outer = radius / math.cos(math.pi / DISK_POINTS)
    points = []
    for index in range(DISK_POINTS):
        angle = 2 * math.pi * index / DISK_POINTS
        points.append(db.Point(round(outer * math.cos(angle)), round(outer * math.sin(angle))))
    return db.Polygon(points)


def covered(area, ties, radius):
    if radius <= 0:
        return (area - ties).is_empty()
    reach = ties.minkowski_sum(disk(radius))
    return (area - reach).is_empty()


def farthest(area, ties, limit):
    """Smallest radius (dbu) around the ties that covers the area, to 1 dbu."""
    low, high = 0, limit
    if covered(area, ties, 0):
        return 0
    while high - low > 1:
        middle = (low + high) // 2
        if covered(area, ties, middle):
            high = middle
        else:
            low = middle
    return high


def check_latchup(layout, top):
    dbu = layout.dbu
    activ = layer_region(layout, top, "Activ")
    psd = layer_region(layout, top, "pSD")
    world = db.Region(top.bbox().enlarged(1, 1))

    # Derive PWell and N+Activ as in section 4.2
    pwell = (world - (layer_region(layout, top, "NWell") + layer_region(layout, top, "PWell.block"))
             + layer_region(layout, top, "PWell"))
    pwell.merge()
    nsd = layer_region(layout, top, "nSD")
    nplus = (activ - (psd + layer_region(layout, top, "nSD.block"))) + (activ & nsd)
    nplus.merge()

    # Keep N+ inside PWell and the pSD ties
    parts = nplus & pwell
    parts.merge()
    ties = activ & psd & pwell
    ties.merge()
    figure("lu_b_nplus_parts", parts.count())
    figure("lu_b_ties", ties.count())
    if parts.is_empty():
        print("LU.b: no N+ area outside a well")
        figure("lu_b_max_distance_um", 0.0)
        figure("lu_b_parts_beyond", 0)
        return True
    if ties.is_empty():
        print("LU.b: no substrate tie for the N+ area outside a well")
        figure("lu_b_max_distance_um", math.inf)
        figure("lu_b_parts_beyond", parts.count())
        return False

    # Measure the farthest point of every part. The kit's deck flags only parts lying wholly
    # beyond the limit, while section 7.2.2 limits any portion of N+Activ.
    box = parts.bbox() + ties.bbox()
    limit = math.isqrt(box.width() ** 2 + box.height() ** 2) + 2
    largest = farthest(parts, ties, limit)
    figure("lu_b_max_distance_um", largest * dbu)

    # Count the parts with any point beyond the limit
    reach = ties.minkowski_sum(disk(round(LU_B / dbu)))
    beyond = parts.interacting(parts - reach)
    figure("lu_b_parts_beyond", beyond.count())
    for part in beyond.each():
        distance = farthest(db.Region(part), ties, limit) * dbu
        centre = part.bbox().center()
        print(f"LU.b: N+ part at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um "
              f"reaches {distance:.3f} um from the nearest tie")
    return beyond.is_empty()


# Wide-metal spacing

def projection(edge, other):
    """Length of other projected onto edge, clipped to edge, as the kit's checks count a run."""
    square = edge.sq_length()
    if square == 0 or other.is_degenerate():
        return 0.0
    along = []
    for point in (other.p1, other.p2):
        share = ((point.x - edge.p1.x) * edge.dx() + (point.y - edge.p1.y) * edge.dy()) / square
        along.append(min(1.0, max(0.0, share)))
    return edge.length() * abs(along[1] - along[0])


def wide_spaces(metal, wide_edges, window, run):
    """Spaces (dbu) beside a wide line over a run above run (dbu), with their markers."""
    pairs = metal.space_check(window, False, db.Region.Euclidian, None, run + 1, None, True)
    found = []
    for pair in pairs.each():
        best = None
        for side, other in ((pair.first, pair.second), (pair.second, pair.first)):
            for segment in db.Edges([side]) & wide_edges:
                if round(projection(segment, other)) > run:
                    distance = db.EdgePair(segment, other).distance()
                    best = distance if best is None else min(best, distance)
        if best is not None:
            found.append((best, pair.polygon(0)))
    return found


def check_wide(layout, top, rule, layer, space, width, run):
    dbu = layout.dbu
    name = rule.lower().replace(".", "_")
    metal = layer_region(layout, top, layer)

    # Keep the parts wider than the width, as the deck does by sizing down and up
    base = metal - layer_region(layout, top, "IND") if layer == "TopMetal2" else metal
    half = round(width / dbu / 2)
    wide = base.sized(-half).sized(half)
    wide.merge()
    figure(f"{name}_wide_lines", wide.count())
    if wide.is_empty():
        print(f"{rule}: no {layer} line wider than {width:g} um")
        figure(f"{name}_violations", 0)
        return True

    # Check the layer against itself and keep the pairs with a wide edge.
    # The deck's separation of the layer from its own wide part misses two wide lines facing
    # each other, because each wide edge is shielded by the metal edge lying on it.
    wide_edges = wide.edges() & metal.edges()
    search = max(10 * space, SEARCH)
    window = round(search / dbu)
    limit = round(space / dbu)
    found = wide_spaces(metal, wide_edges, window, round(run / dbu))
    markers = db.Region()
    for distance, marker in found:
        if distance < limit:
            markers.insert(marker)
    markers.merge()
    figure(f"{name}_violations", markers.count())
    if found:
        figure(f"{name}_space_min_um", min(distance for distance, _ in found) * dbu)
    else:
        print(f"{rule}: no space under {search:g} um beside a wide {layer} line "
              f"over a run above {run:g} um")
    for marker in markers.each():
        centre = marker.bbox().center()
        print(f"{rule}: space under {space:g} um at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um")
    return markers.is_empty()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules of a GDS")
    parser.add_argument("gds", nargs="?", default=GDS)
    parser.add_argument("--top", default=TOP)
    args = parser.parse_args(argv)

    try:
        layout, top = load(args.gds, args.top)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    print(f"rules: {args.gds}, top cell {args.top}")

    passed = check_latchup(layout, top)
    for case in WIDE_RULES:
        passed = check_wide(layout, top, *case) and passed
    print("rules: " + ("PASS" if passed else "FAIL"))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

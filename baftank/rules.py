# =============================================================================
# rules.py
# Substrate-tie reach and wide-line spacing on drawn GDS
# =============================================================================
#
# Two rules of the kit's "SG13G2 Open Source Layout Rules" are measured here
# as figures, beside the kit's own DRC: LU.b (section 7.2.2) and the wide-line
# spacing rules M1.e, M1.f, Mn.e, Mn.f (sections 5.16, 5.17) and TM2.bR
# (section 5.19). The shapes are taken as Manhattan, which the core's script
# draws. A wide line's parallel run is measured along its whole edge, edge
# against facing edge. Notches inside one merged shape are not measured.

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk
import numpy as np

ACTIV  = (1, 0)
PSD    = (14, 0)
NWELL  = (31, 0)

TIE_REACH_UM = 20.0
SAMPLE_UM    = 0.2
PRECISION    = 1e-4


class RuleError(Exception):
    """A layout file is missing, unreadable or holds no shapes to judge."""


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: tuple
    width: float
    run: float
    space: float


WIDE_RULES = [
    WideRule("M1.e",   (8, 0),   0.30,  1.0, 0.22),
    WideRule("M1.f",   (8, 0),   10.0, 10.0, 0.60),
    WideRule("Mn.e",   (10, 0),  0.39,  1.0, 0.24),
    WideRule("Mn.f",   (10, 0),  10.0, 10.0, 0.60),
    WideRule("Mn.e",   (30, 0),  0.39,  1.0, 0.24),
    WideRule("Mn.f",   (30, 0),  10.0, 10.0, 0.60),
    WideRule("Mn.e",   (50, 0),  0.39,  1.0, 0.24),
    WideRule("Mn.f",   (50, 0),  10.0, 10.0, 0.60),
    WideRule("Mn.e",   (67, 0),  0.39,  1.0, 0.24),
    WideRule("Mn.f",   (67, 0),  10.0, 10.0, 0.60),
    WideRule("TM2.bR", (134, 0), 5.0,  50.0, 5.00),
]


# =============================================================================
# Reading and geometry
# =============================================================================

def load(path):
    """Flattened polygons of the GDS's one top cell, by (layer, datatype)."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such layout")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise RuleError(f"{path}: unreadable GDS ({error})")
    tops = library.top_level()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected one")
    shapes = {}
    for polygon in tops[0].get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    if not shapes:
        raise RuleError(f"{path}: the top cell holds no shapes")
    return shapes


def merged(polygons):
    return gdstk.boolean(polygons, [], "or", precision=PRECISION) if polygons else []


def rectangles(polygons):
    """Manhattan polygons cut into rectangles (x0, y0, x1, y1)."""
    boxes = []
    for polygon in polygons:
        points = polygon.points
        xs = sorted(set(np.round(points[:, 0], 6)))
        strips = gdstk.slice(polygon, xs[1:-1], "x", precision=PRECISION) if len(xs) > 2 else [[polygon]]
        for strip in strips:
            for piece in strip:
                (x0, y0), (x1, y1) = piece.bounding_box()
                area = piece.area()
                if abs(area - (x1 - x0) * (y1 - y0)) > 1e-6 * max(1.0, area):
                    raise RuleError("a shape is not Manhattan, so it can't be measured here")
                boxes.append((x0, y0, x1, y1))
    return boxes


def wide_parts(polygons, width):
    """Parts of each shape wider than width, by erosion then dilation."""
    half = width / 2 + 1e-3
    shrunk = gdstk.offset(polygons, -half, join="miter", precision=PRECISION) if polygons else []
    return gdstk.offset(shrunk, half, join="miter", precision=PRECISION) if shrunk else []


# =============================================================================
# LU.b, substrate-tie reach
# =============================================================================

def point_to_boxes(points, boxes):
    """Distance from each point to the nearest of the boxes."""
    boxes = np.asarray(boxes)
    dx = np.maximum(np.maximum(boxes[None, :, 0] - points[:, None, 0], 0),
                    points[:, None, 0] - boxes[None, :, 2])
    dy = np.maximum(np.maximum(boxes[None, :, 1] - points[:, None, 1], 0),
                    points[:, None, 1] - boxes[None, :, 3])
    return np.sqrt(dx ** 2 + dy ** 2).min(axis=1)


def samples(box, step=SAMPLE_UM):
    x0, y0, x1, y1 = box
    xs = np.linspace(x0, x1, max(2, math.ceil((x1 - x0) / step) + 1))
    ys = np.linspace(y0, y1, max(2, math.ceil((y1 - y0) / step) + 1))
    grid_x, grid_y = np.meshgrid(xs, ys)
    return np.column_stack([grid_x.ravel(), grid_y.ravel()])


def tie_distance(shapes):
    """Worst distance from N+ Activ outside NWell to a p+ substrate tie, and where."""
    activ = merged(shapes.get(ACTIV, []))
    psd = merged(shapes.get(PSD, []))
    nwell = merged(shapes.get(NWELL, []))
    outside = gdstk.boolean(activ, nwell, "not", precision=PRECISION) if nwell else activ
    n_plus = gdstk.boolean(outside, psd, "not", precision=PRECISION) if psd else outside
    ties = gdstk.boolean(outside, psd, "and", precision=PRECISION) if psd else []
    n_boxes = rectangles(n_plus)
    if not n_boxes:
        return 0.0, None
    tie_boxes = rectangles(ties)
    if not tie_boxes:
        return math.inf, n_boxes[0][:2]
    worst, where = -1.0, None
    for box in n_boxes:
        points = samples(box)
        distance = point_to_boxes(points, tie_boxes)
        index = int(np.argmax(distance))
        if distance[index] > worst:
            worst, where = float(distance[index]), (float(points[index][0]), float(points[index][1]))
    return worst, where


# =============================================================================
# Wide-line spacing
# =============================================================================
#
# A wide line's space is measured edge against edge, not box against box, so
# that a run is one run however its polygon would be cut into rectangles. The
# edges of each merged shape are taken whole: collinear edges on one line are
# joined, and the cut lines by which gdstk joins a hole to its outline cancel.
# An edge is kept as (coordinate, low end, high end, side), side being +1 when
# the metal lies below or left of it and -1 when above or right.

HORIZONTAL, VERTICAL = 0, 1


def union(intervals):
    """Sorted, joined intervals covering the same points."""
    joined = []
    for low, high in sorted(intervals):
        if high - low <= 0:
            continue
        if joined and low <= joined[-1][1] + PRECISION / 2:
            joined[-1][1] = max(joined[-1][1], high)
        else:
            joined.append([low, high])
    return [(low, high) for low, high in joined]


def subtract(intervals, cuts):
    """Parts of joined intervals outside joined cuts."""
    left = []
    for low, high in intervals:
        for cut_low, cut_high in cuts:
            if cut_high <= low or cut_low >= high:
                continue
            if cut_low - low > PRECISION / 2:
                left.append((low, cut_low))
            low = max(low, cut_high)
            if low >= high:
                break
        if high - low > PRECISION / 2:
            left.append((low, high))
    return left


def intersect(intervals, others):
    """Points in both lists of joined intervals."""
    both = []
    for low, high in intervals:
        for other_low, other_high in others:
            a, b = max(low, other_low), min(high, other_high)
            if b - a > PRECISION / 2:
                both.append((a, b))
    return both


def boundary(polygons):
    """Outline of Manhattan polygons as whole edges, by direction.

    Returns {(direction, coordinate, side): [(low, high), ...]}: horizontal
    edges lie at y = coordinate and span x from low to high, vertical ones at
    x = coordinate. Edges on one line with the metal on the same side are
    joined; where metal lies on both sides of a line (a hole's cut line) the
    line is no edge.
    """
    raw = {}
    for polygon in polygons:
        points = np.asarray(polygon.points, dtype=float)
        if len(points) < 3:
            continue
        following = np.roll(points, -1, axis=0)
        turn = 1.0 if np.sum(points[:, 0] * following[:, 1] - following[:, 0] * points[:, 1]) > 0 else -1.0
        for (x0, y0), (x1, y1) in zip(points, following):
            dx, dy = x1 - x0, y1 - y0
            if abs(dx) <= PRECISION / 2 and abs(dy) <= PRECISION / 2:
                continue
            if abs(dy) <= PRECISION / 2:
                # Counterclockwise, the metal lies left of the walk
                key = (HORIZONTAL, round((y0 + y1) / 2, 4), -1 if dx * turn > 0 else 1)
                span = (min(x0, x1), max(x0, x1))
            elif abs(dx) <= PRECISION / 2:
                key = (VERTICAL, round((x0 + x1) / 2, 4), 1 if dy * turn > 0 else -1)
                span = (min(y0, y1), max(y0, y1))
            else:
                raise RuleError("a shape is not Manhattan, so it can't be measured here")
            raw.setdefault(key, []).append(span)
    joined = {key: union(spans) for key, spans in raw.items()}
    edges = {}
    for (direction, coordinate, side), spans in joined.items():
        spans = subtract(spans, joined.get((direction, coordinate, -side), []))
        if spans:
            edges[(direction, coordinate, side)] = spans
    return edges


def edge_table(edges):
    """Edges as arrays per direction: coordinate, low, high, side."""
    table = {HORIZONTAL: [], VERTICAL: []}
    for (direction, coordinate, side), spans in edges.items():
        table[direction] += [(coordinate, low, high, side) for low, high in spans]
    return {direction: np.asarray(rows, dtype=float).reshape(-1, 4) for direction, rows in table.items()}


def tightest_run(spans, run):
    """Least gap at which the facing edges cover more than run along one stretch.

    spans holds (gap, low, high) of every facing edge, projected onto the wide
    edge. Taking them from the nearest out, the answer is the first gap at
    which their joined projections hold a stretch longer than run: over that
    stretch nothing lies farther away than the gap. Returns (gap, low, high)
    or None.
    """
    covered = []
    for gap, low, high in sorted(spans):
        covered = union(covered + [(low, high)])
        for stretch_low, stretch_high in covered:
            if stretch_high - stretch_low > run + PRECISION / 2:
                return gap, stretch_low, stretch_high
    return None


def spacing_margin(shapes, rule):
    """Smallest space beside a wide line less the rule's space, over every parallel run.

    A run is the stretch of a wide part's edge (width above the rule's width,
    found by eroding and growing each merged shape by half of it) along which
    edges of other shapes face it across the gap, measured whole along the
    edge. The space of a run is the largest gap along it, so a run longer than
    the rule's run at a space below the rule's space fails however the shapes
    are cut. Returns (margin, where) with margin None when no run longer than
    the rule's run lies within the rule's space plus one micron; where is the
    middle of the run on the wide line's edge.
    """
    lines = merged(shapes.get(rule.layer, []))
    if len(lines) < 2:
        return None, None
    outlines = [boundary([line]) for line in lines]
    tables = [edge_table(edges) for edges in outlines]
    reach = rule.space + 1.0
    worst, where = None, None
    for index, line in enumerate(lines):
        wide = wide_parts([line], rule.width)
        if not wide:
            continue
        others = {direction: np.concatenate([table[direction] for other, table in enumerate(tables) if other != index])
                  for direction in (HORIZONTAL, VERTICAL)}
        own = outlines[index]
        for (direction, coordinate, side), spans in boundary(wide).items():
            # Only the stretch of the wide part's edge that is the line's own edge
            spans = intersect(spans, own.get((direction, coordinate, side), []))
            facing = others[direction]
            if not spans or not facing.size:
                continue
            gap = (facing[:, 0] - coordinate) * side
            near = facing[(facing[:, 3] == -side) & (gap > 0) & (gap <= reach + PRECISION / 2)]
            if not near.size:
                continue
            gaps = (near[:, 0] - coordinate) * side
            for low, high in spans:
                lows, highs = np.maximum(near[:, 1], low), np.minimum(near[:, 2], high)
                keep = highs - lows > PRECISION / 2
                found = tightest_run(list(zip(gaps[keep], lows[keep], highs[keep])), rule.run)
                if found is None:
                    continue
                gap, run_low, run_high = found
                margin = float(gap - rule.space)
                if worst is None or margin < worst:
                    middle = (run_low + run_high) / 2
                    worst = margin
                    where = (float(middle), float(coordinate)) if direction == HORIZONTAL else (float(coordinate), float(middle))
    return worst, where


# =============================================================================
# Report
# =============================================================================

def measure(paths):
    reach, spacing = [], []
    for path in paths:
        shapes = load(path)
        distance, where = tie_distance(shapes)
        reach.append((distance, path, where))
        for rule in WIDE_RULES:
            margin, spot = spacing_margin(shapes, rule)
            if margin is not None:
                spacing.append((margin, path, rule, spot))
    return reach, spacing


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing figures of drawn GDS files")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    try:
        reach, spacing = measure(args.gds)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    distance, path, where = max(reach, key=lambda item: item[0])
    if math.isinf(distance):
        print(f"error: {path} has N+ active outside a well and no substrate tie", file=sys.stderr)
        return 1
    print(f"note: worst tie distance in {path} at x {where[0]:.2f} um, y {where[1]:.2f} um")
    print(f"tie_distance_um = {distance:.3f}")

    if spacing:
        margin, path, rule, spot = min(spacing, key=lambda item: item[0])
        print(f"note: worst wide-line space is {rule.name} on layer {rule.layer[0]} in {path} near x {spot[0]:.2f} um, y {spot[1]:.2f} um")
        print(f"wide_space_margin_um = {margin:.3f}")
    else:
        print("note: no shape faces a wide line within its rule's space plus 1 um")
        print("wide_space_margin_um = 1.000")
    return 0


if __name__ == "__main__":
    sys.exit(main())

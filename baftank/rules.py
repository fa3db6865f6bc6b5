# =============================================================================
# rules.py
# Substrate-tie reach and wide-line spacing on drawn GDS
# =============================================================================
#
# Two rules of the kit's "SG13G2 Open Source Layout Rules" are measured here
# as figures, beside the kit's own DRC: LU.b (section 7.2.2) and the wide-line
# spacing rules M1.e, M1.f, Mn.e, Mn.f (sections 5.16, 5.17) and TM2.bR
# (section 5.19). The shapes are taken as Manhattan, which the core's script
# draws. Notches inside one merged shape are not measured.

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

def spacing_margin(shapes, rule):
    """Smallest space beside a wide line less the rule's space, over every facing pair.

    Returns (margin, where) with margin None when no other shape faces a wide
    part within the rule's space plus one micron.
    """
    lines = merged(shapes.get(rule.layer, []))
    if len(lines) < 2:
        return None, None
    boxes, owner = [], []
    for index, line in enumerate(lines):
        pieces = rectangles([line])
        boxes += pieces
        owner += [index] * len(pieces)
    boxes, owner = np.asarray(boxes), np.asarray(owner)
    reach = rule.space + 1.0
    worst, where = None, None
    for index, line in enumerate(lines):
        others = boxes[owner != index]
        for wx0, wy0, wx1, wy1 in rectangles(wide_parts([line], rule.width)):
            run_y = np.minimum(wy1, others[:, 3]) - np.maximum(wy0, others[:, 1])
            run_x = np.minimum(wx1, others[:, 2]) - np.maximum(wx0, others[:, 0])
            space_x = np.maximum(others[:, 0] - wx1, wx0 - others[:, 2])
            space_y = np.maximum(others[:, 1] - wy1, wy0 - others[:, 3])
            space = np.where(run_y > rule.run, space_x, np.where(run_x > rule.run, space_y, np.inf))
            space = space[(space > 0) & (space <= reach)]
            if space.size and (worst is None or space.min() - rule.space < worst):
                worst, where = float(space.min() - rule.space), (wx0, wy0)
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

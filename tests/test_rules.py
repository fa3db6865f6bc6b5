# =============================================================================
# test_rules.py
# Known-answer tests of the tie-reach and wide-line figures
# =============================================================================

import gdstk
import pytest

from baftank import rules

ACTIV, PSD, NWELL, METAL1, METAL2, TOPMETAL2 = (1, 0), (14, 0), (31, 0), (8, 0), (10, 0), (134, 0)


def write(tmp_path, boxes, name="case"):
    library = gdstk.Library()
    cell = library.new_cell(name)
    for (layer, datatype), x0, y0, x1, y1 in boxes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    path = tmp_path / f"{name}.gds"
    library.write_gds(str(path))
    return path


def tie(x0, y0, x1, y1):
    return [(ACTIV, x0, y0, x1, y1), (PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)]


# =============================================================================
# LU.b
# =============================================================================

@pytest.mark.parametrize("tie_left", [False, True])
@pytest.mark.parametrize("gap, passes", [(19.9, True), (20.1, False)])
def test_tie_reach_either_side(tmp_path, tie_left, gap, passes):
    # N+ strip 1 um wide; its far edge lies gap from the tie
    if tie_left:
        boxes = tie(-1.0, 0, 0, 5) + [(ACTIV, gap - 1.0, 0, gap, 5)]
    else:
        boxes = [(ACTIV, 0, 0, 1.0, 5)] + tie(gap, 0, gap + 1.0, 5)
    distance, _ = rules.tie_distance(rules.load(write(tmp_path, boxes)))
    assert distance == pytest.approx(gap, abs=0.01)
    assert (distance <= rules.TIE_REACH_UM) == passes


def test_active_inside_a_well_needs_no_tie(tmp_path):
    boxes = [(ACTIV, 0, 0, 2, 2), (NWELL, -1, -1, 3, 3)] + tie(40, 0, 41, 2)
    distance, _ = rules.tie_distance(rules.load(write(tmp_path, boxes)))
    assert distance == 0.0


def test_no_tie_at_all_is_infinite(tmp_path):
    distance, _ = rules.tie_distance(rules.load(write(tmp_path, [(ACTIV, 0, 0, 2, 2)])))
    assert distance == float("inf")
    assert rules.main([str(write(tmp_path, [(ACTIV, 0, 0, 2, 2)], "lone"))]) == 1


# =============================================================================
# Wide-line spacing
# =============================================================================

CASES = [
    # rule, layer, wide width, run, space
    ("M1.e",   METAL1,    0.35,  2.0, 0.22),
    ("Mn.e",   METAL2,    0.45,  2.0, 0.24),
    ("M1.f",   METAL1,    10.5, 12.0, 0.60),
    ("TM2.bR", TOPMETAL2, 6.0,  60.0, 5.00),
]


def wide_pair(layer, width, run, space, wide_first):
    narrow = 0.2 if layer != TOPMETAL2 else 2.0
    if wide_first:
        return [(layer, 0, 0, width, run), (layer, width + space, 0, width + space + narrow, run)]
    return [(layer, 0, 0, narrow, run), (layer, narrow + space, 0, narrow + space + width, run)]


def margin_of(shapes, name, layer):
    found = [rules.spacing_margin(shapes, rule)[0] for rule in rules.WIDE_RULES
             if rule.name == name and rule.layer == layer]
    assert len(found) == 1
    return found[0]


@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("name, layer, width, run, space", CASES)
def test_wide_space_misses_by_a_little(tmp_path, wide_first, name, layer, width, run, space):
    near = rules.load(write(tmp_path, wide_pair(layer, width, run, space - 0.01, wide_first), "near"))
    far = rules.load(write(tmp_path, wide_pair(layer, width, run, space + 0.01, wide_first), "far"))
    assert margin_of(near, name, layer) == pytest.approx(-0.01, abs=1e-3)
    assert margin_of(far, name, layer) == pytest.approx(0.01, abs=1e-3)


def test_short_run_is_not_a_wide_line_case(tmp_path):
    shapes = rules.load(write(tmp_path, wide_pair(METAL1, 0.35, 0.9, 0.19, True)))
    assert margin_of(shapes, "M1.e", METAL1) is None


def test_line_at_the_width_limit_is_not_wide(tmp_path):
    shapes = rules.load(write(tmp_path, wide_pair(METAL1, 0.30, 2.0, 0.19, True)))
    assert margin_of(shapes, "M1.e", METAL1) is None


def test_upright_pair_is_measured(tmp_path):
    boxes = [(METAL2, 0, 0, 2.0, 0.45), (METAL2, 0, 0.45 + 0.23, 2.0, 0.45 + 0.23 + 0.3)]
    shapes = rules.load(write(tmp_path, boxes))
    assert margin_of(shapes, "Mn.e", METAL2) == pytest.approx(-0.01, abs=1e-3)


# A wide line whose wide part is not one rectangle: rectangles() cuts it into
# vertical strips, each of which faces the neighbour over less than the rule's
# run, while the whole edge faces it over more. The run must be measured whole.

L_CASES = [
    # rule, layer, arm width, arm length, space
    ("M1.e",   METAL1,    0.35,  1.3, 0.22),
    ("Mn.e",   METAL2,    0.45,  1.4, 0.24),
    ("TM2.bR", TOPMETAL2, 6.0,  54.0, 5.00),
]


def transposed(boxes):
    return [(layer, y0, x0, y1, x1) for layer, x0, y0, x1, y1 in boxes]


def l_shape(layer, width, length, space):
    """L-shaped wide line, upright arm at the left, long arm along y = 0, and a
    narrow line below the long arm at the given space over its whole length."""
    narrow = 0.2 if layer != TOPMETAL2 else 2.0
    return [(layer, 0, 0, width, 3 * width),
            (layer, 0, 0, length, width),
            (layer, 0, -space - narrow, length, -space)]


def strips_facing_below(shapes, layer, width):
    """Lengths of the vertical strips of the wide part that face down at y = 0."""
    wide = rules.wide_parts(rules.merged(shapes[layer][:1] + shapes[layer][1:2]), width)
    return [x1 - x0 for x0, y0, x1, y1 in rules.rectangles(wide) if abs(y0) < 1e-6]


@pytest.mark.parametrize("upright", [False, True])
@pytest.mark.parametrize("name, layer, width, length, space", L_CASES)
def test_l_shaped_wide_line_is_measured_whole(tmp_path, upright, name, layer, width, length, space):
    rule = next(rule for rule in rules.WIDE_RULES if rule.name == name and rule.layer == layer)
    turn = transposed if upright else list
    near = rules.load(write(tmp_path, turn(l_shape(layer, width, length, space - 0.01)), "near"))
    legal = rules.load(write(tmp_path, turn(l_shape(layer, width, length, space)), "legal"))
    if not upright:
        # Cut into strips, no piece of the long arm's edge is a run on its own
        pieces = strips_facing_below(near, layer, rule.width)
        assert len(pieces) > 1 and max(pieces) < rule.run < length
    assert margin_of(near, name, layer) == pytest.approx(-0.01, abs=1e-3)
    assert margin_of(legal, name, layer) == pytest.approx(0.0, abs=1e-3)
    assert margin_of(legal, name, layer) >= -1e-6


@pytest.mark.parametrize("layer, name", [(METAL1, "M1.f"), (METAL2, "Mn.f")])
@pytest.mark.parametrize("space, margin", [(0.59, -0.01), (0.60, 0.0)])
def test_run_beside_a_branched_neighbour_is_measured_whole(tmp_path, layer, name, space, margin):
    # 20 by 10.5 um wide line over a 0.3 um line with two branches going down:
    # cut into strips, the neighbour faces the wide line over 6, 1, 6, 1 and
    # 6 um, each under the rule's 10 um run, and over 20 um as a whole.
    below = -space
    boxes = [(layer, 0, 0, 20, 10.5), (layer, 0, below - 0.3, 20, below),
             (layer, 6, below - 5, 7, below), (layer, 13, below - 5, 14, below)]
    shapes = rules.load(write(tmp_path, boxes))
    assert max(x1 - x0 for x0, y0, x1, y1 in rules.rectangles(rules.merged(shapes[layer]))
               if abs(y1 - below) < 1e-6) < 10.0
    assert margin_of(shapes, name, layer) == pytest.approx(margin, abs=1e-3)


@pytest.mark.parametrize("far, margin", [(0.21, -0.01), (0.23, 0.01)])
def test_run_along_a_stepped_neighbour_takes_its_farthest_gap(tmp_path, far, margin):
    # Wide Metal1 line over a neighbour that steps from 0.20 um to far away
    # halfway: each half faces it over 0.6 um, the whole over 1.2 um
    boxes = [(METAL1, 0, 0, 1.2, 0.35),
             (METAL1, 0, -0.4, 0.6, -0.20), (METAL1, 0.6, -0.2 - far, 1.2, -far)]
    shapes = rules.load(write(tmp_path, boxes))
    assert margin_of(shapes, "M1.e", METAL1) == pytest.approx(margin, abs=1e-3)


@pytest.mark.parametrize("space, margin", [(0.21, -0.01), (0.30, 0.08)])
def test_line_inside_a_wide_ring_is_measured(tmp_path, space, margin):
    # gdstk joins the ring's hole to its outline by a cut line, which is no edge
    boxes = [(METAL1, 0, 0, 10, 2), (METAL1, 0, 8, 10, 10), (METAL1, 0, 2, 2, 8), (METAL1, 8, 2, 10, 8),
             (METAL1, 2 + space, 3, 2.2 + space, 7)]
    shapes = rules.load(write(tmp_path, boxes))
    assert margin_of(shapes, "M1.e", METAL1) == pytest.approx(margin, abs=1e-3)


# =============================================================================
# Bad input
# =============================================================================

def test_missing_layout_fails(tmp_path):
    with pytest.raises(rules.RuleError):
        rules.load(tmp_path / "nothing.gds")
    assert rules.main([str(tmp_path / "nothing.gds")]) == 1


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a layout" * 20)
    with pytest.raises(rules.RuleError):
        rules.load(path)
    assert rules.main([str(path)]) == 1


def test_empty_layout_fails(tmp_path):
    library = gdstk.Library()
    library.new_cell("empty")
    path = tmp_path / "empty.gds"
    library.write_gds(str(path))
    with pytest.raises(rules.RuleError):
        rules.load(path)

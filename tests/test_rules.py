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

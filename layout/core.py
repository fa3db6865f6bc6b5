# =============================================================================
# core.py
# Drawn core blocks of the VCO on SG13G2
# =============================================================================

import sys

import gdstk

from bank import draw_bank
from kit import (ROOT, CONT_ACTIV, CONT_SIZE, CONT_SPACE, VIA_SIZE, VIA_SPACE, cut_array, pin,
                 rect, tie_ring, via_stack)
from tail import draw_tail

OUT = ROOT / "build" / "layout"

# =============================================================================
# Pair
# =============================================================================

# Fingers left to right. A is xm1 (drain la, gate lb), B is xm2 (drain lb,
# gate la), D a dummy tied to tail. Each two-finger unit shares its drain, and
# the units run ABBA three times, so both devices have their centroid in the
# middle of the row.
PAIR_FINGERS = "D" + "AABBBBAA" * 3 + "D"
PAIR_DRAIN   = {"A": "la", "B": "lb"}

FINGER_W   = 8.0
FINGER_L   = 0.13
SD_INNER   = 0.40
SD_OUTER   = 0.34
STRAP_M1   = 0.26
ENDCAP     = 0.18
BAR_GAP    = 0.27
BAR_H      = 0.36
BAND_GAP   = 0.40
DRAIN_BAND = 2.2
RING_GAP   = 0.8


def diffusion_nets(fingers):
    """Net of each source or drain region, left to right."""
    nets = ["tail"]
    for left, right, index in zip(fingers, fingers[1:], range(len(fingers))):
        same_unit = left == right and left != "D" and fingers[:index + 1].count(left) % 2 == 1
        nets.append(PAIR_DRAIN[left] if same_unit else "tail")
    nets.append("tail")
    return nets


def draw_pair(library):
    cell = library.new_cell("pair")
    fingers = PAIR_FINGERS
    nets = diffusion_nets(fingers)
    top = FINGER_W

    # Regions and gates along x
    regions, gates = [], []
    x = 0.0
    for index, net in enumerate(nets):
        width = SD_OUTER if index in (0, len(nets) - 1) else SD_INNER
        regions.append((x, x + width, net))
        x += width
        if index < len(fingers):
            gates.append((x, x + FINGER_L, fingers[index]))
            x += FINGER_L
    right = x

    rect(cell, "activ", 0, 0, right, top)

    # Source and drain straps
    for index, (x0, x1, net) in enumerate(regions):
        middle = (x0 + x1) / 2
        if index == 0:
            middle = x1 - 0.11 - CONT_SIZE / 2
        if index == len(regions) - 1:
            middle = x0 + 0.11 + CONT_SIZE / 2
        cut_array(cell, "cont", middle - CONT_SIZE / 2, 0, middle + CONT_SIZE / 2, top,
                  CONT_SIZE, 0.18, CONT_ACTIV)
        bottom = -1.75 if index in (0, len(regions) - 1) else 0
        rect(cell, "metal1", middle - STRAP_M1 / 2, bottom, middle + STRAP_M1 / 2, top)
        regions[index] = (middle, net)

    # Gates: B up to the la bar, A down to the lb bar, dummies down to tail
    bar_low = (-ENDCAP - BAR_GAP - BAR_H, -ENDCAP - BAR_GAP)
    bar_high = (top + ENDCAP + BAR_GAP, top + ENDCAP + BAR_GAP + BAR_H)
    for x0, x1, kind in gates:
        if kind == "A":
            rect(cell, "gatpoly", x0, bar_low[1], x1, top + ENDCAP)
        elif kind == "B":
            rect(cell, "gatpoly", x0, -ENDCAP, x1, bar_high[0])
        else:
            pad = (-1.75, -1.39)
            rect(cell, "gatpoly", x0, pad[1], x1, top + ENDCAP)
            middle = (x0 + x1) / 2
            rect(cell, "gatpoly", middle - 0.18, pad[0], middle + 0.18, pad[1])
            cut_array(cell, "cont", middle - 0.18, pad[0], middle + 0.18, pad[1],
                      CONT_SIZE, 0.18, 0.1)
            strap = regions[0][0] if x0 < right / 2 else regions[-1][0]
            rect(cell, "metal1", min(strap, middle - 0.18), pad[0], max(strap, middle + 0.18), pad[1])

    for kind, (y0, y1) in (("A", bar_low), ("B", bar_high)):
        xs = [(x0, x1) for x0, x1, gate in gates if gate == kind]
        x0, x1 = xs[0][0], xs[-1][1]
        rect(cell, "gatpoly", x0, y0, x1, y1)
        cut_array(cell, "cont", x0, y0, x1, y1, CONT_SIZE, CONT_SPACE, 0.1)
        rect(cell, "metal1", x0, y0, x1, y1)
        cut_array(cell, "via1", x0, y0, x1, y1, VIA_SIZE, VIA_SPACE, 0.06)

    # Drain bands take in their gate bar, tail band in between
    bands = {
        "lb":   (bar_low[0], DRAIN_BAND),
        "tail": (DRAIN_BAND + BAND_GAP, top - DRAIN_BAND - BAND_GAP),
        "la":   (top - DRAIN_BAND, bar_high[1]),
    }
    for middle, net in regions:
        y0, y1 = bands[net]
        cut_array(cell, "via1", middle - STRAP_M1 / 2, max(y0, 0), middle + STRAP_M1 / 2, min(y1, top),
                  VIA_SIZE, 0.22, 0.06)

    # Substrate ring
    ring = (-RING_GAP, -1.75 - RING_GAP, right + RING_GAP, bar_high[1] + RING_GAP)
    tie_ring(cell, *ring)

    # Tank and tail straps on Metal2 and Metal3
    for net, (y0, y1) in bands.items():
        x0, x1 = (0, right) if net != "tail" else (ring[0] - 1.6, ring[2] + 1.6)
        via_stack(cell, x0, y0, x1, y1, "metal2", "metal3")
        if net == "tail":
            pin(cell, "metal3", net, ring[2] + 0.7, y0, x1, y1)
        else:
            pin(cell, "metal3", net, 0, y0, right, y1)
    pin(cell, "metal1", "vss", ring[0] - 0.6, ring[1] - 0.6, ring[2] + 0.6, ring[1])

    return cell


# =============================================================================
# Output
# =============================================================================

BLOCKS = {"pair": draw_pair, "bank": draw_bank, "tail": draw_tail}


def main(names):
    OUT.mkdir(parents=True, exist_ok=True)
    for name in names or BLOCKS:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        BLOCKS[name](library)
        library.write_gds(str(OUT / f"{name}.gds"))


if __name__ == "__main__":
    main(sys.argv[1:])

# =============================================================================
# bank.py
# Drawn six-bit MIM bank of the VCO
# =============================================================================

import math
import re

import gdstk

from kit import (ROOT, CONT_SIZE, CONT_SPACE, VIA_SIZE, VIA_SPACE, cut_array, pcell,
                 pin, place, rect, snap, tie_row, via_stack)

NETLIST = ROOT / "circuits" / "bank.sp"

# =============================================================================
# Sizes from the schematic
# =============================================================================

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    match = re.fullmatch(r"([0-9.eE+-]+?)([fpnum]?)", text.strip())
    if not match:
        raise SystemExit(f"{NETLIST}: can't read the number '{text}'")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def subcircuit(text, name):
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b", text, re.M | re.S | re.I)
    if not match:
        raise SystemExit(f"{NETLIST}: no subcircuit {name}")
    return match.group(0)


def unit_sizes(text, name):
    """MIM side, switch width and bias resistor length of one unit, in um."""
    body = subcircuit(text, name)
    mims = re.findall(r"^x\S+\s+\S+\s+\S+\s+cap_cmim\s+w=(\S+)\s+l=(\S+)", body, re.M)
    switches = re.findall(r"^x\S+(?:\s+\S+){4}\s+sg13_lv_nmos\s+w=(\S+)\s+l=(\S+)", body, re.M)
    resistors = re.findall(r"^x\S+(?:\s+\S+){3}\s+rhigh\s+w=(\S+)\s+l=(\S+)", body, re.M)
    if len(mims) != 2 or len(switches) != 1 or len(resistors) != 2:
        raise SystemExit(f"{NETLIST}: {name} is not two MIMs, one switch and two resistors")
    sides = {number(value) for pair in mims for value in pair}
    if len(sides) != 1:
        raise SystemExit(f"{NETLIST}: the MIMs of {name} are not one square size")
    if {tuple(pair) for pair in resistors} != {("0.5u", "100u")}:
        raise SystemExit(f"{NETLIST}: the bias resistors of {name} are not w=0.5u l=100u")
    side = sides.pop() * 1e6
    width = number(switches[0][0]) * 1e6
    for value in (side, width):
        if abs(value / 0.005 - round(value / 0.005)) > 1e-6:
            raise SystemExit(f"{NETLIST}: {name} has {value} um, off the 5 nm grid")
    return round(side, 3), round(width, 3)


def unit_counts(text):
    """Full units of each bit in the bank subcircuit."""
    body = subcircuit(text, "bank")
    counts = {bit: 0 for bit in range(6)}
    for bit in re.findall(r"^xb(\d)u\d+\s+(?:\S+\s+){5}bank_unit\s*$", body, re.M):
        counts[int(bit)] += 1
    return counts


def read_schematic():
    text = NETLIST.read_text()
    match = re.search(r"^\.param\s+cfix\s*=\s*(\S+)", text, re.M)
    if not match:
        raise SystemExit(f"{NETLIST}: no .param cfix")
    # Each half holds cfix/2 at 1.5 fF/um2, as the schematic's w and l say
    fixed = snap(math.sqrt(number(match.group(1)) / 3e-3) * 1e6)
    units = {name: unit_sizes(text, name) for name in ("bank_unit", "bank_trim3", "bank_trim4", "bank_trim5")}
    return fixed, units, unit_counts(text)


# =============================================================================
# Floorplan
# =============================================================================

# Array of slots: real units in rows and columns 1 to 8, dummies around them
SLOTS       = 10
PITCH_X     = 19.8
PITCH_Y     = 12.6
CENTRE      = 9.9        # mirror line of a slot
CENTRE_GAP  = 2.0        # between columns 4 and 5, for the bus crossover

# Bias resistors bent in twelve runs. Extraction counts each bend as 1.18 um
# of length (run pitch plus width), so the runs are shortened to keep 100 um.
RES_BENDS   = 11
BEND_LENGTH = 1.18
RES_X       = 0.5
RES_Y       = 2.25

SWITCH_Y    = 3.0
# MIMs sit a quarter pitch in from the slot's sides, so that every la strip
# keeps the same distance to the lb strips on both of its sides
MIM_X       = 4.95       # MIM centre, a side
MIM_Y       = 4.2875
STRIP       = (3.95, 5.95)
STACK       = (8.7, 3.2, 9.3, 3.9)

# Gate and bias tracks of a row on Metal3, gate0..5 then bias0..5
TRACK_Y     = 6.3
TRACK_PITCH = 0.5
TRACK_W     = 0.24
SPINE_PITCH = 0.6
SPINE_W     = 0.3

# Tank buses above the array on TopMetal2
BUS_H       = 4.0
BUS_GAP     = 2.5
CROSS_GAP   = 2.2
CROSS_W     = 2.0

TV1_SIZE, TV1_SPACE, TV1_ENCLOSE = 0.42, 0.42, 0.42
TV2_SIZE, TV2_SPACE, TV2_ENCLOSE = 0.9, 1.06, 0.5

NETS = [f"gate{bit}" for bit in range(6)] + [f"bias{bit}" for bit in range(6)]


def assign_slots():
    """Bit of each real slot (row, column from 0 to 7), None for the spare.

    Bit 5 takes the checkerboard and the other bits take slot pairs that are
    point-symmetric about the centre, spread over the radius, so each bit's
    centroid sits at the array's centre.
    """
    bits = {}
    pairs = []
    for row in range(8):
        for column in range(8):
            if (row + column) % 2 == 0:
                bits[(row, column)] = 5
            elif (row, column) < (7 - row, 7 - column):
                pairs.append(((row, column), (7 - row, 7 - column)))
    pairs.sort(key=lambda pair: ((pair[0][0] - 3.5) ** 2 + (pair[0][1] - 3.5) ** 2, pair))
    order = [0, 1] + [4, 3, 4, 2, 4, 3, 4, 4, 3, 4, 2, 4, 3, 4]
    for bit, (first, second) in zip(order, pairs):
        bits[first] = bit
        bits[second] = None if bit == 0 else bit
    return bits


def drop_missing(bits, trims, counts):
    """Outermost slots of a bit become dummies where the schematic has fewer units."""
    for bit in range(6):
        slots = sorted((slot for slot, value in bits.items() if value == bit and slot not in trims),
                       key=lambda slot: ((slot[0] - 3.5) ** 2 + (slot[1] - 3.5) ** 2, slot))
        if counts[bit] > len(slots):
            raise SystemExit(f"{NETLIST}: bit {bit} has {counts[bit]} units, the array {len(slots)} slots")
        for slot in slots[counts[bit]:]:
            bits[slot] = None


def trim_slots(bits):
    """Innermost slot of bits 3, 4 and 5 takes their trim unit."""
    chosen = {}
    for bit in (3, 4, 5):
        slots = sorted((slot for slot, value in bits.items() if value == bit),
                       key=lambda slot: ((slot[0] - 3.5) ** 2 + (slot[1] - 3.5) ** 2, slot))
        chosen[slots[0]] = bit
    return chosen


# =============================================================================
# Devices and pads
# =============================================================================

def terminals(device):
    """Metal1 pads of a device cell, left to right."""
    pads = [polygon.bounding_box() for polygon in device.polygons
            if (polygon.layer, polygon.datatype) == (8, 0)]
    return sorted(pads, key=lambda box: box[0][0])


def gate_pad(cell, x_middle, y_top, y_bottom):
    """Poly from a gate end down to a contact pad, with Metal1 and a Via1 on it.

    Returns the pad's box. y_top is the poly end of the device.
    """
    pad_top = y_bottom + 0.36
    rect(cell, "gatpoly", x_middle - 0.065, pad_top - 0.01, x_middle + 0.065, y_top)
    rect(cell, "gatpoly", x_middle - 0.18, y_bottom, x_middle + 0.18, pad_top)
    cut_array(cell, "cont", x_middle - 0.18, y_bottom, x_middle + 0.18, pad_top,
              CONT_SIZE, CONT_SPACE, 0.1)
    rect(cell, "metal1", x_middle - 0.18, y_bottom, x_middle + 0.18, pad_top)
    middle = y_bottom + 0.18
    rect(cell, "via1", x_middle - VIA_SIZE / 2, middle - VIA_SIZE / 2,
         x_middle + VIA_SIZE / 2, middle + VIA_SIZE / 2)
    return (x_middle - 0.18, y_bottom, x_middle + 0.18, pad_top)


def via1_at(cell, x, y):
    rect(cell, "via1", x - VIA_SIZE / 2, y - VIA_SIZE / 2, x + VIA_SIZE / 2, y + VIA_SIZE / 2)


def via2_at(cell, x, y):
    rect(cell, "via2", x - VIA_SIZE / 2, y - VIA_SIZE / 2, x + VIA_SIZE / 2, y + VIA_SIZE / 2)


def top_vias(cell, layer, x0, y0, x1, y1):
    if layer == "topvia1":
        cut_array(cell, layer, x0, y0, x1, y1, TV1_SIZE, TV1_SPACE, TV1_ENCLOSE)
    else:
        cut_array(cell, layer, x0, y0, x1, y1, TV2_SIZE, TV2_SPACE, TV2_ENCLOSE)


# =============================================================================
# Slots
# =============================================================================

class Parts:
    """PCell devices of the bank, each made once."""

    def __init__(self, units):
        self.units = units
        self.made = {}
        segment = snap((100.0 - RES_BENDS * BEND_LENGTH) / (RES_BENDS + 1))
        self.resistor = self.device("rhigh", w="0.5u", l=f"{segment}u", b=RES_BENDS, ps="0.18u")

    def device(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.made:
            self.made[key] = pcell(name, **params)
        return self.made[key]

    def mim(self, side):
        return self.device("cmim", w=f"{side}u", l=f"{side}u")

    def switch(self, width):
        return self.device("nmos", w=f"{width}u", l="0.13u", ng=1)

    def pmos(self, width):
        return self.device("pmos", w=f"{width}u", l="0.13u", ng=1)

    def divider(self, length):
        """rhigh of a bias divider, bent so that both pads sit at its foot."""
        bends = 1 if length <= 18 else 3
        segment = snap((length - bends * BEND_LENGTH) / (bends + 1))
        return self.device("rhigh", w="0.5u", l=f"{segment}u", b=bends, ps="0.18u")


def mirrored(x0, x):
    """x of a slot's b side for the a side's x."""
    return x0 + PITCH_X - (x - x0)


def draw_mims(cell, parts, x0, y0, side):
    left = snap(MIM_X - side / 2)
    bottom = snap(MIM_Y - side / 2)
    device = parts.mim(side)
    place(cell, device, x0 + left, y0 + bottom)
    place(cell, device, x0 + PITCH_X - left, y0 + bottom, rotation=math.pi, x_reflection=True)
    return left, bottom


def draw_unit(cell, parts, x0, y0, name, bit, instance):
    side, width = parts.units[name]

    # Switch nodes carry their schematic names, so that probes can find them
    for node, xl in (("na", x0 + STACK[0]), ("nb", mirrored(x0, x0 + STACK[2]))):
        cell.add(gdstk.Label(f"{instance}/{node}", (xl + 0.3, y0 + STACK[1] + 0.35), layer=8, texttype=25))

    # MIMs, bottom plates joined to the switch-node stacks
    draw_mims(cell, parts, x0, y0, side)
    for sign in (1, -1):
        def x(value):
            return x0 + value if sign == 1 else mirrored(x0, x0 + value)
        xs = sorted((x(MIM_X), x(STACK[2])))
        rect(cell, "metal5", xs[0], y0 + STACK[1], xs[1], y0 + STACK[3])
        xs = sorted((x(STACK[0]), x(STACK[2])))
        via_stack(cell, xs[0], y0 + STACK[1], xs[1], y0 + STACK[3], "metal1", "metal5")

    # Bias resistors
    resistor = parts.resistor
    place(cell, resistor, x0 + RES_X, y0 + RES_Y)
    place(cell, resistor, x0 + PITCH_X - RES_X, y0 + RES_Y, rotation=math.pi, x_reflection=True)
    bias_pad, node_pad = terminals(resistor)[0], terminals(resistor)[-1]

    # Switch and its gate pad
    switch = parts.switch(width)
    place(cell, switch, x0 + CENTRE - 0.405, y0 + SWITCH_Y)
    pad = gate_pad(cell, x0 + CENTRE, y0 + SWITCH_Y - 0.18, y0 + SWITCH_Y - 0.72)
    strip_right = CENTRE - 0.405 + 0.23

    # Switch nodes: resistor end, stack and switch diffusion on Metal1
    node_y0 = RES_Y + node_pad[0][1]
    node_y1 = RES_Y + node_pad[1][1]
    boxes = [
        (RES_X + node_pad[0][0], node_y0, STACK[2], node_y1),
        (STACK[2] - 0.4, node_y0, STACK[2], STACK[3]),
        (STACK[0], STACK[1] + 0.1, strip_right, STACK[3] - 0.1),
    ]
    for bx0, by0, bx1, by1 in boxes:
        rect(cell, "metal1", x0 + bx0, y0 + by0, x0 + bx1, y0 + by1)
        rect(cell, "metal1", mirrored(x0, x0 + bx1), y0 + by0, mirrored(x0, x0 + bx0), y0 + by1)

    # Taps up to the row's tracks on Metal2
    gate_track = track_y(y0, NETS.index(f"gate{bit}"))
    bias_track = track_y(y0, NETS.index(f"bias{bit}"))
    x_middle = x0 + CENTRE
    rect(cell, "metal2", x_middle - 0.15, pad[1] + 0.03, x_middle + 0.15, gate_track + 0.145)
    via2_at(cell, x_middle, gate_track)
    bias_x = x0 + RES_X + (bias_pad[0][0] + bias_pad[1][0]) / 2
    bias_y = y0 + RES_Y + (bias_pad[0][1] + bias_pad[1][1]) / 2
    for xb in (bias_x, mirrored(x0, bias_x)):
        via1_at(cell, xb, bias_y)
        rect(cell, "metal2", xb - 0.15, bias_y - 0.145, xb + 0.15, bias_track + 0.145)
        via2_at(cell, xb, bias_track)


def draw_dummy(cell, parts, x0, y0, tied_to_strip):
    """Shorted MIM pair: bottom plate joined to the top plate through TopVia1.

    In the columns the tank strips pass, the strip is the top plate's net.
    Elsewhere a local TopMetal1 stub and a stack to the tie row hold it at vss.
    """
    side = parts.units["bank_unit"][0]
    left, bottom = draw_mims(cell, parts, x0, y0, side)
    for xa, xb in (STRIP, (PITCH_X - STRIP[1], PITCH_X - STRIP[0])):
        rect(cell, "metal5", x0 + xa, y0 + 0.0, x0 + xb, y0 + bottom)
        top_vias(cell, "topvia1", x0 + xa, y0 + 0.58, x0 + xb, y0 + 1.84)
        if not tied_to_strip:
            rect(cell, "topmetal1", x0 + xa, y0 + 0.58, x0 + xb, y0 + bottom + 1.0)
            via_stack(cell, x0 + xa + 0.2, y0 + 0.05, x0 + xb - 0.2, y0 + 0.55, "metal1", "metal5")


def column_x(column):
    return column * PITCH_X + (CENTRE_GAP if column >= 5 else 0.0)


def track_y(y0, index):
    return y0 + TRACK_Y + index * TRACK_PITCH + TRACK_W / 2


# =============================================================================
# Bit drivers, header and bias dividers
# =============================================================================

BIT_W       = 6.8
DEVICE_X    = {"in": 0.0, "gt": 2.2, "bs": 4.4}
N_Y         = 1.5
P_Y         = 3.8
P_TALLEST   = 4.0        # bit 5's bias driver and each header half
PAD_Y       = 2.62
NTAP_Y      = (P_Y + P_TALLEST + 0.4, P_Y + P_TALLEST + 1.4)
RAIL_Y      = (NTAP_Y[1] + 0.6, NTAP_Y[1] + 0.9)
FAN_Y       = RAIL_Y[1] + 0.7
HEADER_X    = 1.6        # pitch of the two header halves
RES_Y       = 1.6
RES_GAP     = 0.8        # between resistor outlines
GROUP_GAP   = 1.6        # between bits


def driver_sizes(text):
    """Bias driver PMOS width, divider resistor lengths of each bit, and header widths, in um."""
    body = subcircuit(text, "bank")
    sizes = {}
    for bit in range(6):
        pmos = re.findall(rf"^xb{bit}_bs_p\s+drive{bit}\s+b{bit}\s+nt0\s+vdd\s+sg13_lv_pmos\s+w=(\S+)\s+l=0.13u",
                          body, re.M)
        upper = re.findall(rf"^xb{bit}_rt\S*\s+drive{bit}\s+bias{bit}\s+vss\s+rhigh\s+w=0.5u\s+l=(\S+)", body, re.M)
        lower = re.findall(rf"^xb{bit}_rb\S*\s+bias{bit}\s+vss\s+vss\s+rhigh\s+w=0.5u\s+l=(\S+)", body, re.M)
        if len(pmos) != 1 or not upper or not lower:
            raise SystemExit(f"{NETLIST}: bit {bit} has no bias driver PMOS or divider")
        sizes[bit] = (round(number(pmos[0]) * 1e6, 3),
                      [round(number(value) * 1e6, 3) for value in upper],
                      [round(number(value) * 1e6, 3) for value in lower])
    header = [round(number(value) * 1e6, 3) for value in
              re.findall(r"^xhead\S*\s+nt0\s+pd\s+vdd\s+vdd\s+sg13_lv_pmos\s+w=(\S+)\s+l=0.13u", body, re.M)]
    if len(header) != 2:
        raise SystemExit(f"{NETLIST}: the header is not two PMOS halves")
    tallest = max([width for width, _, _ in sizes.values()] + header)
    if tallest > P_TALLEST:
        raise SystemExit(f"{NETLIST}: a {tallest} um driver PMOS is taller than the row's {P_TALLEST} um")
    return sizes, header


def draw_dividers(cell, parts, x_start, yo, sizes):
    """Resistors of every bit's divider, left to right from x_start.

    Returns, per bit, the x of its drive pads and of its bias pads, and the
    area's right edge.
    """
    x = x_start
    pads = {}
    ry = yo + RES_Y
    for bit in range(6):
        _, upper, lower = sizes[bit]
        drive, bias = [], []
        for role, lengths in (("upper", upper), ("lower", lower)):
            for length in lengths:
                device = parts.divider(length)
                (bx0, _), (bx1, _) = device.bounding_box()
                place(cell, device, x - bx0, ry)
                first, last = terminals(device)[0], terminals(device)[-1]
                left = x - bx0 + (first[0][0] + first[1][0]) / 2
                right = x - bx0 + (last[0][0] + last[1][0]) / 2
                pad_y = ry + (first[0][1] + first[1][1]) / 2
                if role == "upper":
                    drive.append(left)
                    bias.append(right)
                else:
                    bias.append(left)

                    # Lower end straight down to the tie row
                    rect(cell, "metal1", right - 0.23, yo + 0.3, right + 0.23, pad_y + 0.13)
                x += bx1 - bx0 + RES_GAP
        pads[bit] = (drive, bias, pad_y)
        x += GROUP_GAP - RES_GAP
    return pads, x


def landing(cell, x, y):
    """Metal2 to Metal4 stack on a track, long enough in x for the Metal3 area rule."""
    via_stack(cell, x - 0.26, y - 0.145, x + 0.26, y + 0.145, "metal2", "metal4")


def draw_drivers(cell, parts, x_origin, y_origin, spine_x, tie_left):
    """Six bit drivers, then the header and the bias dividers to their right."""
    sizes, header_widths = driver_sizes(NETLIST.read_text())
    nmos = parts.switch(0.3)
    pmos = parts.pmos(0.5)
    yo = y_origin
    header_x = x_origin + 6 * BIT_W
    well_right = header_x + HEADER_X + 2.2

    # NWell and its tap over the drivers and the header
    rect(cell, "nwell", x_origin - 0.8, yo + P_Y - 0.31, well_right, yo + NTAP_Y[1] + 0.4)
    rect(cell, "activ", x_origin - 0.5, yo + NTAP_Y[0], well_right - 0.3, yo + NTAP_Y[1])
    rect(cell, "metal1", x_origin - 0.5, yo + NTAP_Y[0], well_right - 0.3, yo + NTAP_Y[1])
    cut_array(cell, "cont", x_origin - 0.5, yo + NTAP_Y[0], well_right - 0.3, yo + NTAP_Y[1],
              CONT_SIZE, CONT_SPACE, 0.07)
    pin(cell, "metal1", "vdd", x_origin - 0.5, yo + NTAP_Y[0], x_origin + 2.0, yo + NTAP_Y[1])
    pin(cell, "metal1", "vss", x_origin - 1.0, yo, x_origin + 2.0, yo + 0.6)

    # Gated supply nt0 on Metal3 from the header to the bias drivers
    rail = yo + (RAIL_Y[0] + RAIL_Y[1]) / 2
    rect(cell, "metal3", x_origin + 4.0, yo + RAIL_Y[0], well_right - 0.5, yo + RAIL_Y[1])

    # Dividers right of the header; their pads set where each bit's tracks end
    dividers, right = draw_dividers(cell, parts, well_right + 1.5, yo, sizes)
    tie_row(cell, tie_left, yo, right, yo + 0.6)

    for bit in range(6):
        xb = x_origin + bit * BIT_W
        width = sizes[bit][0]
        drains = {}
        gates = {}
        for name, offset in DEVICE_X.items():
            xd = xb + offset
            height = width if name == "bs" else 0.5
            place(cell, nmos, xd, yo + N_Y)
            place(cell, pmos if name != "bs" else parts.pmos(width), xd, yo + P_Y)
            rect(cell, "gatpoly", xd + 0.34, yo + N_Y + 0.3, xd + 0.47, yo + P_Y)
            gate_pad(cell, xd + 0.405, yo + N_Y + 0.48, yo + PAD_Y)
            rect(cell, "metal2", xd + 0.26, yo + PAD_Y - 0.12, xd + 0.56, yo + PAD_Y + 0.48)
            gates[name] = xd + 0.405

            # Sources: vss below, vdd above, nt0 for the bias driver
            rect(cell, "metal1", xd + 0.07, yo + 0.6, xd + 0.23, yo + N_Y)
            if name == "bs":
                rect(cell, "metal1", xd - 0.3, yo + P_Y, xd + 0.23, yo + P_Y + 0.5)
                via1_at(cell, xd - 0.155, yo + P_Y + 0.25)
                rect(cell, "metal2", xd - 0.305, yo + P_Y, xd - 0.005, rail + 0.145)
                via2_at(cell, xd - 0.155, rail)
            else:
                rect(cell, "metal1", xd + 0.07, yo + P_Y + 0.5, xd + 0.23, yo + NTAP_Y[0])

            # Drains joined on Metal2
            for y_device, extent in ((N_Y, 0.3), (P_Y, height)):
                rect(cell, "metal1", xd + 0.58, yo + y_device, xd + 1.08, yo + y_device + extent)
                via1_at(cell, xd + 0.925, yo + y_device + min(extent, 0.5) / 2)
            drains[name] = xd + 0.925
            top = yo + P_Y + 0.5 if name == "in" else fan_y(yo, bit) + 0.145
            rect(cell, "metal2", xd + 0.78, yo + N_Y, xd + 1.07, top)

        # Inverted input to the gate driver
        pad_middle = yo + PAD_Y + 0.18
        rect(cell, "metal2", drains["in"] - 0.145, pad_middle - 0.15, gates["gt"] + 0.15, pad_middle + 0.15)

        # Input on Metal3 to both input gates
        for name in ("in", "bs"):
            via2_at(cell, gates[name], pad_middle)
        rect(cell, "metal3", gates["in"] - 0.145, pad_middle - 0.145, gates["bs"] + 0.145, pad_middle + 0.145)
        pin(cell, "metal3", f"b{bit}", gates["in"] - 0.145, pad_middle - 0.145,
            gates["bs"] + 0.145, pad_middle + 0.145)

        # Switch gate on its Metal3 fan-out track to the spine
        y = fan_y(yo, NETS.index(f"gate{bit}"))
        via2_at(cell, drains["gt"], y)
        rect(cell, "metal3", spine_x[NETS.index(f"gate{bit}")] - 0.15, y - TRACK_W / 2,
             drains["gt"] + 0.15, y + TRACK_W / 2)

        # Driver output on Metal4 to the divider's upper resistors, on the
        # switch gate's track height, which is free right of the gate driver
        drive_pads, bias_pads, pad_y = dividers[bit]
        x = drains["bs"]
        landing(cell, x, y)
        rect(cell, "metal4", x - 0.15, y - TRACK_W / 2, max(drive_pads) + 0.15, y + TRACK_W / 2)
        for xp in drive_pads:
            via1_at(cell, xp, pad_y)
            rect(cell, "metal2", xp - 0.15, pad_y - 0.145, xp + 0.15, y + 0.145)
            landing(cell, xp, y)

        # Divider tap on the bias line's Metal3 track, from the spine
        index = NETS.index(f"bias{bit}")
        y = fan_y(yo, index)
        rect(cell, "metal3", spine_x[index] - 0.15, y - TRACK_W / 2, max(bias_pads) + 0.15, y + TRACK_W / 2)
        for xp in bias_pads:
            via1_at(cell, xp, pad_y)
            rect(cell, "metal2", xp - 0.15, pad_y - 0.145, xp + 0.15, y + 0.145)
            via2_at(cell, xp, y)

    # Header: two PMOS halves from vdd to nt0, gates joined on Metal2
    for half, width in enumerate(header_widths):
        hx = header_x + half * HEADER_X
        place(cell, parts.pmos(width), hx, yo + P_Y)
        gate_pad(cell, hx + 0.405, yo + P_Y - 0.18, yo + PAD_Y)
        rect(cell, "metal2", hx + 0.26, yo + PAD_Y - 0.12, hx + 0.56, yo + PAD_Y + 0.48)
        rect(cell, "metal1", hx + 0.07, yo + P_Y + width, hx + 0.23, yo + NTAP_Y[0])
        rect(cell, "metal1", hx + 0.58, yo + P_Y, hx + 1.08, yo + P_Y + 0.5)
        via1_at(cell, hx + 0.925, yo + P_Y + 0.25)
        rect(cell, "metal2", hx + 0.78, yo + P_Y, hx + 1.07, rail + 0.145)
        via2_at(cell, hx + 0.925, rail)
    rect(cell, "metal2", header_x + 0.26, yo + PAD_Y + 0.03, header_x + HEADER_X + 0.56, yo + PAD_Y + 0.33)
    via2_at(cell, header_x + 0.405, yo + PAD_Y + 0.18)
    pin(cell, "metal3", "pd", header_x - 0.6, yo + PAD_Y + 0.035, header_x + 0.55, yo + PAD_Y + 0.325)


def fan_y(y_origin, index):
    return y_origin + FAN_Y + index * TRACK_PITCH + TRACK_W / 2


# =============================================================================
# Bank
# =============================================================================

def draw_bank(library):
    fixed, units, counts = read_schematic()
    parts = Parts(units)
    cell = library.new_cell("bank")
    bits = assign_slots()
    trims = trim_slots(bits)
    drop_missing(bits, trims, counts)
    width = SLOTS * PITCH_X + CENTRE_GAP
    axis = width / 2
    top = SLOTS * PITCH_Y
    spine_x = [-0.6 - index * SPINE_PITCH for index in range(len(NETS))]

    # Slots; the trim unit is the last instance of its bit
    instances = {}
    for row in range(SLOTS):
        for column in range(SLOTS):
            x0, y0 = column_x(column), row * PITCH_Y
            real = 1 <= row <= 8 and 1 <= column <= 8
            slot = (row - 1, column - 1)
            if real and bits[slot] is not None:
                name = f"bank_trim{trims[slot]}" if slot in trims else "bank_unit"
                bit = bits[slot]
                if slot in trims:
                    count = 2 ** bit - 1
                else:
                    count = instances.setdefault(bit, 0)
                    instances[bit] += 1
                draw_unit(cell, parts, x0, y0, name, bit, f"xb{bit}u{count}")
            else:
                in_strip = 1 <= column <= 8 and row >= 1
                draw_dummy(cell, parts, x0, y0, in_strip)

    # Substrate ties: one row per slot row, joined at both sides and to the drivers' row
    tie_x = spine_x[-1] - 1.4
    driver_y = -FAN_Y - len(NETS) * TRACK_PITCH - 1.5
    for row in range(SLOTS):
        tie_row(cell, tie_x, row * PITCH_Y, width, row * PITCH_Y + 0.6, inset=0.2)
    tie_row(cell, width, 0, width + 0.6, top - PITCH_Y + 0.6, inset=0.2)
    tie_row(cell, tie_x - 0.6, driver_y + 0.6, tie_x, top - PITCH_Y + 0.6, inset=0.2)

    # Row tracks and spines
    for row in range(1, 9):
        y0 = row * PITCH_Y
        for index in range(len(NETS)):
            y = track_y(y0, index)
            rect(cell, "metal3", spine_x[index] - 0.15, y - TRACK_W / 2, column_x(9), y + TRACK_W / 2)
            via2_at(cell, spine_x[index], y)
    for index, x in enumerate(spine_x):
        low = fan_y(driver_y, index) - 0.145
        rect(cell, "metal2", x - SPINE_W / 2, low, x + SPINE_W / 2, track_y(8 * PITCH_Y, index) + 0.145)
        via2_at(cell, x, fan_y(driver_y, index))
    draw_drivers(cell, parts, 0.0, driver_y, spine_x, tie_x - 0.6)

    # Tank strips on TopMetal1 over each column's MIMs
    band_a = (top + 0.5, top + 0.5 + BUS_H)
    band_m = (band_a[1] + BUS_GAP, band_a[1] + BUS_GAP + 3.0)
    band_b = (band_m[1] + BUS_GAP, band_m[1] + BUS_GAP + BUS_H)
    fixed_y = band_b[1] + 3.0
    strip_ends = {}
    for column in range(1, 9):
        x0 = column_x(column)
        left = column <= 4
        for net, (xa, xb) in (("la", STRIP), ("lb", (PITCH_X - STRIP[1], PITCH_X - STRIP[0]))):
            band = band_a if (net == "la") == left else band_b
            strip_ends[(column, net)] = (x0 + xa, x0 + xb, band)
    # One strip of each side runs on to each fixed MIM's plates
    fixed_top = {(2, "la"): "top", (1, "lb"): "bottom", (7, "lb"): "top", (8, "la"): "bottom"}
    for (column, net), (xa, xb, band) in strip_ends.items():
        end = band[1]
        role = fixed_top.get((column, net))
        if role == "top":
            end = fixed_y + 2.0
        elif role == "bottom":
            end = fixed_y + 4.0
        rect(cell, "topmetal1", xa, PITCH_Y, xb, end)
        top_vias(cell, "topvia2", xa, band[0], xb, band[1])

    # Buses with a crossover on the axis: la takes band A on the left and
    # band B on the right, lb the opposite, so the two lines mirror each other
    x_left, x_right = PITCH_X + 2.0, width - PITCH_X - 2.0
    inner, outer = CROSS_GAP / 2, CROSS_GAP / 2 + CROSS_W
    rect(cell, "topmetal2", x_left, band_a[0], axis - inner, band_a[1])
    rect(cell, "topmetal2", axis + inner, band_a[0], x_right, band_a[1])
    rect(cell, "topmetal2", x_left, band_b[0], axis - inner, band_b[1])
    rect(cell, "topmetal2", axis + inner, band_b[0], x_right, band_b[1])
    rect(cell, "topmetal2", axis - outer, band_a[0], axis - inner, band_m[1])
    rect(cell, "topmetal2", axis - outer, band_m[0], axis + outer, band_m[1])
    rect(cell, "topmetal2", axis + inner, band_m[0], axis + outer, band_b[1])
    rect(cell, "topmetal1", axis - outer, band_m[0], axis - inner, band_b[1])
    rect(cell, "topmetal1", axis - outer, band_m[0], axis + outer, band_m[1])
    rect(cell, "topmetal1", axis + inner, band_a[0], axis + outer, band_m[1])
    top_vias(cell, "topvia2", axis - outer, band_b[0], axis - inner, band_b[1])
    top_vias(cell, "topvia2", axis + inner, band_a[0], axis + outer, band_a[1])
    pin(cell, "topmetal2", "la", x_left, band_a[0], x_left + 4.0, band_a[1])
    pin(cell, "topmetal2", "lb", x_right - 4.0, band_a[0], x_right, band_a[1])

    # Fixed MIM in two antiparallel halves above the buses
    device = parts.mim(fixed)
    for top_column, bottom_column, mirror in ((2, 1, False), (7, 8, True)):
        xa, xb, _ = strip_ends[(top_column, "la" if not mirror else "lb")]
        left = snap((xa + xb) / 2 - fixed / 2)
        place(cell, device, left, fixed_y)
        sa, sb, _ = strip_ends[(bottom_column, "lb" if not mirror else "la")]
        if not mirror:
            rect(cell, "metal5", sa, fixed_y, left, fixed_y + 4.0)
        else:
            rect(cell, "metal5", left + fixed, fixed_y, sb, fixed_y + 4.0)
        top_vias(cell, "topvia1", sa, fixed_y, sb, fixed_y + 4.0)

    library.add(*cell.dependencies(True))
    return cell

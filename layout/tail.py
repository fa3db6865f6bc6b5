# =============================================================================
# tail.py
# Drawn tail mirror with its release boost
# =============================================================================

import re

import gdstk

from kit import (ROOT, CONT_SIZE, CONT_SPACE, VIA_SIZE, cut_array, pcell, pin, place,
                 rect, snap, tie_row, via_stack)

NETLIST = ROOT / "circuits" / "tail.sp"

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
PORTS  = ["iref", "pd", "b3", "b4", "b5", "tail", "ref", "vdd", "vss"]
MOS    = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


def fail(message):
    raise SystemExit(f"{NETLIST}: {message}")


# =============================================================================
# Schematic
# =============================================================================

def microns(text):
    match = re.fullmatch(r"([0-9.eE+-]+?)([fpnum]?)", text.strip())
    if not match:
        fail(f"can't read the size '{text}'")
    return round(float(match.group(1)) * SUFFIX[match.group(2)] * 1e6, 4)


def subcircuits(text):
    bodies = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*?)\n(.*?)^\.ends\b", text, re.M | re.S | re.I):
        lines = [line.split(";")[0].split("$")[0].strip() for line in match.group(3).splitlines()]
        bodies[match.group(1)] = (match.group(2).split(), [line for line in lines if line and line[0] in "xX"])
    return bodies


def flatten(bodies, name, nets, path, devices):
    ports, lines = bodies[name]
    for line in lines:
        words = line.split()
        params = dict(word.split("=", 1) for word in words if "=" in word)
        words = [word for word in words if "=" not in word]
        instance, model, nodes = words[0].lower(), words[-1], words[1:-1]

        def net(node):
            if node in nets:
                return nets[node]
            return f"{path}{node}" if path else node

        mapped = [net(node) for node in nodes]
        if model in MOS:
            if len(mapped) != 4:
                fail(f"{instance} is not a four-terminal MOS")
            devices.append({
                "name": path + instance, "kind": MOS[model],
                "d": mapped[0], "g": mapped[1], "s": mapped[2], "b": mapped[3],
                "w": microns(params["w"]), "l": microns(params["l"]),
                "ng": int(params.get("ng", "1")),
            })
        elif model == "cap_cmim":
            devices.append({"name": path + instance, "kind": "cmim", "top": mapped[0],
                            "bottom": mapped[1], "w": microns(params["w"]),
                            "l": microns(params["l"])})
        elif model in bodies:
            inner = dict(zip(bodies[model][0], mapped))
            flatten(bodies, model, inner, f"{path}{instance}/", devices)
        else:
            fail(f"can't draw {instance}, a {model}")


def read_schematic():
    bodies = subcircuits(NETLIST.read_text())
    if "tail" not in bodies or bodies["tail"][0] != PORTS:
        fail("no subcircuit tail with ports " + " ".join(PORTS))
    devices = []
    flatten(bodies, "tail", {port: port for port in PORTS}, "", devices)
    for device in devices:
        if device["kind"] == "nmos" and device["b"] != "vss":
            fail(f"{device['name']} has its bulk off vss")
        if device["kind"] == "pmos" and device["b"] != "vdd":
            fail(f"{device['name']} has its bulk off vdd")
    return devices


# =============================================================================
# Array plan
# =============================================================================

def split_devices(devices):
    """Mirror fingers, slices with their switches, and the rest."""
    reference = next((device for device in devices if device["kind"] == "nmos"
                      and device["d"] == device["g"] == "ref" and device["ng"] == 1), None)
    if reference is None:
        fail("no one-finger reference diode on ref")
    finger = (reference["w"], reference["l"])

    def is_finger(device):
        return (device["kind"] == "nmos" and device["s"] == "vss"
                and (round(device["w"] / device["ng"], 4), device["l"]) == finger)

    fingers = [device for device in devices if is_finger(device)]
    others = [device for device in devices if not is_finger(device)]
    uses = {}
    for device in devices:
        for key in ("d", "g", "s", "top", "bottom"):
            if key in device:
                uses.setdefault(device[key], []).append(device)

    units, singles = [], []
    for device in fingers:
        if device["ng"] == 1:
            singles.append(device)
            continue
        if device["ng"] % 2:
            fail(f"{device['name']} has an odd finger count above one")
        switch = None
        users = uses[device["d"]]
        if len(users) == 2:
            other = users[0] if users[1] is device else users[1]
            if other["kind"] == "nmos" and other["s"] == device["d"] and other["ng"] == 2:
                switch = other
        if switch is not None and device["ng"] != 2:
            fail(f"{device['name']} has a switch but not two fingers")
        if switch is not None:
            others.remove(switch)
            units.append({"mirror": device, "switch": switch, "group": switch["g"]})
        else:
            for index in range(device["ng"] // 2):
                units.append({"mirror": device, "switch": None, "group": device["name"]})
    singles.sort(key=lambda device: device is not reference)
    return finger, reference, singles, units, others


def assign_slots(units, rows):
    """Unit of each slot (row, side, column), None for a spare.

    Slots come in pairs point-symmetric about the reference at the array's
    centre. Odd units share the innermost pairs, and each group's pairs are
    spread over the radius.
    """
    groups = {}
    for unit in units:
        groups.setdefault(unit["group"], []).append(unit)
    per_side = -(-len(units) // (2 * rows))
    middle = (rows - 1) / 2
    pairs = []
    for row in range(rows):
        for side in (-1, 1):
            for column in range(per_side):
                slot = (row, side, column)
                twin = (rows - 1 - row, -side, column)
                if slot < twin:
                    pairs.append((slot, twin))
    pairs.sort(key=lambda pair: ((pair[0][0] - middle) ** 2 + (pair[0][2] + 0.5) ** 2, pair))

    singles = [members.pop() for members in groups.values() if len(members) % 2]
    if len(singles) % 2:
        singles.append(None)
    slots = {}
    free = list(range(len(pairs)))
    for index in range(0, len(singles), 2):
        first, second = pairs[free.pop(0)]
        slots[first], slots[second] = singles[index], singles[index + 1]

    order = sorted(groups, key=lambda group: (len(groups[group]), group))
    for group in order:
        members = groups[group]
        count = len(members) // 2
        if not count:
            continue
        places = len(free)
        chosen = []
        if group == order[-1]:
            chosen = list(range(count))
        for index in range(len(chosen), count):
            ideal = (index + 0.5) * places / count
            best = min((position for position in range(places) if position not in chosen),
                       key=lambda position: abs(position - ideal))
            chosen.append(best)
        taken = [free[position] for position in chosen]
        for index, pair_index in enumerate(taken):
            first, second = pairs[pair_index]
            slots[first], slots[second] = members[2 * index], members[2 * index + 1]
        free = [index for index in free if index not in taken]
    for index in free:
        first, second = pairs[index]
        slots[first] = slots[second] = None
    return slots, per_side


# =============================================================================
# Devices
# =============================================================================

BAR_Y0     = 0.10      # gate bar and pad, above the active
BAR_H      = 0.36
PAD_OFFSET = 0.5       # gate pad centre past the active
PAD_REACH  = 0.68
VIA_DROP   = 0.25      # via1 on a strap, below the active's top
STUB_W     = 0.29
RAIL_GAP   = 0.4
TRACK_W    = 0.24
TRACK_PITCH = 0.5


class Placed:
    """One MOS drawn in the top cell, gates towards its channel."""

    def __init__(self, cell, device, x, base, flip, parts):
        self.cell, self.device, self.x, self.base, self.flip = cell, device, x, base, flip
        key = (device["kind"], device["w"], device["l"], device["ng"])
        if key not in parts:
            parts[key] = pcell(device["kind"], w=f"{device['w']}u", l=f"{device['l']}u", ng=device["ng"])
        self.pcell = parts[key]
        place(cell, self.pcell, x, base, x_reflection=flip)
        self.height = round(device["w"] / device["ng"], 4)
        shapes = [polygon.bounding_box() for polygon in self.pcell.polygons]
        layers = [(polygon.layer, polygon.datatype) for polygon in self.pcell.polygons]
        self.straps = sorted({round((box[0][0] + box[1][0]) / 2, 3)
                              for box, layer in zip(shapes, layers) if layer == (8, 0)})
        self.gates = sorted({(round(box[0][0], 3), round(box[1][0], 3))
                             for box, layer in zip(shapes, layers) if layer == (5, 0)})
        self.right = max(box[1][0] for box, layer in zip(shapes, layers) if layer == (1, 0))
        if len(self.straps) != device["ng"] + 1 or len(self.gates) != device["ng"]:
            fail(f"the PCell of {device['name']} is not {device['ng']} fingers")

    def y(self, local):
        return self.base - local if self.flip else self.base + local

    def box(self, layer, x0, y0, x1, y1):
        ya, yb = sorted((self.y(y0), self.y(y1)))
        rect(self.cell, layer, self.x + x0, ya, self.x + x1, yb)

    def via1(self, x, y):
        self.box("metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.box("via1", x - VIA_SIZE / 2, y - VIA_SIZE / 2, x + VIA_SIZE / 2, y + VIA_SIZE / 2)
        return self.x + x, self.y(y)

    def roles(self, reverse=False):
        names = ["s" if index % 2 == 0 else "d" for index in range(len(self.straps))]
        return list(reversed(names)) if reverse else names

    def strap_nets(self, reverse=False):
        return [(x, self.device[role]) for x, role in zip(self.straps, self.roles(reverse))]

    def gate_pad(self, over_gate=False):
        top = self.height + BAR_Y0
        if over_gate:
            x = (self.gates[0][0] + self.gates[0][1]) / 2
            self.box("gatpoly", x - 0.18, top, x + 0.18, top + BAR_H)
        else:
            x = self.right + PAD_OFFSET
            self.box("gatpoly", self.gates[0][0], top, self.right + PAD_REACH, top + BAR_H)
        y = top + BAR_H / 2
        self.box("cont", x - CONT_SIZE / 2, y - CONT_SIZE / 2, x + CONT_SIZE / 2, y + CONT_SIZE / 2)
        self.box("metal1", x - 0.18, top, x + 0.18, top + BAR_H)
        return x, y

    def to_rail(self, x, depth):
        self.box("metal1", x - 0.08, -depth, x + 0.08, 0)


class Channel:
    """Horizontal Metal3 tracks, one per net, that stubs on Metal2 reach."""

    def __init__(self, cell, nets, bottom):
        self.cell = cell
        self.y = {net: bottom + index * TRACK_PITCH + TRACK_W / 2 for index, net in enumerate(nets)}
        self.top = bottom + len(nets) * TRACK_PITCH
        self.bottom = bottom
        self.reach = {}

    def stub(self, net, x, y):
        if net not in self.y:
            fail(f"no track for {net}")
        track = self.y[net]
        self.reach[net] = max(self.reach.get(net, x), x)
        y0, y1 = sorted((y, track))
        rect(self.cell, "metal2", x - STUB_W / 2, y0 - 0.145, x + STUB_W / 2, y1 + 0.145)
        rect(self.cell, "via2", x - VIA_SIZE / 2, track - VIA_SIZE / 2, x + VIA_SIZE / 2, track + VIA_SIZE / 2)

    def draw(self, x0, starts=None):
        """Each track from its start to its last stub, which keeps the boost nets short."""
        for net, y in self.y.items():
            if net not in self.reach:
                continue
            left = (starts or {}).get(net, x0)
            rect(self.cell, "metal3", left - 0.15, y - TRACK_W / 2, self.reach[net] + 0.15, y + TRACK_W / 2)


def wire_device(placed, channel, rail, reverse=False, local=(), over_gate=False):
    """Straps to the rail or the channel and the gate to the channel.

    Nets in local get a via1 at mid-height and are returned for a bar.
    """
    drops = {}
    for x, net in placed.strap_nets(reverse):
        if net == rail:
            placed.to_rail(x, RAIL_GAP + 0.3)
        elif net in local:
            drops.setdefault(net, []).append(placed.via1(x, 1.0))
        else:
            xa, ya = placed.via1(x, placed.height - VIA_DROP)
            channel.stub(net, xa, ya)
    gate = placed.device["g"]
    x, y = placed.gate_pad(over_gate)
    xa, ya = placed.via1(x, y)
    if gate in (rail, "vdd", "vss"):
        fail(f"{placed.device['name']} has its gate on a supply")
    channel.stub(gate, xa, ya)
    return drops


def dummy_finger(cell, device, x, base, parts):
    placed = Placed(cell, device, x, base, False, parts)
    for strap in placed.straps:
        placed.to_rail(strap, RAIL_GAP + 0.3)
    xg, _ = placed.gate_pad(over_gate=True)
    top = placed.height + BAR_Y0
    placed.box("metal1", placed.straps[0] - 0.08, placed.height - 0.2, placed.straps[0] + 0.08, top + BAR_H)
    placed.box("metal1", placed.straps[0] - 0.08, top, xg, top + BAR_H)
    return placed


# =============================================================================
# Mirror array
# =============================================================================

ROWS        = 3
UNIT_GAP    = 0.6
SWITCH_GAP  = 0.6
AFTER_PAD   = 0.5
END_GAP     = 0.8
ROW_PITCH   = 14.0
TRACK_BASE  = 6.3
TAIL_STRAP  = (10.3, 12.3)


def finger_device(finger, name="dummy", drain="vss", gate="vss"):
    return {"name": name, "kind": "nmos", "d": drain, "g": gate, "s": "vss", "b": "vss",
            "w": finger[0], "l": finger[1], "ng": 1}


def draw_array(cell, finger, reference, singles, units, parts, y_origin):
    slots, per_side = assign_slots(units, ROWS)
    finger_width = active_width(parts, "nmos", finger[0], finger[1], 1)
    switch_width = max([active_width(parts, "nmos", unit["switch"]["w"], unit["switch"]["l"], unit["switch"]["ng"])
                        for unit in units if unit["switch"]] or [0])
    unit_pitch = 2 * finger_width + UNIT_GAP + SWITCH_GAP + switch_width + PAD_REACH + AFTER_PAD
    centre_width = finger_width + 2 * END_GAP

    nets = ["ref"]
    for device in singles + [unit["mirror"] for unit in units]:
        for net in (device["g"], device["d"]):
            if net not in nets and not any(net == unit["mirror"]["d"] for unit in units if unit["switch"]):
                nets.append(net)
    switch_gates = sorted({unit["switch"]["g"] for unit in units if unit["switch"]})
    tails = {unit["switch"]["d"] for unit in units if unit["switch"]}
    if tails != {"tail"}:
        fail("the slice switches do not all drive tail")
    nets += switch_gates

    if len(singles) > ROWS:
        fail("more one-finger devices than array rows")
    middle = ROWS // 2
    centre_rows = [middle] + [row for row in range(ROWS) if row != middle]

    left_end = 0.0
    start_left = left_end + finger_width + END_GAP
    centre_x = start_left + per_side * unit_pitch
    start_right = centre_x + centre_width
    right_end = start_right + per_side * unit_pitch
    width = right_end + finger_width
    channels = []

    for row in range(ROWS):
        base = y_origin + row * ROW_PITCH
        tie_row(cell, -0.6, base - 1.0, width + 0.6, base - RAIL_GAP, inset=0.2)
        channel = Channel(cell, nets, base + TRACK_BASE)
        channels.append(channel)

        dummy_finger(cell, finger_device(finger), left_end, base, parts)
        dummy_finger(cell, finger_device(finger), right_end, base, parts)

        # Centre column: the reference in the middle row
        x = centre_x + END_GAP
        index = centre_rows.index(row)
        if index < len(singles):
            placed = Placed(cell, singles[index], x, base, False, parts)
            wire_device(placed, channel, "vss", over_gate=True)
        else:
            dummy_finger(cell, finger_device(finger), x, base, parts)

        for side in (-1, 1):
            for column in range(per_side):
                if side == 1:
                    x0 = start_right + column * unit_pitch
                else:
                    x0 = start_left + (per_side - 1 - column) * unit_pitch
                draw_unit(cell, slots.get((row, side, column)), finger, x0, base, finger_width,
                          channel, parts)

        # Tail strap on Metal4
        rect(cell, "metal4", 0, base + TAIL_STRAP[0], width + 4.0, base + TAIL_STRAP[1])

    return channels, nets, width


def active_width(parts, kind, w, l, ng):
    key = (kind, w, l, ng)
    if key not in parts:
        parts[key] = pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
    return max(polygon.bounding_box()[1][0] for polygon in parts[key].polygons if polygon.layer == 1)


def draw_unit(cell, unit, finger, x0, base, finger_width, channel, parts):
    second = x0 + finger_width + UNIT_GAP
    if unit is None:
        dummy_finger(cell, finger_device(finger), x0, base, parts)
        dummy_finger(cell, finger_device(finger), second, base, parts)
        return

    mirror = unit["mirror"]
    one = dict(mirror, ng=1, w=finger[0])
    switch = unit["switch"]
    local = (mirror["d"],) if switch else ()
    drops = []
    for x, reverse in ((x0, False), (second, True)):
        placed = Placed(cell, one, x, base, False, parts)
        found = wire_device(placed, channel, "vss", reverse=reverse, local=local, over_gate=True)
        drops += found.get(mirror["d"], [])
    if not switch:
        return

    # Switch beside its mirror, joined by a Metal2 bar at mid-height
    xs = second + finger_width + SWITCH_GAP
    placed = Placed(cell, switch, xs, base, False, parts)
    drops += wire_switch(placed, channel, base)[switch["s"]]
    xa = min(x for x, _ in drops)
    xb = max(x for x, _ in drops)
    y = drops[0][1]
    rect(cell, "metal2", xa - 0.145, y - 0.145, xb + 0.145, y + 0.145)
    cell.add(gdstk.Label(mirror["d"], (xa + 0.3, y), layer=10, texttype=25))


def wire_switch(placed, channel, base):
    """Switch sources to the bar, drain up to the tail strap, gate to its track."""
    drops = {}
    device = placed.device
    for x, net in placed.strap_nets():
        if net == device["s"]:
            drops.setdefault(net, []).append(placed.via1(x, 1.0))
        else:
            xa, ya = placed.via1(x, placed.height - VIA_DROP)
            ytail = base + (TAIL_STRAP[0] + TAIL_STRAP[1]) / 2
            rect(placed.cell, "metal2", xa - STUB_W / 2, ya - 0.145, xa + STUB_W / 2, ytail + 0.15)
            for layer in ("via2", "via3"):
                rect(placed.cell, layer, xa - VIA_SIZE / 2, ytail - VIA_SIZE / 2,
                     xa + VIA_SIZE / 2, ytail + VIA_SIZE / 2)
            rect(placed.cell, "metal3", xa - 0.15, ytail - 0.3, xa + 0.15, ytail + 0.3)
    x, y = placed.gate_pad()
    xa, ya = placed.via1(x, y)
    channel.stub(device["g"], xa, ya)
    return drops


# =============================================================================
# Boost and enable logic
# =============================================================================

DEVICE_GAP = 1.0
TAP_REACH  = 12.0
TAP_GAP    = 1.2
NTAP_H     = 1.0


def draw_logic(cell, others, parts, shared_nets, y_origin):
    """NMOS below a channel, PMOS above it, one device per column."""
    mos = [device for device in others if device["kind"] in ("nmos", "pmos")]
    caps = [device for device in others if device["kind"] == "cmim"]
    if len(caps) != 1 or caps[0]["bottom"] != "vss":
        fail("the boost needs exactly one cap_cmim to vss")
    for device in mos:
        rail = "vss" if device["kind"] == "nmos" else "vdd"
        for key in ("d", "s"):
            if device[key] in ("vss", "vdd") and device[key] != rail:
                fail(f"{device['name']} has a strap on the other supply")

    cap = caps[0]
    nets = [cap["top"]]
    for device in mos:
        for key in ("g", "d", "s"):
            net = device[key]
            if net not in ("vss", "vdd") and net not in nets:
                nets.append(net)
    for net in shared_nets:
        if net not in nets:
            nets.append(net)

    heights = {kind: max([round(d["w"] / d["ng"], 4) for d in mos if d["kind"] == kind] or [0])
               for kind in ("nmos", "pmos")}
    base_n = y_origin
    channel = Channel(cell, nets, base_n + heights["nmos"] + 1.1)
    base_p = channel.top + 0.6 + heights["pmos"] + BAR_Y0 + BAR_H
    ntap = (base_p + 0.7, base_p + 0.7 + NTAP_H)

    x = 0.0
    for device in sorted(mos, key=lambda device: (device["kind"], device["name"])):
        flip = device["kind"] == "pmos"
        tall = flip and device["w"] / device["ng"] > TAP_REACH
        if tall:
            x += TAP_GAP
        placed = Placed(cell, device, x, base_p if flip else base_n, flip, parts)
        rail = "vdd" if flip else "vss"
        wire_device(placed, channel, rail)
        if flip:
            for strap, net in placed.strap_nets():
                if net == rail:
                    placed.to_rail(strap, 1.0)
        if tall:
            # Long PMOS fingers get a well tap along their side (LU.a)
            placed.box("activ", -0.95, -1.0, -0.55, placed.height)
            placed.box("metal1", -0.95, -1.0, -0.55, placed.height)
            placed.box("nwell", -1.4, -1.0, 0, placed.height)
            ya, yb = sorted((placed.y(0.0), placed.y(placed.height)))
            cut_array(cell, "cont", x - 0.95, ya, x - 0.55, yb, CONT_SIZE, CONT_SPACE, 0.07)
        x += placed.right + PAD_REACH + DEVICE_GAP
    right = x

    # Rails and well
    tie_row(cell, -0.6, base_n - 1.0, right + 16.0, base_n - RAIL_GAP, inset=0.2)
    rect(cell, "activ", -0.3, ntap[0], right, ntap[1])
    rect(cell, "metal1", -0.3, ntap[0], right, ntap[1])
    cut_array(cell, "cont", -0.3, ntap[0], right, ntap[1], CONT_SIZE, CONT_SPACE, 0.07)
    rect(cell, "nwell", -0.8, base_p - heights["pmos"] - 0.5, right + 0.5, ntap[1] + 0.4)
    pin(cell, "metal1", "vdd", -0.3, ntap[0], 3.0, ntap[1])

    # Boost capacitor, top plate up from its track
    track = channel.y[cap["top"]]
    xv = right + 0.5
    x_mim = xv + 2.5
    y_mim = base_n + 0.5
    if not y_mim + 1.0 < track < y_mim + cap["l"] - 1.0:
        fail("the boost capacitor's track misses its plate")
    mim = parts.setdefault(("cmim", cap["w"], cap["l"]), pcell("cmim", w=f"{cap['w']}u", l=f"{cap['l']}u"))
    place(cell, mim, x_mim, y_mim)
    channel.reach[cap["top"]] = xv + 0.15
    rect(cell, "via3", xv - VIA_SIZE / 2, track - VIA_SIZE / 2, xv + VIA_SIZE / 2, track + VIA_SIZE / 2)
    for layer in ("metal4", "metal5"):
        rect(cell, layer, xv - 0.7, track - 0.7, xv + 0.7, track + 0.7)
    cut_array(cell, "via4", xv - 0.7, track - 0.7, xv + 0.7, track + 0.7, VIA_SIZE, 0.29, 0.1)
    rect(cell, "topvia1", xv - 0.21, track - 0.21, xv + 0.21, track + 0.21)
    rect(cell, "topmetal1", xv - 0.9, track - 0.9, x_mim + 2.0, track + 0.9)

    # Bottom plate down to the tie row
    low = base_n - 1.0
    via_stack(cell, x_mim + 2.0, low, x_mim + 9.0, base_n - RAIL_GAP, "metal1", "metal5")
    rect(cell, "metal5", x_mim + 2.0, low, x_mim + 9.0, y_mim)

    return channel, right, ntap[1] + 0.4


# =============================================================================
# Tail
# =============================================================================

SPINE_X     = -2.0
SPINE_PITCH = 0.6
SPINE_W     = 0.3


def draw_tail(library):
    devices = read_schematic()
    finger, reference, singles, units, others = split_devices(devices)
    parts = {}
    cell = library.new_cell("tail")

    shared = ["ref"] + [net for device in singles + [unit["mirror"] for unit in units]
                        for net in (device["g"], device["d"])]
    shared += [unit["switch"]["g"] for unit in units if unit["switch"]]
    slice_drains = {unit["mirror"]["d"] for unit in units if unit["switch"]}
    shared = list(dict.fromkeys(net for net in shared if net not in slice_drains))

    logic, logic_right, logic_top = draw_logic(cell, others, parts, shared, 0.0)
    channels, array_nets, width = draw_array(cell, finger, reference, singles, units, parts,
                                             logic_top + 2.0)

    # Spines joining each shared net's tracks
    spine = {net: SPINE_X - index * SPINE_PITCH for index, net in enumerate(array_nets)}
    for net, x in spine.items():
        ys = [logic.y[net]] + [channel.y[net] for channel in channels if net in channel.reach]
        rect(cell, "metal2", x - SPINE_W / 2, min(ys) - 0.145, x + SPINE_W / 2, max(ys) + 0.145)
        for y in ys:
            rect(cell, "via2", x - VIA_SIZE / 2, y - VIA_SIZE / 2, x + VIA_SIZE / 2, y + VIA_SIZE / 2)
    logic.draw(-1.0, spine)
    for channel in channels:
        channel.draw(-1.0, spine)

    # Inner nets named on their tracks
    for net, y in logic.y.items():
        if net in PORTS:
            pin(cell, "metal3", net, -1.15, y - TRACK_W / 2, 0.0, y + TRACK_W / 2)
        else:
            cell.add(gdstk.Label(net, (logic.reach[net] - 0.1, y), layer=30, texttype=25))

    # Substrate ties joined at the left
    tie_left = min(spine.values()) - 1.6
    top = channels[-1].bottom - TRACK_BASE - 0.4
    tie_row(cell, tie_left, -1.0, tie_left + 0.6, top, inset=0.2)
    for channel in channels:
        base = channel.bottom - TRACK_BASE
        rect(cell, "metal1", tie_left, base - 1.0, -0.6, base - RAIL_GAP)
        tie_row(cell, tie_left + 0.6, base - 1.0, -0.6, base - RAIL_GAP, inset=0.2)
    tie_row(cell, tie_left + 0.6, -1.0, -0.6, -RAIL_GAP, inset=0.2)
    pin(cell, "metal1", "vss", tie_left, -1.0, tie_left + 3.0, -RAIL_GAP)

    # Tail spine on Metal4
    bases = [channel.bottom - TRACK_BASE for channel in channels]
    x0 = width + 1.0
    rect(cell, "metal4", x0, bases[0] + TAIL_STRAP[0], x0 + 3.0, bases[-1] + TAIL_STRAP[1])
    pin(cell, "metal4", "tail", x0, bases[-1] + TAIL_STRAP[0], x0 + 3.0, bases[-1] + TAIL_STRAP[1])

    library.add(*cell.dependencies(True))
    return cell

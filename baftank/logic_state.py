# =============================================================================
# logic_state.py
# Held register state of a routed block as .ic lines
# =============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Slave-latch nodes of each flip-flop, named as in the kit's cell SPICE. The
# first equals Q and the second holds its complement.
STORAGE = {
    "sg13g2_dfrbpq_1": ("net5", "net2"),
    "sg13g2_dfrbpq_2": ("net5", "net2"),
    "sg13g2_dfrbp_1":  ("net5", "net2"),
    "sg13g2_dfrbp_2":  ("net5", "net2"),
}

# Single-input cells that may stand between a flip-flop and its port, and
# whether each inverts
REPEATERS = {"sg13g2_inv_": True, "sg13g2_buf_": False, "sg13g2_dlygate": False}
REPEATER_DEPTH = 4

# Flip-flop names that the flow keeps from synthesis, e.g. code\[5\]$_DFFE_PN1P_
FLOP_NAME = re.compile(r"X(?P<register>\w+?)(?:\\\[(?P<bit>\d+)\\\])?\$_\w*DFF\w*_")


class StateError(Exception):
    """A netlist or cell library that is missing, garbled or inconsistent."""


# =============================================================================
# Netlists
# =============================================================================

def statements(path):
    """Lines of a SPICE file with continuations joined and comments left out."""
    path = Path(path)
    if not path.is_file():
        raise StateError(f"{path}: no such netlist")
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+"):
            if not joined:
                raise StateError(f"{path}: continuation before any statement")
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line)
    return [line.split() for line in joined]


def read_subcircuits(path):
    """Ports, instances (name, nets, cell) and node names of every subcircuit."""
    found = {}
    current = None
    for words in statements(path):
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2 or current is not None:
                raise StateError(f"{path}: unreadable or nested .subckt {' '.join(words)}")
            current = {"ports": [word for word in words[2:] if "=" not in word], "instances": [], "nodes": set()}
            found[words[1]] = current
        elif keyword == ".ends":
            if current is None:
                raise StateError(f"{path}: .ends without .subckt")
            current = None
        elif current is not None and keyword.startswith("x"):
            terminals = [word for word in words[1:] if "=" not in word]
            if len(terminals) < 2:
                raise StateError(f"{path}: instance {words[0]} has no cell")
            current["instances"].append((words[0], terminals[:-1], terminals[-1]))
            current["nodes"].update(terminals[:-1])
        elif current is not None:
            current["nodes"].update(word for word in words[1:3])
    if current is not None:
        raise StateError(f"{path}: .subckt without .ends")
    if not found:
        raise StateError(f"{path}: no subcircuit")
    return found


def only_subcircuit(path):
    subcircuits = read_subcircuits(path)
    if len(subcircuits) != 1:
        raise StateError(f"{path}: {len(subcircuits)} subcircuits, expected one block")
    return next(iter(subcircuits.items()))


# =============================================================================
# Held state
# =============================================================================

def polarity(block, cells, flop_q, target):
    """Whether the port target is the inverse of a flip-flop's Q."""
    stages = {}
    for name, nets, cell in block["instances"]:
        for prefix, inverts in REPEATERS.items():
            if cell.startswith(prefix) and len(nets) == len(cells[cell]["ports"]):
                pins = dict(zip(cells[cell]["ports"], nets))
                if "A" in pins:
                    outputs = [net for pin, net in pins.items() if pin not in ("A", "VDD", "VSS")]
                    stages.setdefault(pins["A"], []).extend((output, inverts) for output in outputs)
    front = [(flop_q, False)]
    for _ in range(REPEATER_DEPTH + 1):
        following = []
        for net, inverted in front:
            if net == target:
                return inverted
            following.extend((output, inverted != inverts) for output, inverts in stages.get(net, []))
        front = following
    raise StateError(f"port {target} is not reached from {flop_q} through inverters and buffers")


def held_state(block, cells, values, instance):
    """.ic lines that start each named register, a port of the block, at its value."""
    flops = {}
    for name, nets, cell in block["instances"]:
        match = FLOP_NAME.fullmatch(name)
        if cell not in STORAGE or not match:
            continue
        bit = match.group("bit")
        key = (match.group("register"), int(bit) if bit is not None else None)
        if key in flops:
            raise StateError(f"{name}: a second flip-flop for the same bit")
        flops[key] = (name, nets, cell)

    lines = []
    for register, value in values.items():
        bits = sorted(bit for name, bit in flops if name == register)
        if not bits:
            raise StateError(f"no flip-flop of register {register}")
        if bits == [None]:
            targets = {None: register}
        else:
            targets = {bit: f"{register}[{bit}]" for bit in bits}
            ports = {int(match.group(1)) for port in block["ports"]
                     for match in [re.fullmatch(rf"{re.escape(register)}\[(\d+)\]", port)] if match}
            if set(bits) != ports or bits != list(range(len(bits))):
                raise StateError(f"register {register} has flip-flops for bits {bits} and ports for {sorted(ports)}")
        if not 0 <= value < 1 << len(bits):
            raise StateError(f"register {register} has {len(bits)} bits, too few for {value}")
        for position, bit in enumerate(bits):
            name, nets, cell = flops[(register, bit)]
            if targets[bit] not in block["ports"]:
                raise StateError(f"register {register} is not a port of the block")
            pins = cells[cell]["ports"]
            if len(nets) != len(pins):
                raise StateError(f"{name}: {len(nets)} nets for the {len(pins)} pins of {cell}")
            true, complement = STORAGE[cell]
            if not {true, complement} <= cells[cell]["nodes"]:
                raise StateError(f"{cell} has no nodes {true} and {complement} in the cell SPICE")
            inverted = polarity(block, cells, nets[pins.index("Q")], targets[bit])
            high = ((value >> position) & 1) != inverted
            node = f"{instance}.{name}"
            lines.append(f".ic v({node}.{true})={'{vdd}' if high else '0'} "
                         f"v({node}.{complement})={'0' if high else '{vdd}'}")
    return lines


# =============================================================================
# Command line
# =============================================================================

def parse_values(pairs):
    values = {}
    for pair in pairs:
        name, _, value = pair.partition("=")
        try:
            values[name] = int(value, 0)
        except ValueError:
            raise StateError(f"--hold {pair!r}: expected REGISTER=INTEGER")
    if not values:
        raise StateError("no register to hold")
    return values


def main(argv=None):
    kit = os.environ.get("PDK_ROOT", "")
    parser = argparse.ArgumentParser(description="Held register state of a routed block as .ic lines")
    parser.add_argument("netlist")
    parser.add_argument("--instance", required=True, help="the block's instance in the deck")
    parser.add_argument("--hold", nargs="+", required=True, help="REGISTER=VALUE")
    parser.add_argument("--cells", default=os.path.join(kit, KIT_CELLS) if kit else None)
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        if not args.cells:
            raise StateError("PDK_ROOT is not set and --cells is not given")
        top, block = only_subcircuit(args.netlist)
        lines = held_state(block, read_subcircuits(args.cells), parse_values(args.hold), args.instance.lower())
    except StateError as error:
        print(f"logic_state: {error}", file=sys.stderr)
        return 1
    banner = ["* " + "=" * 77, f"* {Path(args.output).name}", f"* Held register state of {top}", "* " + "=" * 77,
              f"* Generated by baftank/logic_state.py from {args.netlist}. Do not edit.", ""]
    Path(args.output).write_text("\n".join(banner + lines) + "\n")
    print(f"{args.output}: {len(lines)} flip-flops held")
    return 0


if __name__ == "__main__":
    sys.exit(main())

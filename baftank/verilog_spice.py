# =============================================================================
# verilog_spice.py
# Gate-level Verilog to a SPICE subcircuit on the kit's cells
# =============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
SPICE_CELLS = f"{KIT_CELLS}/spice/sg13g2_stdcell.spice"
LEF_CELLS = f"{KIT_CELLS}/lef/sg13g2_stdcell.lef"
SUPPLY_PINS = {"VDD": "power", "VSS": "ground"}

# Storage node of each flip-flop, which equals Q. The node beside it holds the
# complement. Both are named as in the kit's cell SPICE.
STORAGE = {
    "sg13g2_dfrbpq_1": ("net5", "net2"),
    "sg13g2_dfrbpq_2": ("net5", "net2"),
    "sg13g2_dfrbp_1":  ("net5", "net2"),
    "sg13g2_dfrbp_2":  ("net5", "net2"),
}

# Single-input cells between a flip-flop and its register's named net, and
# whether each inverts
REPEATERS = {"sg13g2_buf_": False, "sg13g2_dlygate": False, "sg13g2_inv_": True}
REPEATER_DEPTH = 6


class NetlistError(Exception):
    """A netlist or cell library that is missing, garbled or inconsistent."""


# =============================================================================
# Cell library
# =============================================================================

def read_cell_pins(path):
    """Pin order of every subcircuit in the cell SPICE."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such cell SPICE")
    pins = {}
    header = None
    for line in path.read_text().splitlines() + [""]:
        if header is not None and line.startswith("+"):
            header.extend(line[1:].split())
            continue
        if header is not None:
            name, *rest = header
            pins[name] = [token for token in rest if "=" not in token]
            header = None
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if len(fields) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            header = fields[1:]
    if not pins:
        raise NetlistError(f"{path}: no subcircuit")
    return pins


def read_pin_directions(path):
    """Direction (INPUT, OUTPUT, INOUT) of every pin of every LEF macro."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such LEF")
    directions = {}
    macro = pin = None
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0] == "MACRO":
            macro = fields[1]
            directions[macro] = {}
        elif macro and len(fields) >= 2 and fields[0] == "PIN":
            pin = fields[1]
        elif macro and pin and len(fields) >= 2 and fields[0] == "DIRECTION":
            directions[macro][pin] = fields[1]
        elif macro and len(fields) >= 2 and fields[0] == "END" and fields[1] == pin:
            pin = None
        elif macro and len(fields) >= 2 and fields[0] == "END" and fields[1] == macro:
            macro = None
    if not directions:
        raise NetlistError(f"{path}: no macro")
    return directions


# =============================================================================
# Verilog
# =============================================================================

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<word>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<constant>\d*'[bBhHdD][0-9a-fA-FxXzZ_]+)
  | (?P<number>\d+)
  | (?P<symbol>[(),;.\[\]:=])
""", re.VERBOSE)


def tokens(text):
    """(kind, text, line) of each token, comments and attributes left out."""
    text = re.sub(r"/\*.*?\*/|\(\*.*?\*\)", lambda match: "\n" * match.group().count("\n") + " ",
                  text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    found = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"line {line}: unreadable text {text[position:position + 20]!r}")
        kind = match.lastgroup
        if kind != "space":
            value = match.group()
            found.append((kind, value[1:] if kind == "escaped" else value, line))
        line += match.group().count("\n")
        position = match.end()
    return found


class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []            # port bits in declaration order
        self.directions = {}       # port bit to input or output
        self.instances = []        # (cell, name, {pin: net})
        self.aliases = []          # (net, net) from assign


class Parser:
    def __init__(self, text):
        self.tokens = tokens(text)
        self.position = 0

    def peek(self):
        if self.position >= len(self.tokens):
            return ("end", "", self.tokens[-1][2] if self.tokens else 1)
        return self.tokens[self.position]

    def take(self, expected=None):
        kind, value, line = self.peek()
        if kind == "end":
            raise NetlistError(f"line {line}: the netlist ends early")
        if expected is not None and value != expected:
            raise NetlistError(f"line {line}: expected {expected!r}, found {value!r}")
        self.position += 1
        return value

    def name(self):
        kind, value, line = self.peek()
        if kind not in ("word", "escaped"):
            raise NetlistError(f"line {line}: expected a name, found {value!r}")
        self.position += 1
        return value

    def number(self):
        kind, value, line = self.peek()
        if kind != "number":
            raise NetlistError(f"line {line}: expected a number, found {value!r}")
        self.position += 1
        return int(value)

    def net(self):
        """A net, a bit of a bus, or None for an empty connection."""
        kind, value, line = self.peek()
        if value == ")":
            return None
        if kind == "constant":
            raise NetlistError(f"line {line}: constant {value} where the flow places tie cells")
        base = self.name()
        if self.peek()[1] == "[":
            self.take("[")
            index = self.number()
            self.take("]")
            return f"{base}[{index}]"
        return base

    def module(self):
        self.take("module")
        module = Module(self.name())
        header = []
        if self.peek()[1] == "(":
            self.take("(")
            while self.peek()[1] != ")":
                header.append(self.name())
                if self.peek()[1] == ",":
                    self.take(",")
            self.take(")")
        self.take(";")
        widths = {}
        while True:
            kind, value, line = self.peek()
            if kind == "end":
                raise NetlistError(f"line {line}: the netlist ends before endmodule")
            if value == "endmodule":
                self.take()
                break
            if value in ("input", "output", "inout", "wire"):
                self.declaration(module, widths)
            elif value == "assign":
                self.take()
                left = self.net()
                self.take("=")
                right = self.net()
                self.take(";")
                module.aliases.append((left, right))
            elif kind in ("word", "escaped"):
                self.instance(module)
            else:
                raise NetlistError(f"line {line}: unexpected {value!r}")
        for port in header:
            if port not in widths:
                raise NetlistError(f"module {module.name}: port {port} is not declared")
            for bit in widths[port]:
                module.ports.append(bit)
        return module

    def declaration(self, module, widths):
        direction = self.take()
        bits = None
        if self.peek()[1] == "[":
            self.take("[")
            high = self.number()
            self.take(":")
            low = self.number()
            self.take("]")
            step = 1 if high >= low else -1
            bits = list(range(high, low - step, -step))
        while True:
            name = self.name()
            if direction != "wire":
                expanded = [name] if bits is None else [f"{name}[{bit}]" for bit in bits]
                widths[name] = expanded
                for bit in expanded:
                    module.directions[bit] = direction
            if self.peek()[1] == ",":
                self.take(",")
                continue
            self.take(";")
            return

    def instance(self, module):
        cell = self.name()
        name = self.name()
        self.take("(")
        connections = {}
        while self.peek()[1] != ")":
            self.take(".")
            pin = self.name()
            self.take("(")
            net = self.net()
            self.take(")")
            if pin in connections:
                raise NetlistError(f"instance {name}: pin {pin} is connected twice")
            if net is not None:
                connections[pin] = net
            if self.peek()[1] == ",":
                self.take(",")
            elif self.peek()[1] != ")":
                raise NetlistError(f"line {self.peek()[2]}: expected ',' or ')' in instance {name}")
        self.take(")")
        self.take(";")
        module.instances.append((cell, name, connections))


def read_verilog(path, top):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    parser = Parser(path.read_text())
    modules = {}
    while parser.peek()[0] != "end":
        module = parser.module()
        modules[module.name] = module
    if top not in modules:
        raise NetlistError(f"{path}: no module {top}")
    return modules[top]


# =============================================================================
# SPICE
# =============================================================================

def expand_ports(text):
    """Port names, with name[a:b] expanded from a to b."""
    ports = []
    for word in text.split():
        match = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", word)
        if match:
            base, first, last = match.group(1), int(match.group(2)), int(match.group(3))
            step = 1 if last >= first else -1
            ports.extend(f"{base}[{bit}]" for bit in range(first, last + step, step))
        else:
            ports.append(word)
    return ports


class Names:
    """SPICE names for Verilog names, unique regardless of case."""

    def __init__(self, reserved=()):
        self.given = {}
        self.taken = {name.lower() for name in reserved}

    def __call__(self, key, text=None):
        if key not in self.given:
            text = key if text is None else text
            base = re.sub(r"\W", "_", text.replace("[", "_").replace("]", ""))
            candidate = base
            suffix = 1
            while candidate.lower() in self.taken:
                suffix += 1
                candidate = f"{base}_{suffix}"
            self.taken.add(candidate.lower())
            self.given[key] = candidate
        return self.given[key]


def resolve_aliases(module):
    """Each net's representative after assign statements, ports preferred."""
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in module.aliases:
        a, b = find(left), find(right)
        if a == b:
            continue
        if b in module.directions and a not in module.directions:
            a, b = b, a
        if a in module.directions and b in module.directions:
            raise NetlistError(f"ports {left} and {right} are joined by an assign")
        parent[b] = a
    return find


def subcircuit(module, cell_pins, directions, port_order, power="vdd", ground="vss", source=""):
    """The module as a .subckt on the kit's cells, with its nodes' names."""
    missing = [port for port in module.ports if port not in port_order]
    extra = [port for port in port_order if port not in module.ports and port not in (power, ground)]
    if missing or extra or power not in port_order or ground not in port_order:
        raise NetlistError(f"port order {' '.join(port_order)} does not match the module's ports "
                           f"{' '.join(module.ports)} with {power} and {ground}")
    if len(set(port_order)) != len(port_order):
        raise NetlistError("a port is listed twice in the port order")

    names = Names(reserved=(power, ground))
    names.given[power] = power
    names.given[ground] = ground
    nodes = [names(port) for port in port_order]
    representative = resolve_aliases(module)
    drivers = {port: "port" for port in module.ports if module.directions[port] == "input"}
    loads = {}
    lines = []
    dangling = 0
    instance_names = Names()

    for cell, name, connections in module.instances:
        if cell not in cell_pins:
            raise NetlistError(f"instance {name}: cell {cell} is not in the cell SPICE")
        if cell not in directions:
            raise NetlistError(f"instance {name}: cell {cell} is not in the LEF")
        unknown = sorted(set(connections) - set(cell_pins[cell]))
        if unknown:
            raise NetlistError(f"instance {name}: {cell} has no pin {', '.join(unknown)}")
        terminals = []
        for pin in cell_pins[cell]:
            if pin in SUPPLY_PINS:
                terminals.append(power if SUPPLY_PINS[pin] == "power" else ground)
                continue
            direction = directions[cell].get(pin)
            if direction is None:
                raise NetlistError(f"instance {name}: pin {pin} of {cell} has no direction in the LEF")
            if pin not in connections:
                if direction != "OUTPUT":
                    raise NetlistError(f"instance {name}: input {pin} of {cell} is not connected")
                dangling += 1
                terminals.append(names(("open", dangling), f"open_{dangling}"))
                continue
            net = representative(connections[pin])
            if net in (power, ground):
                raise NetlistError(f"instance {name}: pin {pin} is on the supply net {net}")
            if direction == "OUTPUT":
                if net in drivers:
                    raise NetlistError(f"net {net} is driven by {drivers[net]} and {name}")
                drivers[net] = name
            else:
                loads.setdefault(net, name)
            terminals.append(names(net))
        lines.append(f"x{instance_names(name)} {' '.join(terminals)} {cell}")

    for net, load in loads.items():
        if net not in drivers:
            raise NetlistError(f"net {net} into {load} has no driver")
    for port in module.ports:
        if module.directions[port] == "output" and representative(port) not in drivers:
            raise NetlistError(f"output {port} has no driver")

    text = [
        f"* Generated by baftank/verilog_spice.py from {source}. Do not edit.",
        "",
        f".subckt {module.name} {' '.join(nodes)}",
        *lines,
        f".ends {module.name}",
        "",
    ]
    return "\n".join(text), names, instance_names


# =============================================================================
# Held state
# =============================================================================

def register_polarity(module, flop_q, target):
    """Whether the named net of a register is the inverse of its flop's Q."""
    stages = {}
    for cell, name, connections in module.instances:
        for prefix, inverts in REPEATERS.items():
            if cell.startswith(prefix) and "A" in connections:
                outputs = [net for pin, net in connections.items() if pin != "A"]
                if len(outputs) == 1:
                    stages.setdefault(connections["A"], []).append((outputs[0], inverts))
    front = [(flop_q, False)]
    for _ in range(REPEATER_DEPTH + 1):
        following = []
        for net, inverted in front:
            if net == target:
                return inverted
            following.extend((output, inverted != inverts) for output, inverts in stages.get(net, []))
        front = following
    raise NetlistError(f"net {target} is not reached from {flop_q} through buffers and inverters")


def held_state(module, instance_names, values, prefix):
    """.ic lines that start each named register at the given value."""
    registers = {}
    for cell, name, connections in module.instances:
        match = re.fullmatch(r"(\w+)(?:\[(\d+)\])?\$_\w*DFF\w*_", name)
        if not match:
            continue
        register, bit = match.group(1), match.group(2)
        bits = registers.setdefault(register, {})
        key = int(bit or 0)
        if key in bits:
            raise NetlistError(f"register {register}[{key}] is held by two flip-flops")
        bits[key] = (cell, name, connections.get("Q"), f"{register}[{bit}]" if bit else register)
    representative = resolve_aliases(module)
    lines = []
    for register, value in values.items():
        if register not in registers:
            raise NetlistError(f"no register {register} in the netlist")
        bits = registers[register]
        if sorted(bits) != list(range(len(bits))):
            raise NetlistError(f"register {register} has the bits {sorted(bits)}, not 0 to {len(bits) - 1}")
        if not 0 <= value < 1 << len(bits):
            raise NetlistError(f"register {register} has {len(bits)} bits, too few for {value}")
        for bit in sorted(bits):
            cell, name, flop_q, target = bits[bit]
            if cell not in STORAGE:
                raise NetlistError(f"register {name}: the storage nodes of {cell} are not known")
            if flop_q is None:
                raise NetlistError(f"register {name}: Q is not connected")
            inverted = register_polarity(module, representative(flop_q), representative(target))
            high = ((value >> bit) & 1) != inverted
            true, complement = STORAGE[cell]
            node = f"{prefix}.x{instance_names.given[name]}"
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
            raise NetlistError(f"--hold {pair!r}: expected NAME=INTEGER")
    return values


def main(argv=None):
    kit = os.environ.get("PDK_ROOT", "")
    parser = argparse.ArgumentParser(description="Gate-level Verilog to a SPICE subcircuit")
    parser.add_argument("netlist")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", required=True, help="port order, supplies included; name[a:b] expands")
    parser.add_argument("--cells", default=os.path.join(kit, SPICE_CELLS) if kit else None)
    parser.add_argument("--lef", default=os.path.join(kit, LEF_CELLS) if kit else None)
    parser.add_argument("--hold", nargs="*", default=[], help="REGISTER=VALUE to start at")
    parser.add_argument("--instance", default="xlogic", help="instance of the subcircuit in the deck")
    parser.add_argument("--state", help="file for the .ic lines of --hold")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        if not args.cells or not args.lef:
            raise NetlistError("PDK_ROOT is not set, and --cells or --lef is not given")
        if args.hold and not args.state:
            raise NetlistError("--hold needs --state")
        module = read_verilog(args.netlist, args.top)
        text, _, instance_names = subcircuit(module, read_cell_pins(args.cells), read_pin_directions(args.lef),
                                             expand_ports(args.ports), source=args.netlist)
        banner = ["* " + "=" * 77, f"* {Path(args.output).name}", f"* Gate-level netlist of {args.top}", "* " + "=" * 77]
        if args.state:
            lines = held_state(module, instance_names, parse_values(args.hold), args.instance)
            state = ["* " + "=" * 77, f"* {Path(args.state).name}", f"* Held register state of {args.top}",
                     "* " + "=" * 77,
                     f"* Generated by baftank/verilog_spice.py from {args.netlist}. Do not edit.", "", *lines, ""]
            Path(args.state).write_text("\n".join(state))
        Path(args.output).write_text("\n".join(banner) + "\n" + text)
    except NetlistError as error:
        print(f"verilog_spice: {error}", file=sys.stderr)
        return 1
    print(f"{args.output}: {len(module.instances)} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# =============================================================================
# spice.py
# Decks and ngspice runs for the command benches
# =============================================================================

import os
import re
import subprocess

from baftank.measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def required(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set, so the bench has no corner to run")
    return value


def corner_preamble():
    """Models, corner and the cells' netlists, as the sign-off command gives them."""
    header = required("SIGNOFF_HEADER")
    netlist = required("SIGNOFF_NETLIST")
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: missing")
    return [f".include {header}", f".include {netlist}"]


# =============================================================================
# Macro body at the top level
# =============================================================================

MACRO = os.path.join(ROOT, "circuits", "vco.sp")


def macro_text():
    """The top-level netlist with its includes pointing into this checkout."""
    with open(MACRO) as handle:
        return handle.read().replace("$ROOT", ROOT)


def macro_body(skip=(), keep=None):
    """The lines inside the baftank subcircuit, so that its inner nets are reachable.

    Instances named in skip are left out, for decks that take the tank apart.
    With keep, only the instances named there stay, for block runs.
    """
    text = macro_text()
    outside, body, inside, dropped = [], [], False, False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "baftank"]:
            inside = True
            continue
        if inside and words[:1] == [".ends"]:
            inside = False
            continue
        if inside:
            if words and words[0].startswith("+"):
                if not dropped:
                    body.append(line)
                continue
            dropped = bool(words) and not words[0].startswith("*") and (
                words[0].lower() in skip or (keep is not None and words[0].lower() not in keep))
            if not dropped:
                body.append(line)
        elif words and words[0].lower() == ".include":
            outside.append(line)
    if not body:
        raise MeasureError(f"{MACRO}: no baftank subcircuit")
    wanted = list(skip) + list(keep or ())
    missing = [name for name in wanted if not any(line.split()[:1] == [name] for line in text.splitlines())]
    if missing:
        raise MeasureError(f"{MACRO}: no instance {', '.join(missing)}")
    return outside + body


def code_sources(code):
    lines = [f".param code={code}"]
    for bit in range(6):
        lines.append(f"vb{bit} b{bit} 0 {{vdd*(floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)}))}}")
    return lines


def steady_drive():
    """Supply, reference and pd for an operating point with the macro running."""
    return [
        "vsup  vdd  0    {vdd}",
        "vvss  vss  0    0",
        "iiref vdd  iref 50u",
        "vpd   pd   0    0",
        "clop  lo_p 0    100f",
        "clon  lo_n 0    100f",
        "cdiv  div4 0    20f",
    ]


# =============================================================================
# Steady runs
# =============================================================================

# Every frequency figure comes from trapezoidal steps of 4 ps. At 2.4 GHz they
# read 0.025% below a 2 ps run, where gear at 4 ps read 0.10% below.
STEP = 4e-12
METHOD = "trap"

# Charge moved across a tank by a current pulse, so that no coil current is
# released as an initial condition on the tank would
PULSE = 20e-12
EDGE = 5e-12


def transient(stop, step=STEP):
    """Control lines of a transient at the common step and method."""
    return [f"option method={METHOD}", f"tran {step:.3e} {stop:.4e} 0 {step:.3e}"]


def kick(plus, minus, charge, at=10e-12, name="ikick"):
    """Current pulse that moves charge from minus to plus across a tank, starting at a time."""
    level = charge / PULSE
    points = [(0, 0), (at, 0), (at + EDGE, level), (at + PULSE, level), (at + PULSE + EDGE, 0)]
    wave = " ".join(f"{time:.4e} {value:.6e}" for time, value in points)
    return f"{name} {minus} {plus} pwl({wave})"


# =============================================================================
# Running ngspice
# =============================================================================

def run(folder, name, title, lines):
    """Write a deck, run it in batch and return its log text."""
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(title + "\n" + "\n".join(lines) + "\n.end\n")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, check=False)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise MeasureError(f"{log}: ngspice exited with {result.returncode}")
    for line in text.splitlines():
        if re.match(r"\s*(Error|.*simulation\(s\) aborted|.*Simulation interrupted)", line):
            raise MeasureError(f"{log}: {line.strip()}")
    return text


def values(text, name, count=None):
    """Every 'name = number' in a log, in order."""
    found = [float(match) for match in re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})", text, re.M)]
    if count is not None and len(found) != count:
        raise MeasureError(f"expected {count} values of {name}, found {len(found)}")
    if not found:
        raise MeasureError(f"no value of {name} in the log")
    return found

# =============================================================================
# mode_changes.py
# Whole-macro frequency through code steps and releases
# =============================================================================

import argparse
import csv
import math
import os
import re
import resource
import sys
import time as clock

import numpy as np

from baftank import measure, spice, steady
from baftank.measure import MeasureError
from baftank.post import report

TARGET = 2.44e9
WINDOW = 4e-9
COUNT_OPENS = 469e-9
EARLY_READ = (112e-9, 116e-9)
BUDGET_MHZ = 0.3
EDGE = 100e-12

# Release timing and settled amplitude window as in the startup bench
RELEASE = 100e-12
SEED_LEAD = 25e-12
SETTLED = (150e-9, 200e-9)

# Power-down re-entry: pd is asserted after the steady runs' length, and at
# the end of the hold every held node must be within HOLD_TOLERANCE of the
# power-down operating point. The hold check runs in steps of up to HOLD_STEP,
# as nothing oscillates in it.
HOLD = 500e-9
HOLD_STEP = 1e-9
HOLD_TOLERANCE = 1e-3

CASES = {
    "step_32_16": {"kind": "step", "codes": (32, 16), "span": 1e-6},
    "step_18_17": {"kind": "step", "codes": (18, 17), "span": 1e-6},
    "release":    {"kind": "release", "span": 1.5e-6},
    "reentry":    {"kind": "reentry", "span": 1e-6},
}

TRACES = {"vd": "v(xvco.la) - v(xvco.lb)"}


# =============================================================================
# Windows and errors
# =============================================================================

def window_starts(change, stop, width=WINDOW, anchor=COUNT_OPENS, after=0.0):
    """Starts of the whole windows between change + after and stop.

    The grid is placed so that one window starts exactly at change + anchor,
    where the count window opens.
    """
    if width <= 0 or stop <= change:
        raise MeasureError("the windows need a positive width and a run past the change")
    first = math.ceil((after - anchor) / width - 1e-9)
    last = math.floor((stop - change - anchor) / width - 1 + 1e-9)
    if last < first:
        raise MeasureError(f"no {width * 1e9:g} ns window fits between the change and the run's end")
    return change + anchor + width * np.arange(first, last + 1)


def frequency_errors(time, wave, reference, starts, width=WINDOW):
    """Frequency in each window from whole periods, and its error against the reference."""
    if reference <= 0:
        raise MeasureError("the reference frequency is not positive")
    frequencies = np.array([measure.frequency(time, wave, start, start + width) for start in starts])
    return frequencies, frequencies - reference


def worst_error(starts, errors, since):
    """Signed error of largest magnitude among the windows starting at or after since, and its start."""
    chosen = np.nonzero(np.asarray(starts) >= since - 1e-15)[0]
    if len(chosen) == 0:
        raise MeasureError(f"no window starts after {since * 1e9:.1f} ns")
    index = chosen[int(np.argmax(np.abs(np.asarray(errors)[chosen])))]
    return errors[index], starts[index]


def write_errors(path, change, starts, frequencies, errors, width=WINDOW):
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["start_ns", "stop_ns", "frequency_ghz", "error_mhz"])
        for start, frequency, error in zip(starts, frequencies, errors):
            table.writerow([f"{(start - change) * 1e9:.3f}", f"{(start + width - change) * 1e9:.3f}",
                            f"{frequency / 1e9:.7f}", f"{error / 1e6:.4f}"])


def read_errors(path):
    """Window starts in ns and errors in MHz of a file that write_errors made."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such error file")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != ["start_ns", "stop_ns", "frequency_ghz", "error_mhz"]:
        raise MeasureError(f"{path}: not an error file")
    try:
        data = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable row ({error})")
    if data.ndim != 2 or data.shape[0] == 0 or data.shape[1] != 4:
        raise MeasureError(f"{path}: no rows of four fields")
    return data[:, 0], data[:, 3]


# =============================================================================
# Code nearest the target
# =============================================================================

def nearest_code(frequencies_of, target=TARGET, start=16, lowest=0, highest=63):
    """Code whose steady frequency is nearest the target, and every frequency read.

    frequencies_of takes a list of codes and returns their frequencies. The
    frequency falls as the code rises, so the nearest code is certain once both
    its neighbours are read. Until then the next codes are aimed along the
    slope of 1/f^2, which is linear in the bank's capacitance.
    """
    found = {}

    def unread(codes):
        return sorted({min(max(code, lowest), highest) for code in codes} - set(found))

    wanted = unread([start - 1, start, start + 1])
    while wanted:
        fresh = frequencies_of(wanted)
        if sorted(fresh) != wanted:
            raise MeasureError(f"asked for codes {wanted}, got {sorted(fresh)}")
        if any(frequency <= 0 for frequency in fresh.values()):
            raise MeasureError("a steady frequency is not positive")
        found.update(fresh)
        codes = sorted(found)
        if any(found[high] >= found[low] for low, high in zip(codes, codes[1:])):
            raise MeasureError("the steady frequency does not fall with code")
        best = min(codes, key=lambda code: (abs(found[code] - target), code))
        near = sorted(codes, key=lambda code: (abs(code - best), code))[:2]
        slope = (found[near[1]] ** -2 - found[near[0]] ** -2) / (near[1] - near[0])
        guess = round(best + (target ** -2 - found[best] ** -2) / slope)
        wanted = unread([guess - 1, guess, guess + 1]) or unread([best - 1, best + 1])
    return best, found


# =============================================================================
# State at the end of a hold
# =============================================================================

def read_ascii_raw(path):
    """Last point of every voltage in an ASCII raw file that ngspice's write made."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such raw file")
    with open(path) as handle:
        text = handle.read()
    head, marker, body = text.partition("\nValues:\n")
    if not marker:
        raise MeasureError(f"{path}: no values")
    names, kinds, reading = [], [], False
    count = None
    for line in head.splitlines():
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            reading = True
        elif reading:
            fields = line.split()
            if len(fields) < 3:
                raise MeasureError(f"{path}: unreadable variable line {line.strip()!r}")
            names.append(fields[1])
            kinds.append(fields[2])
    if count is None or count != len(names) or count == 0:
        raise MeasureError(f"{path}: {len(names)} variables listed, header says {count}")
    tokens = body.split()
    if len(tokens) == 0 or len(tokens) % (count + 1):
        raise MeasureError(f"{path}: {len(tokens)} values do not fill points of {count} variables")
    try:
        last = [float(token) for token in tokens[-count:]]
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable value ({error})")
    return {name: value for name, kind, value in zip(names, kinds, last) if kind == "voltage"}


def node_name(name):
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


# The bank's gated supply and its bias drivers' outputs float in power-down,
# held by leakage, and the header drives them back within a nanosecond of the
# release, so their power-down level is no state that the release depends on.
FLOATING_BANK = re.compile(r"xbank\.(nt0|drive[0-5])")


def held_node(name):
    """Every node of the bank but its floating supply, and the macro's own nets (tail node, mirror gate, tank).

    Nodes inside the tail's gates are left out. One between two off devices
    of a stack (xen5_mid) sits wherever leakage puts it, so its operating
    point is no state the release depends on.
    """
    inner = name[len("xvco."):] if name.startswith("xvco.") else None
    if inner is None or FLOATING_BANK.fullmatch(inner):
        return False
    return inner.startswith("xbank.") or "." not in inner


def hold_error(held, settled):
    """Largest difference between the held nodes at the end of a hold and the operating point."""
    held = {node_name(name): value for name, value in held.items()}
    settled = {node_name(name): value for name, value in settled.items()}
    wanted = sorted(name for name in settled if held_node(name))
    missing = [name for name in wanted if name not in held]
    if not wanted or missing:
        raise MeasureError(f"{len(wanted)} held nodes at the operating point, {len(missing)} of them "
                           f"missing at the end of the hold")
    node = max(wanted, key=lambda name: (abs(held[name] - settled[name]), name))
    return abs(held[node] - settled[node]), node


# =============================================================================
# Decks
# =============================================================================

def netlist(code):
    """The steady runs' netlist at a code (drive, options and all), without their control section."""
    lines = steady.deck([code], "steady", TRACES)
    return lines[:lines.index(".control")]


def set_param(lines, name, value):
    """The lines with the one .param of name set to value."""
    found = [index for index, line in enumerate(lines) if line.replace(" ", "").startswith(f".param{name}=")]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} lines set .param {name}")
    changed = list(lines)
    changed[found[0]] = f".param {name}={value}"
    return changed


def set_wave(lines, element, wave):
    """The lines with an element's value, continuation lines included, replaced by wave."""
    changed, hits, skipping = [], 0, False
    for line in lines:
        words = line.split()
        if skipping and words[:1] and words[0].startswith("+"):
            continue
        skipping = False
        if words[:1] and words[0].lower() == element:
            if len(words) < 3:
                raise MeasureError(f"element {element} has no nodes")
            changed.append(f"{words[0]} {words[1]} {words[2]} {wave}")
            hits += 1
            skipping = True
            continue
        changed.append(line)
    if hits != 1:
        raise MeasureError(f"{hits} elements named {element} in the deck")
    return changed


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value}" for time, value in points) + ")"


def bits(code):
    return [(code >> bit) & 1 for bit in range(6)]


def step_lines(before, after, at):
    """Netlist of a running start at one code whose code pins step to another at a time."""
    lines = netlist(before)
    for bit, (old, new) in enumerate(zip(bits(before), bits(after))):
        if old != new:
            level_old, level_new = f"{{vdd*{old}}}", f"{{vdd*{new}}}"
            lines = set_wave(lines, f"vb{bit}", pwl([(0, level_old), (at, level_old), (at + EDGE, level_new)]))
    return lines


def release_lines(code):
    """Netlist held in power-down at a code and released as in the startup bench."""
    lines = netlist(code)
    lines = set_param(lines, "held", 1)
    lines = set_param(lines, "release", f"{RELEASE:.4e}")
    return set_param(lines, "kick_at", f"{RELEASE - SEED_LEAD:.4e}")


def reentry_lines(code, asserted, released):
    """Netlist running at a code, with pd asserted at one time and released at another.

    held = 1 keeps pd asserted from the start, for the seed's AC analysis.
    """
    lines = netlist(code)
    lines = set_param(lines, "pd_at", f"{asserted:.4e}")
    lines = set_param(lines, "release", f"{released:.4e}")
    pd = [(0, "{vdd*held}"), (asserted, "{vdd*held}"), (asserted + EDGE, "{vdd}"), (released, "{vdd}"),
          (released + EDGE, 0)]
    reference = [(0, "{50u*(1-held)}"), (asserted, "{50u*(1-held)}"), (asserted + EDGE, 0), (released, 0),
                 (released + EDGE, "50u")]
    lines = set_wave(lines, "vpd", pwl(pd))
    lines = set_wave(lines, "iiref", pwl(reference))
    seed = [(0, 0), (released - SEED_LEAD, 0), (released - SEED_LEAD + spice.EDGE, "{seedq/20p}"),
            (released - SEED_LEAD + spice.PULSE, "{seedq/20p}"), (released - SEED_LEAD + spice.PULSE + spice.EDGE, 0)]
    return lines + [".param seedq=0", f"iseed xvco.lb xvco.la {pwl(seed)}"]


def seed_lines():
    """Charge for 50 uV on the tank's capacitance in power-down, from its susceptance as the startup bench reads it."""
    return ["ac lin 801 1.6e9 3.6e9",
            "let ytank = 1/(v(xvco.la) - v(xvco.lb))",
            "let btank = imag(ytank)",
            "meas ac f_pd when btank=0 cross=1",
            "let f_lo = f_pd*0.995",
            "let f_hi = f_pd*1.005",
            "meas ac b_lo find btank at=f_lo",
            "meas ac b_hi find btank at=f_hi",
            "let c_pd = (b_hi - b_lo)/(2*pi*(f_hi - f_lo))/2",
            "let seed_q = c_pd*50u",
            "let c_pd_ff = c_pd*1e15",
            'echo "c_pd_ff = $&c_pd_ff"']


def control(stop, before=()):
    """Control section: the steady runs' step and method, the tank's voltage written to mode_change.txt."""
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "save " + " ".join(steady.probes(TRACES)), *before, "option klu", *spice.transient(stop)]
    lines += [f"let {name} = {expression}" for name, expression in TRACES.items()]
    return lines + ["wrdata mode_change.txt " + " ".join(TRACES), ".endc"]


def hold_control(asserted, released):
    """Control section of the hold check: the end of the hold and the power-down operating point."""
    return [".control", "set num_threads=1", "set filetype=ascii", "option klu",
            f"tran {HOLD_STEP:.3e} {released:.4e} {released - 2 * HOLD_STEP:.4e} {HOLD_STEP:.3e}",
            "write hold_end.raw", "alterparam held=1", "reset", "op", "write hold_op.raw", ".endc"]


# =============================================================================
# Runs
# =============================================================================

class Timer:
    """CPU time of ngspice runs (children of this process) and wall time."""

    def __init__(self):
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu = usage.ru_utime + usage.ru_stime
        self.wall = clock.monotonic()

    def minutes(self):
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return (usage.ru_utime + usage.ru_stime - self.cpu) / 60, (clock.monotonic() - self.wall) / 60


def simulate(folder, name, title, lines):
    log = spice.run(folder, name, title, lines)
    if "Transient op started" in log:
        raise MeasureError(f"{name}: the operating point did not converge")
    return log


def steady_frequencies(folder, codes, tag):
    timer = Timer()
    figures = steady.tank(folder, list(codes), tag)
    cpu, wall = timer.minutes()
    print(f"note: steady runs at codes {', '.join(map(str, codes))}: {cpu:.2f} CPU-minutes, {wall:.2f} minutes")
    for code in codes:
        report(f"f_steady_code{code}_ghz", figures[code]["frequency"] / 1e9, digits=7)
        report(f"drift_steady_code{code}_ppm", figures[code]["drift_ppm"], digits=3)
    return figures


def transient(folder, title, lines, stop, before=()):
    timer = Timer()
    log = simulate(folder, "mode_change", title, lines + control(stop, before))
    cpu, wall = timer.minutes()
    time, wave = measure.read_wrdata(os.path.join(folder, "mode_change.txt"), list(TRACES))
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"the run ended at {time[-1] * 1e9:.1f} ns, short of {stop * 1e9:.1f} ns")
    return time, wave["vd"], log, cpu, wall


def seed_charge(log):
    found = spice.values(log, "c_pd_ff", count=1)[0]
    if not 100 < found < 5000:
        raise MeasureError(f"tank capacitance in power-down of {found:.1f} fF, outside 100 fF to 5 pF")
    report("c_pd_ff", found)


# =============================================================================
# Figures
# =============================================================================

def error_figures(folder, time, wave, change, stop, reference, after=0.0):
    """Error figures of a run against its steady reference, and the error file."""
    starts = window_starts(change, stop, after=after)
    frequencies, errors = frequency_errors(time, wave, reference["frequency"], starts)
    path = os.path.join(folder, "mode_change.csv")
    write_errors(path, change, starts, frequencies, errors)
    read_errors(path)
    print(f"note: frequency from whole periods in {WINDOW * 1e9:g} ns windows placed so that one starts "
          f"{COUNT_OPENS * 1e9:g} ns after the change, {len(starts)} windows from "
          f"{(starts[0] - change) * 1e9:.0f} to {(starts[-1] + WINDOW - change) * 1e9:.0f} ns, in mode_change.csv")

    report("f_reference_ghz", reference["frequency"] / 1e9, digits=7)
    report("reference_drift_ppm", reference["drift_ppm"], digits=3)
    if change + EARLY_READ[1] <= stop and EARLY_READ[0] >= after:
        early = measure.frequency(time, wave, change + EARLY_READ[0], change + EARLY_READ[1])
        report("error_116ns_mhz", (early - reference["frequency"]) / 1e6, digits=4)
        print(f"note: error_116ns_mhz is read {EARLY_READ[0] * 1e9:.0f} to {EARLY_READ[1] * 1e9:.0f} ns "
              f"after the change")
    if change + COUNT_OPENS + WINDOW <= stop:
        opening = np.nonzero(np.isclose(starts, change + COUNT_OPENS, rtol=0, atol=1e-12))[0]
        if len(opening) != 1:
            raise MeasureError("no window starts where the count window opens")
        report("error_469ns_mhz", errors[opening[0]] / 1e6, digits=4)
        worst, since = worst_error(starts, errors, change + COUNT_OPENS)
        report("worst_after_469ns_mhz", worst / 1e6, digits=4)
        print(f"note: error_469ns_mhz is read {COUNT_OPENS * 1e9:.0f} to {(COUNT_OPENS + WINDOW) * 1e9:.0f} ns "
              f"after the change, the worst after it in the window from {(since - change) * 1e9:.0f} ns; "
              f"budget {BUDGET_MHZ} MHz")
    else:
        print(f"note: the run ends {(stop - change) * 1e9:.0f} ns after the change, before the count window "
              f"at {COUNT_OPENS * 1e9:.0f} ns, so it gives no error there")
    report("error_end_mhz", errors[-1] / 1e6, digits=4)


def wakeup(time, wave, released):
    """Wake-up as the startup bench reads it."""
    found, settled = measure.wakeup_time(time, wave, released, released + SETTLED[0], released + SETTLED[1])
    report("wakeup_ns", found * 1e9)
    report("settled_vpk", settled)
    return found


def report_cost(cpu, wall):
    report("cpu_minutes", cpu, digits=3)
    report("wall_minutes", wall, digits=3)


# =============================================================================
# Cases
# =============================================================================

def search(folder):
    """Code nearest the target and its steady figures."""
    runs = {}

    def frequencies(codes):
        runs.update(steady_frequencies(folder, codes, f"search{codes[0]}"))
        return {code: runs[code]["frequency"] for code in codes}

    code, _ = nearest_code(frequencies)
    print(f"note: code {code} is nearest {TARGET / 1e9:g} GHz of the steady runs, which are its reference")
    return code, runs[code]


def step_case(folder, case, span):
    before, after = case["codes"]
    reference = steady_frequencies(folder, [after], "reference")[after]
    change = steady.RUN
    stop = change + span
    title = f"code step from {before} to {after} while running"
    time, wave, _, cpu, wall = transient(folder, title, step_lines(before, after, change), stop)
    previous = measure.frequency(time, wave, change - WINDOW, change)
    report(f"f_code{before}_before_ghz", previous / 1e9, digits=7)
    error_figures(folder, time, wave, change, stop, reference)
    report_cost(cpu, wall)


def release_case(folder, case, span):
    code, reference = search(folder)
    stop = RELEASE + span
    if span < SETTLED[1]:
        raise MeasureError(f"a release needs {SETTLED[1] * 1e9:.0f} ns after it for the settled amplitude")
    before = seed_lines() + ["alterparam kickq = $&seed_q", "reset"]
    time, wave, log, cpu, wall = transient(folder, f"release from power-down at code {code}",
                                           release_lines(code), stop, before)
    seed_charge(log)
    found = wakeup(time, wave, RELEASE)
    error_figures(folder, time, wave, RELEASE, stop, reference, after=found)
    report_cost(cpu, wall)


def hold_check(folder, code, asserted, released):
    """Largest node difference from the power-down operating point at the end of the hold."""
    lines = set_param(reentry_lines(code, asserted, released), "kickq", 0)
    timer = Timer()
    simulate(folder, "hold", f"power-down hold at code {code}", lines + hold_control(asserted, released))
    cpu, wall = timer.minutes()
    error, node = hold_error(read_ascii_raw(os.path.join(folder, "hold_end.raw")),
                             read_ascii_raw(os.path.join(folder, "hold_op.raw")))
    report("hold_state_mv", error * 1e3)
    print(f"note: after {(released - asserted) * 1e9:.0f} ns in power-down, from the running operating point "
          f"in steps of up to {HOLD_STEP * 1e9:g} ns, node {node} is furthest from the power-down operating "
          f"point ({cpu:.2f} CPU-minutes)")
    return error <= HOLD_TOLERANCE


def reentry_case(folder, case, span, hold, keep_going):
    code, reference = search(folder)
    asserted = steady.RUN
    released = asserted + hold
    settled = hold_check(folder, code, asserted, released)
    if not settled and not keep_going:
        raise MeasureError(f"the hold of {hold * 1e9:.0f} ns does not reach the power-down state within "
                           f"{HOLD_TOLERANCE * 1e3:g} mV")
    stop = released + span
    if span < SETTLED[1]:
        raise MeasureError(f"a release needs {SETTLED[1] * 1e9:.0f} ns after it for the settled amplitude")
    before = ["alterparam held=1", "reset", *seed_lines(), "alterparam held=0", "alterparam seedq = $&seed_q",
              "reset"]
    time, wave, log, cpu, wall = transient(folder, f"power-down re-entry at code {code}",
                                           reentry_lines(code, asserted, released), stop, before)
    seed_charge(log)
    previous = measure.frequency(time, wave, asserted - WINDOW, asserted)
    report(f"f_code{code}_before_ghz", previous / 1e9, digits=7)
    found = wakeup(time, wave, released)
    error_figures(folder, time, wave, released, stop, reference, after=found)
    report_cost(cpu, wall)
    if not settled:
        raise MeasureError(f"the hold of {hold * 1e9:.0f} ns does not reach the power-down state within "
                           f"{HOLD_TOLERANCE * 1e3:g} mV, so these are not the figures of a re-entry")


# =============================================================================
# Entry
# =============================================================================

def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m baftank.mode_changes")
    parser.add_argument("case", choices=sorted(CASES))
    parser.add_argument("--span", type=float, help="ns read after the change, for trials")
    parser.add_argument("--hold", type=float, default=HOLD * 1e9, help="ns in power-down before re-entry")
    parser.add_argument("--keep-going", action="store_true",
                        help="run the re-entry after a failed hold check, and still fail")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    case = CASES[options.case]
    span = case["span"] if options.span is None else options.span * 1e-9
    if case["kind"] == "step":
        body = lambda folder: step_case(folder, case, span)
    elif case["kind"] == "release":
        body = lambda folder: release_case(folder, case, span)
    else:
        body = lambda folder: reentry_case(folder, case, span, options.hold * 1e-9, options.keep_going)
    return measure.run_command(body)


if __name__ == "__main__":
    sys.exit(main())

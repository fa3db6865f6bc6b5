# =============================================================================
# recovery.py
# Bank capacitance recovery after release and code steps
# =============================================================================

import math
import os
import sys

import numpy as np

from baftank import measure, post
from baftank.measure import MeasureError

DRIVE = 2.44e9
CYCLES = 4
TOLERANCE = 0.05
CODES = 63

# Settled references are the mean of their runs' last 10 ns, and their drift
# the change from the 10 ns before
REFERENCE = 10e-9


# =============================================================================
# Admittance in sliding windows
# =============================================================================

def phasor(time, value, frequency, start, stop):
    """Complex amplitude at frequency over [start, stop], as value = Re(A exp(j w t))."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    if inside.sum() < 16:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s holds {inside.sum()} samples")

    # Ends interpolated, so that the window spans whole cycles exactly
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate((np.interp([start], time, value), value[inside], np.interp([stop], time, value)))
    omega = 2 * math.pi * frequency
    return 2 * np.trapezoid(v * np.exp(-1j * omega * t), t) / (stop - start)


def capacitance_track(time, voltage, current, frequency, cycles, start, stop):
    """Capacitance I/V over windows of whole drive cycles, one cycle apart.

    Returns the windows' end times and capacitances. Current flows into the
    block, so a capacitor reads positive.
    """
    if cycles < 1 or frequency <= 0:
        raise MeasureError("the window needs at least one cycle of a positive frequency")
    period = 1 / frequency
    span = cycles * period
    count = int(math.floor((stop - start - span) / period + 1e-9)) + 1
    if count < 1:
        raise MeasureError(f"{start:.4g} to {stop:.4g} s holds less than {cycles} cycles")
    ends = start + span + period * np.arange(count)
    omega = 2 * math.pi * frequency
    values = []
    for end in ends:
        admittance = phasor(time, current, frequency, end - span, end) / phasor(time, voltage, frequency,
                                                                                end - span, end)
        values.append(admittance.imag / omega)
    return ends, np.array(values)


# =============================================================================
# Events and recovery
# =============================================================================

def events(time, pd, code, vdd):
    """Times of the release (pd falling), the code rising and the code falling, each exactly once."""
    found = {}
    for name, wave, rising in (("release", pd, False), ("on", code, True), ("off", code, False)):
        edges = measure.crossings(time, wave, vdd / 2, rising)
        if len(edges) != 1:
            raise MeasureError(f"{len(edges)} {name} edges, the bench makes one")
        found[name] = float(edges[0])
    if not found["release"] < found["on"] < found["off"]:
        raise MeasureError("the events are not release, then code on, then code off")
    return found


def recovery_time(ends, capacitance, event, stop, reference, tolerance):
    """Time from event to the end of the last window outside tolerance of the reference.

    Windows ending after event and up to stop count. None when the last of
    them is still outside, so that the segment shows no recovery.
    """
    mask = (ends > event) & (ends <= stop)
    if mask.sum() < 2:
        raise MeasureError(f"fewer than two windows between {event:.4g} and {stop:.4g} s")
    outside = np.abs(capacitance[mask] - reference) > tolerance
    if outside[-1]:
        return None
    if not outside.any():
        raise MeasureError(f"no window after the event at {event:.4g} s differs from the reference, "
                           "so the step is not seen")
    return float(ends[mask][np.nonzero(outside)[0][-1]] - event)


def settled(time, voltage, current, frequency=DRIVE, cycles=CYCLES):
    """Capacitance of a settled run, mean of its last REFERENCE, and its change from the span before."""
    stop = time[-1]
    if stop - 2 * REFERENCE < time[0]:
        raise MeasureError(f"a settled run of {stop - time[0]:.3g} s is shorter than two references")
    _, last = capacitance_track(time, voltage, current, frequency, cycles, stop - REFERENCE, stop)
    _, earlier = capacitance_track(time, voltage, current, frequency, cycles,
                                   stop - 2 * REFERENCE, stop - REFERENCE)
    return float(np.mean(last)), float(np.mean(last) - np.mean(earlier))


# =============================================================================
# Bench
# =============================================================================

def bench(folder, vdd):
    columns = ["vd", "id"]
    references = {}
    for code in (0, CODES):
        time, wave = measure.read_wrdata(os.path.join(folder, f"settled_{code}.txt"), columns)
        references[code] = settled(time, wave["vd"], wave["id"])
    lsb = (references[CODES][0] - references[0][0]) / CODES
    if lsb <= 0:
        raise MeasureError(f"the bank's capacitance at code {CODES} is not above code 0")
    post.report("c_code0_ff", references[0][0] * 1e15)
    post.report("c_code63_ff", references[CODES][0] * 1e15)
    post.report("lsb_ff", lsb * 1e15)
    post.report("reference_drift_lsb", max(abs(references[code][1]) for code in references) / lsb)

    time, wave = measure.read_wrdata(os.path.join(folder, "recovery.txt"),
                                     columns + ["vpd", "vcode", "gate5", "na5", "nb5"])
    at = events(time, wave["vpd"], wave["vcode"], vdd)
    ends, capacitance = capacitance_track(time, wave["vd"], wave["id"], DRIVE, CYCLES, time[0], time[-1])
    segments = (("release", at["release"], at["on"], 0),
                ("on", at["on"], at["off"], CODES),
                ("off", at["off"], time[-1], 0))
    worst = 0.0
    for name, start, stop, code in segments:
        recovered = recovery_time(ends, capacitance, start, stop, references[code][0], TOLERANCE * lsb)
        last = capacitance[(ends > start) & (ends <= stop)][-1]
        post.report(f"residual_{name}_lsb", (last - references[code][0]) / lsb)
        if recovered is None:
            recovered = stop - start
            print(f"note: after {name} the capacitance is not within {TOLERANCE} LSB by the segment's end, "
                  f"so recovery_{name}_ns is a lower bound")
        post.report(f"recovery_{name}_ns", recovered * 1e9)
        worst = max(worst, recovered)
    post.report("recovery_ns", worst * 1e9)

    # One unit of bit 5 through every mode change
    _, peak = measure.worst_voltage({"vgs a": wave["gate5"] - wave["na5"], "vgs b": wave["gate5"] - wave["nb5"],
                                          "vds": wave["na5"] - wave["nb5"]})
    post.report("vmax_switch_v", peak)
    post.report("vnode_min_v", float(min(np.min(wave["na5"]), np.min(wave["nb5"]))))


def main():
    return measure.run_command(lambda folder: bench(folder, post.supply()))


if __name__ == "__main__":
    sys.exit(main())

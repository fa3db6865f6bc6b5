# =============================================================================
# measure.py
# Waveform measurements for the macro's benches
# =============================================================================

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    """A waveform is missing, garbled or too short to measure."""


def run_command(body):
    """Exit status of a command bench whose body takes signoff's run folder.

    1 when SIGNOFF_DIR is not a folder or the body raises MeasureError, whose
    message goes to stderr; 0 when the body has printed its figures.
    """
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        print("error: SIGNOFF_DIR is not a folder", file=sys.stderr)
        return 1
    try:
        body(folder)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


# =============================================================================
# Reading ngspice output
# =============================================================================

def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such waveform file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: unreadable line {line.strip()!r}")
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} samples, too few to measure")
    data = np.array(rows)
    columns = {}
    for name in names:
        if name not in header:
            raise MeasureError(f"{path}: no column {name!r} (has {', '.join(header)})")
        columns[name] = data[:, header.index(name)]
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, columns


def window(time, start, stop):
    mask = (time >= start) & (time <= stop)
    if mask.sum() < 3:
        raise MeasureError(f"window {start:.3g} to {stop:.3g} s holds {mask.sum()} samples")
    return mask


# =============================================================================
# Edges and frequency
# =============================================================================

def crossings(time, value, level=0.0, rising=True):
    """Interpolated times at which value passes level in one direction."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0 = value[index] - level
    v1 = value[index + 1] - level
    return time[index] + (time[index + 1] - time[index]) * v0 / (v0 - v1)


def frequency(time, value, start, stop, level=0.0):
    """Mean frequency from the rising crossings inside a window."""
    edges = crossings(time, value, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} rising crossings of {level} between {start:.3g} and {stop:.3g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def settled_frequency(time, value, stop, window, level=0.0):
    """Frequency in the last window before stop, and its drift in ppm from the window before."""
    if window <= 0 or stop - 2 * window < time[0]:
        raise MeasureError(f"two windows of {window:.3g} s do not fit before {stop:.3g} s")
    last = frequency(time, value, stop - window, stop, level)
    earlier = frequency(time, value, stop - 2 * window, stop - window, level)
    return last, 1e6 * (last / earlier - 1)


def steady_since(time, clock, level, stop, tolerance=0.02):
    """Time of the first rising edge after which every period stays near the last one."""
    edges = crossings(time, clock, level)
    edges = edges[edges <= stop]
    if len(edges) < 6:
        raise MeasureError(f"{len(edges)} clock edges, too few to call the clock steady")
    periods = np.diff(edges)
    final = np.median(periods[-5:])
    bad = np.nonzero(np.abs(periods - final) > tolerance * final)[0]
    first = 0 if len(bad) == 0 else bad[-1] + 1
    if first > len(periods) - 5:
        raise MeasureError("the clock is not steady over its last five periods")
    return edges[first]


# =============================================================================
# Envelope and start-up
# =============================================================================

def envelope(time, value):
    """Peak magnitude of each half cycle, at the time of that peak."""
    sign = np.signbit(value)
    cuts = np.nonzero(sign[:-1] != sign[1:])[0] + 1
    if len(cuts) < 4:
        raise MeasureError("fewer than four zero crossings, so the signal does not oscillate")
    times = []
    peaks = []
    for begin, end in zip(cuts[:-1], cuts[1:]):
        segment = np.abs(value[begin:end])
        peak = int(np.argmax(segment))
        times.append(time[begin + peak])
        peaks.append(segment[peak])
    return np.array(times), np.array(peaks)


def settled_amplitude(time, value, start, stop):
    peak_time, peak = envelope(time, value)
    mask = (peak_time >= start) & (peak_time <= stop)
    if mask.sum() < 4:
        raise MeasureError(f"{mask.sum()} half-cycle peaks between {start:.3g} and {stop:.3g} s")
    return float(np.mean(peak[mask]))


def wakeup_time(time, value, release, start, stop, fraction=0.8):
    """Release to the first half cycle whose peak reaches a fraction of the settled amplitude."""
    settled = settled_amplitude(time, value, start, stop)
    peak_time, peak = envelope(time, value)
    target = fraction * settled
    reached = np.nonzero((peak >= target) & (peak_time >= release))[0]
    if len(reached) == 0:
        raise MeasureError("the envelope never reaches its settled fraction")
    index = reached[0]
    if index == 0 or peak_time[index - 1] < release:
        return peak_time[index] - release, settled

    # Interpolate between half-cycle peaks to avoid a half-period quantisation.
    share = (target - peak[index - 1]) / (peak[index] - peak[index - 1])
    crossing = peak_time[index - 1] + share * (peak_time[index] - peak_time[index - 1])
    return crossing - release, settled


def growth_start(time, value, release, before, period, tolerance=0.25):
    """Smallest carrier-rate half-cycle peak between release and a later time, where growth takes over.

    Only half cycles whose length lies within tolerance of half the carrier
    period count, so that a slow drift near zero is never taken for the
    oscillation.
    """
    sign = np.signbit(value)
    cuts = np.nonzero(sign[:-1] != sign[1:])[0] + 1
    if len(cuts) < 4:
        raise MeasureError("fewer than four zero crossings, so the signal does not oscillate")
    lengths = np.diff(time[cuts])
    carrier = np.abs(lengths / (period / 2) - 1) <= tolerance
    peak_time, peak = envelope(time, value)
    mask = carrier & (peak_time >= release) & (peak_time <= before)
    if not mask.any():
        raise MeasureError("no half cycle at the carrier's rate between release and the wake-up point")
    index = int(np.argmin(np.where(mask, peak, np.inf)))
    return peak_time[index], peak[index]


def first_period_peak(time, value, release, period):
    """Largest magnitude in the first carrier period after release."""
    mask = window(time, release, release + period)
    return float(np.max(np.abs(value[mask])))


# =============================================================================
# Averages and voltages
# =============================================================================

def average(time, value, start, stop):
    mask = window(time, start, stop)
    return float(np.trapezoid(value[mask], time[mask]) / (time[mask][-1] - time[mask][0]))


def charge_mean(time, charge, start, stop):
    """Mean current from start to stop, from the charge that a source has delivered."""
    if len(time) != len(charge) or len(time) < 2:
        raise MeasureError("time and charge differ in length or hold too few samples")
    if not np.all(np.isfinite(charge)):
        raise MeasureError("the charge holds a value that is not a number")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the record "
                           f"{time[0]:.4g} to {time[-1]:.4g} s")
    first, last = np.interp([start, stop], time, charge)
    return float((last - first) / (stop - start))


def period_means(time, charge, period, count):
    """Mean current over each of the last whole periods of the record, oldest first."""
    end = time[-1]
    return [charge_mean(time, charge, end - (count - k) * period, end - (count - k - 1) * period)
            for k in range(count)]


def shifted_means(time, charge, period, periods, steps):
    """Mean currents over a window of whole periods moved back from the record's end.

    Element k is the window that ends k/steps of a period early, for k from 0
    to steps, so the record must hold one period more than the window.
    """
    if periods < 1 or steps < 1:
        raise MeasureError("the window needs at least one period and one shift")
    end = time[-1]
    return [charge_mean(time, charge, end - (periods + k / steps) * period, end - k / steps * period)
            for k in range(steps + 1)]


def worst_voltage(pairs):
    """Largest magnitude over named terminal-pair waveforms, with the pair's name."""
    if not pairs:
        raise MeasureError("no device voltages to compare")
    name, worst = None, -math.inf
    for label, waveform in pairs.items():
        peak = float(np.max(np.abs(waveform)))
        if peak > worst:
            name, worst = label, peak
    return name, worst


# =============================================================================
# Bank steps
# =============================================================================

def step_errors(frequencies, boundaries):
    """Error of each step c to c+1 against the mean step, in LSB.

    Steps are compared in 1/f^2, which is linear in the tank capacitance, so
    the mean step over the span from the first to the last code holds at
    every code of a binary bank.
    """
    codes = sorted(frequencies)
    for code in boundaries:
        if code not in frequencies or code + 1 not in frequencies:
            raise MeasureError(f"no frequency for the step {code} to {code + 1}")
    if any(frequencies[code] <= 0 for code in codes):
        raise MeasureError("a frequency is not positive")
    inverse = {code: frequencies[code] ** -2 for code in codes}
    first, last = codes[0], codes[-1]
    mean = (inverse[last] - inverse[first]) / (last - first)
    if mean <= 0:
        raise MeasureError("the frequency does not fall with code")
    return {code: (inverse[code + 1] - inverse[code]) / mean - 1 for code in boundaries}


# =============================================================================
# Large-signal admittance
# =============================================================================

def fundamental_admittance(time, current, amplitude, frequency, cycles):
    """Conductance and capacitance at the fundamental of a sine drive.

    The drive is amplitude * sin(2 pi f t) and current flows into the block.
    The last whole cycles of the record are projected onto sine and cosine.
    """
    if amplitude <= 0 or frequency <= 0 or cycles < 1:
        raise MeasureError("drive amplitude, frequency and cycles must be positive")
    span = cycles / frequency
    if time[-1] - time[0] < span:
        raise MeasureError(f"record of {time[-1] - time[0]:.3g} s is shorter than {cycles} cycles")
    mask = window(time, time[-1] - span, time[-1])
    if mask.sum() < 16 * cycles:
        raise MeasureError(f"{mask.sum()} samples in {cycles} cycles, too few for the fundamental")
    omega = 2 * math.pi * frequency
    t, i = time[mask], current[mask]
    length = t[-1] - t[0]
    in_phase = 2 * np.trapezoid(i * np.sin(omega * t), t) / length
    quadrature = 2 * np.trapezoid(i * np.cos(omega * t), t) / length
    return in_phase / amplitude, quadrature / (amplitude * omega)

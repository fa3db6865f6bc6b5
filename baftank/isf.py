# =============================================================================
# isf.py
# Phase noise from the impulse sensitivity function
# =============================================================================

import math

import numpy as np

from baftank.measure import MeasureError

BOLTZMANN = 1.380649e-23


def one_period(time, value, frequency):
    """Samples of the last whole period, resampled on a uniform phase grid."""
    period = 1.0 / frequency
    stop = time[-1]
    start = stop - period
    if start < time[0]:
        raise MeasureError("the waveform is shorter than one period")
    grid = start + period * np.arange(256) / 256
    return grid, np.interp(grid, time, value)


def impulse_sensitivity(time, differential, frequency):
    """ISF of the differential tank voltage, from its slope over one period.

    Charge dq injected into the differential capacitance shifts the phase by
    Gamma dq / q_max, and for an LC tank Gamma follows the normalised slope.
    """
    grid, value = one_period(time, differential, frequency)
    peak = 0.5 * (value.max() - value.min())
    if peak <= 0:
        raise MeasureError("the tank waveform has no swing")
    omega = 2 * math.pi * frequency
    slope = np.gradient(np.concatenate([value[-1:], value, value[:1]]), grid[1] - grid[0])[1:-1]
    return grid, slope / (omega * peak), peak


def pair_steering(g_left, g_right):
    """Shares of each pair device's and the tail's noise that reach the tank.

    With the tail current fixed, noise of the left device returns through the
    right one, so g_right / (g_left + g_right) of it crosses the tank. Tail
    noise splits by conductance, and its difference crosses the tank.
    """
    total = g_left + g_right
    if np.any(total <= 0):
        raise MeasureError("the pair has no conductance at some phase")
    return g_right / total, g_left / total, (g_left - g_right) / (2 * total)


def phase_noise_dbc(offset, q_max, sources):
    """Single-sideband phase noise in dBc/Hz at an offset in Hz.

    sources holds (effective ISF over one period, noise current density in
    A^2/Hz over the same period, or a constant). The sum is Gamma_rms^2 times
    the density for each, by Hajimiri and Lee's linear time-variant model.
    """
    if q_max <= 0 or offset <= 0:
        raise MeasureError("charge swing and offset must be positive")
    total = 0.0
    for gamma, density in sources:
        total += float(np.mean(np.asarray(gamma) ** 2 * np.asarray(density)))
    if total <= 0:
        raise MeasureError("no noise reaches the tank")
    return 10 * math.log10(total / (2 * q_max ** 2 * (2 * math.pi * offset) ** 2))


def leeson_tank_only(resistance, capacitance, amplitude, offset, temperature=300.15):
    """Tank-only phase noise of a parallel RLC, kT / (R C^2 V^2 dw^2)."""
    omega = 2 * math.pi * offset
    return 10 * math.log10(BOLTZMANN * temperature / (resistance * capacitance ** 2 * amplitude ** 2 * omega ** 2))


# =============================================================================
# Close-in terms
# =============================================================================

def frequency_pushing(low, high):
    """df/dI from two steady runs, each given as (tail current in A, frequency in Hz)."""
    (current_low, frequency_low), (current_high, frequency_high) = low, high
    if current_high == current_low:
        raise MeasureError("the two pushing runs have the same tail current")
    return (frequency_high - frequency_low) / (current_high - current_low)


def pushing_dbc(offset, pushing, density):
    """Phase noise of a current noise density that moves the frequency by df/dI.

    The frequency noise K^2 S is turned into phase by 1 / fm^2 and split over
    both sidebands, so L = K^2 S / (2 fm^2).
    """
    if offset <= 0 or density <= 0:
        raise MeasureError("offset and noise density must be positive")
    return 10 * math.log10(pushing ** 2 * density / (2 * offset ** 2))


def upconverted_power(gamma, density):
    """Squared mean of the effective ISF of a slow noise source, in A^2/Hz.

    density holds the noise at the offset at each phase of the period. Only
    the mean of Gamma times the noise's modulation folds to the carrier.
    """
    density = np.asarray(density, dtype=float)
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    return float(np.mean(np.asarray(gamma) * np.sqrt(density))) ** 2


def close_in_dbc(offset, q_max, powers):
    """Phase noise of upconverted slow noise, Gamma_dc^2 S / (2 q_max^2 (2 pi fm)^2)."""
    if q_max <= 0 or offset <= 0:
        raise MeasureError("charge swing and offset must be positive")
    total = float(sum(powers))
    if total <= 0:
        raise MeasureError("no slow noise reaches the tank")
    return 10 * math.log10(total / (2 * q_max ** 2 * (2 * math.pi * offset) ** 2))


def add_dbc(*terms):
    """Sum of phase-noise terms given in dBc/Hz."""
    return 10 * math.log10(sum(10 ** (term / 10) for term in terms))

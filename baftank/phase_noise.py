# =============================================================================
# phase_noise.py
# Phase-noise estimate at the code nearest 2.44 GHz
# =============================================================================

import math
import os
import sys

import numpy as np

from baftank import isf, measure, spice, steady
from baftank.measure import MeasureError

TARGET = 2.44e9
OFFSET = 1e6
SWEEP = (1e4, 1e7, 5)
PHASES = 64
STEP = 1e-3
PUSH = 0.2e-3

# Running frequency over the small-signal impedance peak, 1.0124 and 1.0129 at
# tt and codes 22 and 26: the pair's capacitance at its DC bias exceeds its
# average in oscillation.
RUNNING_RATIO = 1.0125


# =============================================================================
# Code search on the small-signal tank
# =============================================================================

def resonance(folder, codes, tag):
    """Peak of the differential tank impedance at the running operating point."""
    lines = spice.corner_preamble() + spice.macro_body() + spice.steady_drive() + spice.code_sources(codes[0])

    # The operating point at ss_cold, code 15, failed through gmin and source
    # stepping, as the steady runs' did; the same 1 Tohm node shunt holds it
    lines += [".option rshunt=1e12"]
    lines += ["iinj lb la dc 0 ac 1", ".control", "set num_threads=1", "set wr_singlescale"]
    for code in codes:
        lines += [f"alterparam code={code}", "reset", "ac lin 561 1.8e9 3.2e9",
                  "let zmag = mag(v(la)-v(lb))", f"wrdata ac_{tag}_{code}.txt zmag"]
    lines += [".endc"]
    spice.run(folder, f"ac_{tag}", "tank resonance against code", lines)
    found = {}
    for code in codes:
        data = np.loadtxt(os.path.join(folder, f"ac_{tag}_{code}.txt"))
        frequency, magnitude = data[:, 0], data[:, 1]
        peak = int(np.argmax(magnitude))
        if peak in (0, len(magnitude) - 1):
            raise MeasureError(f"code {code}: no impedance peak inside the sweep")
        left, middle, right = np.log(magnitude[peak - 1:peak + 2])
        shift = 0.5 * (left - right) / (left - 2 * middle + right)
        found[code] = frequency[peak] + shift * (frequency[1] - frequency[0])
    return found


def nearest_code(estimates, target=TARGET):
    return min(estimates, key=lambda code: abs(estimates[code] - target))


def interpolate_code(estimates, target=TARGET):
    codes = sorted(estimates)
    frequencies = [estimates[code] for code in codes]
    if not all(high > low for high, low in zip(frequencies, frequencies[1:])):
        raise MeasureError("small-signal frequency does not fall with code")
    guess = float(np.interp(-target, [-f for f in frequencies], codes))
    return int(round(min(max(guess, 0), 63)))


def around(code, reach):
    return sorted({max(0, min(63, code + step)) for step in range(-reach, reach + 1)})


# =============================================================================
# Steady-state waveform
# =============================================================================

def steady_state(folder, code, drifts, push=0.0, tag="steady"):
    """Steady oscillation at one code, with push amperes more tail current; its drift goes into drifts."""
    traces = {"vla": "v(xvco.la)", "vlb": "v(xvco.lb)", "vtail": "v(xvco.tail)", "isup": "-i(vsup)"}
    runs = steady.run(folder, [code], tag, traces, extra=[f"ipush xvco.tail 0 dc {push:.6e}"],
                      title="steady oscillation for the phase-noise estimate")
    time, wave = runs[code]
    figures = steady.tank_figures(time, wave["vla"] - wave["vlb"])
    drifts[f"{tag}_code{code}"] = figures["drift_ppm"]
    wave["supply"] = measure.average(time, wave["isup"], time[-1] - steady.WINDOW, time[-1])
    return time, wave, figures["frequency"]


def search(folder, drifts):
    """Code whose running frequency lies nearest 2.44 GHz, with its waveform.

    The small-signal peak is found for every candidate code, and the first
    transient runs at the code that a typical ratio of running frequency to
    that peak points at. The transient gives this corner's own ratio, and the
    code is moved once by it where it points elsewhere.
    """
    known = resonance(folder, [0, 16, 32, 48, 63], "coarse")
    first = interpolate_code(known, TARGET / RUNNING_RATIO)
    known.update(resonance(folder, around(first, 2), "first"))
    code = nearest_code({c: f * RUNNING_RATIO for c, f in known.items()})
    time, wave, frequency = steady_state(folder, code, drifts)

    scale = frequency / known[code]
    second = interpolate_code(known, TARGET / scale)
    missing = [c for c in around(second, 1) if c not in known]
    if missing:
        known.update(resonance(folder, missing, "second"))
    better = nearest_code({c: f * scale for c, f in known.items()})
    if better != code:
        code = better
        time, wave, frequency = steady_state(folder, code, drifts)
    return code, time, wave, frequency


# =============================================================================
# Noise densities from .noise
# =============================================================================

def sweep_command(output, source):
    """A .noise sweep over the offsets, with its spectrum's plot made current.

    A swept .noise leaves its integrated plot current, so the plot before it
    is selected for wrdata.
    """
    start, stop, per_decade = SWEEP
    return [f"noise {output} {source} dec {per_decade} {start:.6e} {stop:.6e}", "setplot previous"]


def read_sweep(path):
    """Offsets and squared output noise of one sweep written by wrdata."""
    offsets, columns = measure.read_wrdata(path, ["onoise_spectrum"])
    density = columns["onoise_spectrum"] ** 2
    if not np.all(np.isfinite(density)):
        raise MeasureError(f"{path}: noise density is not finite")
    return offsets, density


def offset_index(offsets, offset=OFFSET):
    """Index of the sweep point at the offset of the specification's figure."""
    index = int(np.argmin(np.abs(offsets - offset)))
    if abs(offsets[index] / offset - 1) > 1e-6:
        raise MeasureError(f"the noise sweep has no point at {offset:.6g} Hz")
    return index


def pair_tables(folder, la, lb, tail, frequency):
    """Drain noise at the carrier and over the offsets, and conductance, of both pair devices at each phase."""
    lines = spice.corner_preamble() + [
        "vla  la   0 dc 1 ac 1", "vlb  lb   0 dc 1", "vt   tail 0 dc 0.5", "vvss vss  0 0",
        "hla  nla  0 vla 1", "hlb  nlb  0 vlb 1", "xp   la lb tail vss pair",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for phase, (left, right, common) in enumerate(zip(la, lb, tail)):
        lines += [f"alter vla dc={left:.6f}", f"alter vlb dc={right:.6f}", f"alter vt dc={common:.6f}",
                  "op", "print i(vla) i(vlb)",
                  f"alter vlb dc={right + STEP:.6f}", "op", "print i(vla)",
                  f"alter vlb dc={right:.6f}", f"alter vla dc={left + STEP:.6f}", "op", "print i(vlb)",
                  f"alter vla dc={left:.6f}",
                  f"noise v(nla) vla lin 1 {frequency:.6e} {frequency:.6e}", "print onoise_spectrum",
                  f"noise v(nlb) vla lin 1 {frequency:.6e} {frequency:.6e}", "print onoise_spectrum"]
        lines += sweep_command("v(nla)", "vla") + [f"wrdata pair_slow_{phase}_a.txt onoise_spectrum"]
        lines += sweep_command("v(nlb)", "vla") + [f"wrdata pair_slow_{phase}_b.txt onoise_spectrum"]
    lines += [".endc"]
    text = spice.run(folder, "pair_noise", "pair device noise over one period", lines)
    count = len(la)
    current_a = np.array(spice.values(text, "i(vla)", 2 * count))
    current_b = np.array(spice.values(text, "i(vlb)", 2 * count))
    noise = np.array(spice.values(text, "onoise_spectrum", 2 * count)) ** 2
    base_a, stepped_a = current_a[0::2], current_a[1::2]
    base_b, stepped_b = current_b[0::2], current_b[1::2]
    g_left = np.abs(stepped_a - base_a) / STEP
    g_right = np.abs(stepped_b - base_b) / STEP
    carrier = (noise[0::2], noise[1::2])

    # Slow noise as (phase, offset) tables, one for each device
    offsets, slow = None, ([], [])
    for phase in range(count):
        for side, table in zip("ab", slow):
            found, density = read_sweep(os.path.join(folder, f"pair_slow_{phase}_{side}.txt"))
            if offsets is None:
                offsets = found
            elif len(found) != len(offsets) or np.any(found != offsets):
                raise MeasureError(f"pair_slow_{phase}_{side}.txt: offsets differ from the first sweep")
            table.append(density)
    return g_left, g_right, carrier, offsets, (np.array(slow[0]), np.array(slow[1]))


def tail_density(folder, code, tail, frequency):
    """Tail current noise at twice the carrier and over the offsets, reference mirror included."""
    lines = spice.corner_preamble() + spice.code_sources(code) + [
        "vsup  vdd  0    {vdd}", "vvss  vss  0    0", "vpd   pd   0    0",
        "iiref vdd  iref 50u", "ciref iref 0    1p",
        f"vt    tail 0    dc {tail:.6f} ac 1", "ht    nt   0    vt 1",
        "xt    iref pd b3 b4 b5 tail bias vdd vss tail",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"noise v(nt) vt lin 1 {2 * frequency:.6e} {2 * frequency:.6e}", "print onoise_spectrum"]
    lines += sweep_command("v(nt)", "vt") + ["wrdata tail_slow.txt onoise_spectrum", ".endc"]
    text = spice.run(folder, "tail_noise", "tail current noise at twice the carrier and over the offsets", lines)
    carrier = spice.values(text, "onoise_spectrum", 1)[0]
    offsets, slow = read_sweep(os.path.join(folder, "tail_slow.txt"))
    return carrier ** 2, offsets, slow


def tank_density(folder, code, frequency):
    """Noise current across the tank without the pair, and the coil's inductance."""
    lines = spice.corner_preamble() + spice.macro_body(skip=("xpair",)) + spice.steady_drive()
    lines += spice.code_sources(code) + [
        "iinj lb la dc 0 ac 1",
        "xcoilref ra rb 0 vss coil", "iref_coil rb ra dc 0 ac 1",
        ".control", "set num_threads=1",
        f"noise v(la,lb) iinj lin 1 {frequency:.6e} {frequency:.6e}", "print onoise_spectrum",
        f"ac lin 1 {frequency:.6e} {frequency:.6e}",
        "let ztank = mag(v(la)-v(lb))", "let xcoil = imag(v(ra)-v(rb))",
        "print ztank xcoil", ".endc"]
    text = spice.run(folder, "tank_noise", "tank noise without the pair", lines)
    voltage = spice.values(text, "onoise_spectrum", 1)[0]
    impedance = spice.values(text, "ztank", 1)[0]
    reactance = spice.values(text, "xcoil", 1)[0]
    if reactance <= 0:
        raise MeasureError("the coil is not inductive at the carrier")
    inductance = reactance / (2 * math.pi * frequency)
    return (voltage / impedance) ** 2, inductance


# =============================================================================
# Estimate
# =============================================================================

INCLUDED = (
    "white noise of the tank (coil, bank, buffer and divider inputs) at the carrier, weighted by the ISF",
    "drain noise of each pair device at the carrier, by phase of the swing",
    "tail noise at twice the carrier, steered into the tank by the pair",
    "tail current noise at the offset through the frequency pushing df/dI_tail",
    "pair noise at the offset, weighted by the mean of its effective ISF",
)
LEFT_OUT = (
    "supply and reference-current noise (ideal bench sources)",
    "noise of the bank switches' capacitance modulation and other AM-to-PM paths",
    "buffer and divider noise beyond their small-signal load on the tank",
    "tail harmonics above twice the carrier",
)


def noise_curve(offsets, white, q_max, flicker, k_push, tail_slow):
    """Every term of the estimate at each offset, in dBc/Hz.

    white holds the white terms at OFFSET, which fall as 1/fm^2. flicker
    holds (effective ISF, density by phase and offset) for each pair
    device, and tail_slow the tail's current noise at each offset.
    """
    offsets = np.asarray(offsets, dtype=float)
    if np.any(offsets <= 0):
        raise MeasureError("offsets must be positive")
    curve = {name: level - 20 * np.log10(offsets / OFFSET) for name, level in white.items()}
    curve["pair_flicker"] = np.array([
        isf.close_in_dbc(offset, q_max, [isf.upconverted_power(gamma, density[:, index]) for gamma, density in flicker])
        for index, offset in enumerate(offsets)])
    curve["tail_pushing"] = np.array([isf.pushing_dbc(offset, k_push, density)
                                      for offset, density in zip(offsets, tail_slow)])
    curve["total"] = np.array([isf.add_dbc(*levels) for levels in zip(*curve.values())])
    return curve


def write_curve(path, offsets, curve):
    names = list(curve)
    with open(path, "w") as handle:
        handle.write(",".join(["offset_hz"] + [f"{name}_dbc" for name in names]) + "\n")
        for index, offset in enumerate(offsets):
            handle.write(",".join([f"{offset:.6e}"] + [f"{curve[name][index]:.2f}" for name in names]) + "\n")


def pushing(folder, code, nominal, drifts):
    """df/dI_tail at the code, from a second steady run with more tail current."""
    _, pushed, frequency = steady_state(folder, code, drifts, PUSH, "pushed")
    return isf.frequency_pushing((nominal[1], nominal[0]), (pushed["supply"], frequency))


def estimate(folder):
    drifts = {}
    code, time, wave, frequency = search(folder, drifts)
    grid, gamma, peak = isf.impulse_sensitivity(time, wave["vla"] - wave["vlb"], frequency)
    phases = grid[:: len(grid) // PHASES]
    gamma = gamma[:: len(grid) // PHASES]
    la = np.interp(phases, time, wave["vla"])
    lb = np.interp(phases, time, wave["vlb"])
    tail = np.interp(phases, time, wave["vtail"])

    g_left, g_right, carrier, offsets, slow = pair_tables(folder, la, lb, tail, frequency)
    share_left, share_right, share_tail = isf.pair_steering(g_left, g_right)
    s_tail, tail_offsets, tail_slow = tail_density(folder, code, float(np.mean(tail)), frequency)
    if len(tail_offsets) != len(offsets) or np.any(tail_offsets != offsets):
        raise MeasureError("the tail and pair noise sweeps have different offsets")
    at = offset_index(offsets)
    s_tail_slow = tail_slow[at]
    s_tank, inductance = tank_density(folder, code, frequency)
    k_push = pushing(folder, code, (frequency, wave["supply"]), drifts)

    capacitance = 1 / ((2 * math.pi * frequency) ** 2 * inductance)
    q_max = capacitance * peak
    white = {
        "tank": [(gamma, s_tank)],
        "pair": [(gamma * share_left, carrier[0]), (gamma * share_right, carrier[1])],
        "tail": [(gamma * share_tail, s_tail)],
    }
    terms = {name: isf.phase_noise_dbc(OFFSET, q_max, sources) for name, sources in white.items()}
    flicker = [(gamma * share_left, slow[0]), (gamma * share_right, slow[1])]
    curve = noise_curve(offsets, terms, q_max, flicker, k_push, tail_slow)
    terms["pair_flicker"] = float(curve["pair_flicker"][at])
    terms["tail_pushing"] = float(curve["tail_pushing"][at])
    total = isf.add_dbc(*terms.values())
    write_curve(os.path.join(folder, "pn_curve.csv"), offsets, curve)

    print("note: phase noise is an estimate from .noise densities and the ISF of one steady-state "
          "transient, since ngspice has no periodic noise analysis")
    for mechanism in INCLUDED:
        print(f"note: the estimate includes {mechanism}")
    for mechanism in LEFT_OUT:
        print(f"note: the estimate leaves out {mechanism}")
    print(f"pn_1mhz_dbc = {total:.2f}")
    print(f"pn_code = {code}")
    print(f"pn_f_ghz = {frequency / 1e9:.5f}")
    print(f"pn_vpk = {peak:.4f}")
    print(f"pn_c_diff_ff = {capacitance * 1e15:.1f}")
    print(f"pn_push_mhz_per_ma = {k_push / 1e9:.4f}")
    print(f"pn_tail_noise_1mhz_pa = {math.sqrt(s_tail_slow) * 1e12:.2f}")
    for tag, drift in drifts.items():
        print(f"drift_{tag}_ppm = {drift:.3g}")
    drift, tag = steady.worst_drift(drifts)
    print(f"drift_ppm = {drift:.3g}")
    whole = sum(10 ** (term / 10) for term in terms.values())
    for name, term in terms.items():
        print(f"pn_{name}_dbc = {term:.2f}")
        print(f"pn_share_{name}_pct = {100 * 10 ** (term / 10) / whole:.1f}")


def main():
    return measure.run_command(estimate)


if __name__ == "__main__":
    sys.exit(main())

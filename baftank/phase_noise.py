# =============================================================================
# phase_noise.py
# Phase-noise estimate at the code nearest 2.44 GHz
# =============================================================================

import math
import os
import sys

import numpy as np

from baftank import isf, measure, spice
from baftank.measure import MeasureError

TARGET = 2.44e9
OFFSET = 1e6
PHASES = 64
STEP = 1e-3
SETTLE = 120e-9


# =============================================================================
# Code search on the small-signal tank
# =============================================================================

def resonance(folder, codes, tag):
    """Peak of the differential tank impedance at the running operating point."""
    lines = spice.corner_preamble() + spice.macro_body() + spice.steady_drive() + spice.code_sources(codes[0])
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

def steady_state(folder, code):
    drive_path = os.path.join(spice.ROOT, "benches", "macro_drive.sp")
    with open(drive_path) as handle:
        drive = handle.read()
    if "xvco" not in drive:
        raise MeasureError(f"{drive_path}: no macro instance")
    lines = spice.corner_preamble() + spice.macro_text().splitlines()
    lines += [f".param code={code}", ".param pd_at=1"]
    lines += drive.splitlines()
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save v(xvco.la) v(xvco.lb) v(xvco.tail)", f"tran 4p {SETTLE}",
              "let vla = v(xvco.la)", "let vlb = v(xvco.lb)", "let vtail = v(xvco.tail)",
              "wrdata steady.txt vla vlb vtail", ".endc"]
    spice.run(folder, "steady", "steady oscillation for the phase-noise estimate", lines)
    time, wave = measure.read_wrdata(os.path.join(folder, "steady.txt"), ["vla", "vlb", "vtail"])
    differential = wave["vla"] - wave["vlb"]
    frequency = measure.frequency(time, differential, time[-1] - 20e-9, time[-1])
    return time, wave, frequency


def search(folder):
    """Code whose running frequency lies nearest 2.44 GHz, with its waveform.

    The small-signal peak is found for every candidate code, one transient
    gives the ratio of the running frequency to it, and the code is moved
    once by that ratio.
    """
    known = resonance(folder, [0, 16, 32, 48, 63], "coarse")
    first = interpolate_code(known)
    known.update(resonance(folder, around(first, 2), "first"))
    code = nearest_code(known)
    time, wave, frequency = steady_state(folder, code)

    scale = frequency / known[code]
    second = interpolate_code(known, TARGET / scale)
    missing = [c for c in around(second, 1) if c not in known]
    if missing:
        known.update(resonance(folder, missing, "second"))
    better = nearest_code({c: f * scale for c, f in known.items()})
    if better != code:
        code = better
        time, wave, frequency = steady_state(folder, code)
    return code, time, wave, frequency


# =============================================================================
# Noise densities from .noise
# =============================================================================

def pair_tables(folder, la, lb, tail, frequency):
    """Drain noise and transconductance of both pair devices at each phase."""
    lines = spice.corner_preamble() + [
        "vla  la   0 dc 1 ac 1", "vlb  lb   0 dc 1", "vt   tail 0 dc 0.5", "vvss vss  0 0",
        "hla  nla  0 vla 1", "hlb  nlb  0 vlb 1", "xp   la lb tail vss pair",
        ".control", "set num_threads=1"]
    for left, right, common in zip(la, lb, tail):
        lines += [f"alter vla dc={left:.6f}", f"alter vlb dc={right:.6f}", f"alter vt dc={common:.6f}",
                  "op", "print i(vla) i(vlb)",
                  f"alter vlb dc={right + STEP:.6f}", "op", "print i(vla)",
                  f"alter vlb dc={right:.6f}", f"alter vla dc={left + STEP:.6f}", "op", "print i(vlb)",
                  f"alter vla dc={left:.6f}",
                  f"noise v(nla) vla lin 1 {frequency:.6e} {frequency:.6e}", "print onoise_spectrum",
                  f"noise v(nlb) vla lin 1 {frequency:.6e} {frequency:.6e}", "print onoise_spectrum"]
    lines += [".endc"]
    text = spice.run(folder, "pair_noise", "pair device noise over one period", lines)
    count = len(la)
    current_a = np.array(spice.values(text, "i(vla)", 2 * count))
    current_b = np.array(spice.values(text, "i(vlb)", 2 * count))
    noise = np.array(spice.values(text, "onoise_spectrum", 2 * count))
    base_a, stepped_a = current_a[0::2], current_a[1::2]
    base_b, stepped_b = current_b[0::2], current_b[1::2]
    g_left = np.abs(stepped_a - base_a) / STEP
    g_right = np.abs(stepped_b - base_b) / STEP
    return g_left, g_right, noise[0::2] ** 2, noise[1::2] ** 2


def tail_density(folder, code, tail, frequency):
    lines = spice.corner_preamble() + spice.code_sources(code) + [
        "vsup  vdd  0    {vdd}", "vvss  vss  0    0", "vpd   pd   0    0",
        "iiref vdd  iref 50u", "ciref iref 0    1p",
        f"vt    tail 0    dc {tail:.6f} ac 1", "ht    nt   0    vt 1",
        "xt    iref pd b4 b5 tail vdd vss tail",
        ".control", "set num_threads=1",
        f"noise v(nt) vt lin 1 {2 * frequency:.6e} {2 * frequency:.6e}", "print onoise_spectrum", ".endc"]
    text = spice.run(folder, "tail_noise", "tail current noise at twice the carrier", lines)
    return spice.values(text, "onoise_spectrum", 1)[0] ** 2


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

def estimate(folder):
    code, time, wave, frequency = search(folder)
    grid, gamma, peak = isf.impulse_sensitivity(time, wave["vla"] - wave["vlb"], frequency)
    phases = grid[:: len(grid) // PHASES]
    gamma = gamma[:: len(grid) // PHASES]
    la = np.interp(phases, time, wave["vla"])
    lb = np.interp(phases, time, wave["vlb"])
    tail = np.interp(phases, time, wave["vtail"])

    g_left, g_right, s_left, s_right = pair_tables(folder, la, lb, tail, frequency)
    share_left, share_right, share_tail = isf.pair_steering(g_left, g_right)
    s_tail = tail_density(folder, code, float(np.mean(tail)), frequency)
    s_tank, inductance = tank_density(folder, code, frequency)

    capacitance = 1 / ((2 * math.pi * frequency) ** 2 * inductance)
    q_max = capacitance * peak
    tank_terms = [(gamma, s_tank)]
    pair_terms = [(gamma * share_left, s_left), (gamma * share_right, s_right)]
    tail_terms = [(gamma * share_tail, s_tail)]
    total = isf.phase_noise_dbc(OFFSET, q_max, tank_terms + pair_terms + tail_terms)

    def power(terms):
        return sum(float(np.mean(np.asarray(g) ** 2 * np.asarray(s))) for g, s in terms)

    parts = {"tank": power(tank_terms), "pair": power(pair_terms), "tail": power(tail_terms)}
    whole = sum(parts.values())

    print("note: phase noise is an estimate from .noise densities and the ISF of one steady-state "
          "transient, since ngspice has no periodic noise analysis")
    print(f"pn_1mhz_dbc = {total:.2f}")
    print(f"pn_code = {code}")
    print(f"pn_f_ghz = {frequency / 1e9:.5f}")
    print(f"pn_vpk = {peak:.4f}")
    print(f"pn_c_diff_ff = {capacitance * 1e15:.1f}")
    for name, value in parts.items():
        print(f"pn_share_{name}_pct = {100 * value / whole:.1f}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        print("error: SIGNOFF_DIR is not a folder", file=sys.stderr)
        return 1
    try:
        estimate(folder)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

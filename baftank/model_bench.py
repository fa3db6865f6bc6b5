# =============================================================================
# model_bench.py
# Calibrated frequency of the model from block runs
# =============================================================================

import math
import os
import sys

from baftank import measure, model_params, model_sim
from baftank.measure import MeasureError

INCLUDED = (
    "the coil's parallel-equivalent inductance, own capacitance and loss across the band",
    "each bank bit's capacitance and conductance, small signal at the tank's bias",
    "the buffer's, divider's and wiring's load under a 0.9 V sine drive",
    "the pair's capacitance in oscillation with the coil at the first and last code of each tail setting, "
    "on the tail's DC curve, with the bank's and loads' common mode, the tap decoupling and the bond wire",
    "the loads' and bank's large-signal capacitance at each of those codes' amplitude",
)
LEFT_OUT = (
    "the bank's and loads' response to the tank's harmonics",
    "the tail's impedance at twice the carrier other than its capacitor (the tail is its DC curve)",
    "the loads' and bank's capacitance against frequency",
)


# Phase scan
# Eight phases show both values of every count whose rarer value holds for at
# least an eighth of a div4 period. A count that shows one value lies within
# 0.125 count (0.125 MHz) of an integer, less than the 0.13 MHz between
# neighbouring fine placements.
PHASES   = tuple(round(step / 8, 4) for step in range(8))
NEAR_MHZ = 1.0


def worst(calibrations):
    """Largest error magnitude in MHz and its case."""
    if not calibrations:
        raise MeasureError("no calibrations")
    name = max(calibrations, key=lambda key: abs(calibrations[key][1]))
    return abs(calibrations[name][1]), name


def near_worst(calibrations, margin=NEAR_MHZ):
    """Cases whose error magnitude comes within margin of the worst, in their order."""
    if not calibrations:
        raise MeasureError("no calibrations to choose from")
    errors = {}
    for key, result in calibrations.items():
        try:
            errors[key] = abs(float(result[1]))
        except (TypeError, ValueError, IndexError):
            raise MeasureError(f"calibration {key!r} has no error: {result!r}")
        if not math.isfinite(errors[key]):
            raise MeasureError(f"calibration {key!r} has error {result[1]!r}")
    largest = max(errors.values())
    return [key for key, error in errors.items() if error >= largest - margin]


def other_code(placement, result):
    """Error magnitude at the other code of the placement's step, or None where it cannot be told.

    The target sits at fraction of the step from low to low + 1 in
    frequency, so one code's error gives the step and the other's.
    """
    _, low, fraction = placement
    code, error = result[0], abs(result[1])
    if low < 0 or not 0 < fraction < 1:
        return None
    if code == low:
        return error * (1 - fraction) / fraction
    if code == low + 1:
        return error * fraction / (1 - fraction)
    return None


def to_scan(placements, first, margin=NEAR_MHZ):
    """Placements within margin of the worst first calibration that a start phase could take beyond it.

    A start phase moves each count by at most one, which can only move the
    search to the other code of the placement's step, so a placement whose
    other code is no farther than the worst is left out. The model's own
    band has no placed step and is kept whenever it is near the worst.
    """
    missing = [name for name, _, _ in placements if name not in first]
    if missing:
        raise MeasureError(f"no first calibration of {', '.join(missing)}")
    near = set(near_worst(first, margin))
    largest, _ = worst(first)
    found = []
    for placement in placements:
        if placement[0] not in near:
            continue
        other = other_code(placement, first[placement[0]])
        if other is None or other > largest:
            found.append(placement)
    return found


def bench(folder):
    model_params.extract(folder)
    params = os.path.join(folder, "model.params")
    rows = model_sim.code_table(folder, params)
    frequencies = {code: row[0] for code, row in rows.items()}
    steps = model_sim.boundary_steps(frequencies)
    placements = [model_sim.OWN] + model_sim.placements(frequencies)
    calibrations = model_sim.calibrate(folder, params, placements)

    # Phase scan near the worst
    first = {name: calibrations[(name, 0.0)] for name, _, _ in placements}
    near = near_worst(first)
    scanned = to_scan(placements, first)
    if scanned:
        calibrations.update(model_sim.calibrate(folder, params, scanned, PHASES[1:], "model_cal_phases"))

    for mechanism in INCLUDED:
        print(f"note: the model includes {mechanism}")
    for mechanism in LEFT_OUT:
        print(f"note: the model leaves out {mechanism}")
    print(f"model_f0_ghz = {rows[0][0] / 1e9:.5f}")
    print(f"model_f63_ghz = {rows[63][0] / 1e9:.5f}")
    for code, size in steps.items():
        print(f"model_step_{code}_{code + 1}_lsb = {size:.4f}")
    ordinary = sorted({low for _, low, _ in placements[1:]} - set(model_sim.TRIMMED))
    print(f"note: the target is also placed inside the largest ordinary steps, from code "
          f"{', '.join(str(low) for low in ordinary)}")
    print(f"model_placements = {len(placements)}")
    for name, (code, error, _) in first.items():
        print(f"cal_{name}_code = {code}")
        print(f"cal_{name}_mhz = {error:.4f}")

    names = [name for name, _, _ in scanned]
    print(f"note: pd is also released {', '.join(f'{phase:g}' for phase in PHASES[1:])} of a div4 period "
          f"after the ref_clk edge, which moves the start of every count against div4, at the placements "
          f"within {NEAR_MHZ:g} MHz of the worst whose other code is farther than the worst: "
          f"{', '.join(names) or 'none'}")
    left = [name for name in near if name not in names]
    if left:
        print(f"note: left at phase 0, within {NEAR_MHZ:g} MHz of the worst but with the other code "
              f"no farther: {', '.join(left)}")
    print(f"model_phases = {len(PHASES)}")
    print(f"model_phase_runs = {len(scanned) * (len(PHASES) - 1)}")
    for name in names:
        error, phase = worst({phase: calibrations[(name, phase)] for phase in PHASES})
        print(f"cal_{name}_phased_mhz = {calibrations[(name, phase)][1]:.4f}")
        print(f"cal_{name}_phase = {phase:.4f}")

    error, (name, phase) = worst(calibrations)
    code, signed, delay = calibrations[(name, phase)]
    print(f"cal_err_mhz = {error:.4f}")
    print(f"note: the worst calibration is {name} at phase {phase:g} (pd released {delay:.0f} ps "
          f"after the ref_clk edge), which ends at code {code} {signed:+.4f} MHz from 2.44 GHz")


def main():
    return measure.run_command(bench)


if __name__ == "__main__":
    sys.exit(main())

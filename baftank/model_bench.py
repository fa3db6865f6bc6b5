# =============================================================================
# model_bench.py
# Calibrated frequency of the model from block runs
# =============================================================================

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


def worst(calibrations):
    """Largest error magnitude in MHz and its case."""
    if not calibrations:
        raise MeasureError("no calibrations")
    name = max(calibrations, key=lambda key: abs(calibrations[key][1]))
    return abs(calibrations[name][1]), name


def bench(folder):
    model_params.extract(folder)
    params = os.path.join(folder, "model.params")
    rows = model_sim.code_table(folder, params)
    frequencies = {code: row[0] for code, row in rows.items()}
    steps = model_sim.boundary_steps(frequencies)
    placements = model_sim.placements(frequencies)
    calibrations = model_sim.calibrate(folder, params, placements)
    for mechanism in INCLUDED:
        print(f"note: the model includes {mechanism}")
    for mechanism in LEFT_OUT:
        print(f"note: the model leaves out {mechanism}")
    print(f"model_f0_ghz = {rows[0][0] / 1e9:.5f}")
    print(f"model_f63_ghz = {rows[63][0] / 1e9:.5f}")
    for code, size in steps.items():
        print(f"model_step_{code}_{code + 1}_lsb = {size:.4f}")
    ordinary = sorted({low for _, low, _ in placements} - set(model_sim.TRIMMED))
    print(f"note: the target is also placed inside the largest ordinary steps, from code "
          f"{', '.join(str(low) for low in ordinary)}")
    print(f"model_placements = {len(calibrations)}")
    for name, (code, error) in calibrations.items():
        print(f"cal_{name}_code = {code}")
        print(f"cal_{name}_mhz = {error:.4f}")
    error, name = worst(calibrations)
    print(f"cal_err_mhz = {error:.4f}")
    code = calibrations[name][0]
    print(f"note: the worst calibration is {name}, which ends at code {code} "
          f"{calibrations[name][1]:+.4f} MHz from 2.44 GHz")


def main():
    return measure.run_command(bench)


if __name__ == "__main__":
    sys.exit(main())

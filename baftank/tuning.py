# =============================================================================
# tuning.py
# Steady figures of the whole macro across the codes
# =============================================================================

import os
import sys

from baftank import measure, model_params, model_sim, steady
from baftank.post import PROBES, device_voltages, report, supply

ENDS = (0, 63)
BOUNDARIES = model_sim.BOUNDARIES
CODES = (ENDS[0],) + model_sim.STEP_CODES + (ENDS[1],)

TRACES = {
    "vd":   "v(xvco.la) - v(xvco.lb)",
    "vlo":  "v(lo_p) - v(lo_n)",
    "vdiv": "v(div4)",
    **PROBES,
}

# =============================================================================
# Figures of one code
# =============================================================================

def code_figures(time, wave, vdd):
    """Tank, LO, divider and stress figures over the settled windows."""
    found = steady.tank_figures(time, wave["vd"])
    start, stop = time[-1] - 2 * steady.WINDOW, time[-1]
    f_lo = measure.frequency(time, wave["vlo"], start, stop)
    f_div = measure.frequency(time, wave["vdiv"], start, stop, level=vdd / 2)
    found["lo_div_ratio"] = f_lo / f_div
    found["lo_swing"] = measure.settled_amplitude(time, wave["vlo"], time[-1] - steady.WINDOW, stop)
    settled = measure.window(time, start, stop)
    device, worst = measure.worst_voltage(
        {name: values[settled] for name, values in device_voltages(wave, vdd).items()})
    found["stress"], found["stressed"] = worst, device
    return found


def print_code(code, found, prefix):
    report(f"f_code{code}_ghz", found["frequency"] / 1e9, digits=7)
    report(f"drift_code{code}_ppm", found["drift_ppm"], digits=3)
    report(f"amplitude_drift_code{code}_pct", found["amplitude_drift_pct"], digits=3)
    report(f"{prefix}amplitude_vpk", found["amplitude"])
    report(f"{prefix}vmax_device_v", found["stress"])
    print(f"note: code {code}, the highest device voltage is {found['stressed']}")
    if code in ENDS:
        report("lo_div_ratio", found["lo_div_ratio"])
        report("lo_swing_vpk", found["lo_swing"])


# =============================================================================
# Bench
# =============================================================================

def model_steps(folder):
    """The model's steps at the tail boundaries, from its own block runs at this corner."""
    model_params.extract(folder, log=lambda line: None)
    sizes = model_sim.step_sizes(folder, os.path.join(folder, "model.params"))
    return {code: size - 1 for code, size in sizes.items()}


def bench(folder):
    vdd = supply()
    runs = steady.run(folder, CODES, "tuning", TRACES)
    print(f"note: each code runs {steady.RUN * 1e9:.0f} ns from a running operating point and a charge kick; "
          f"figures come from the last {2 * steady.WINDOW * 1e9:.0f} ns, frequency and amplitude from the last "
          f"{steady.WINDOW * 1e9:.0f} ns, drift against the {steady.WINDOW * 1e9:.0f} ns before")
    found = {}
    for code in CODES:
        time, wave = runs[code]
        found[code] = code_figures(time, wave, vdd)
        print_code(code, found[code], "" if code in ENDS else "boundary_")
    drift, code = steady.worst_drift({code: found[code]["drift_ppm"] for code in CODES})
    report("drift_ppm", drift, digits=3)
    print(f"note: the largest frequency drift is at code {code}")

    # Steps beside the tail steps, macro against model
    frequencies = {code: found[code]["frequency"] for code in CODES[1:-1]}
    errors = measure.step_errors(frequencies, BOUNDARIES)
    model = model_steps(folder)
    differences = {}
    for code in BOUNDARIES:
        report(f"step_{code}_{code + 1}_mhz", (frequencies[code] - frequencies[code + 1]) / 1e6)
        report(f"step_error_{code}_{code + 1}_lsb", errors[code])
        report(f"model_step_error_{code}_{code + 1}_lsb", model[code])
        differences[code] = model[code] - errors[code]
    report("step_error_lsb", max(abs(error) for error in errors.values()))
    worst = max(differences, key=lambda code: abs(differences[code]))
    report("model_step_diff_lsb", abs(differences[worst]), digits=3)
    print(f"note: model and macro steps differ most at {worst}/{worst + 1}")


def main():
    return measure.run_command(bench)


if __name__ == "__main__":
    sys.exit(main())

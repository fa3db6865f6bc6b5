# =============================================================================
# model_sim.py
# Icarus runs of the real-number model
# =============================================================================

import os
import re
import subprocess

from baftank import logic_sim, measure
from baftank.measure import MeasureError
from baftank.spice import NUMBER, ROOT

MODEL = os.path.join(ROOT, "model", "baftank.sv")
CODES_BENCH = os.path.join(ROOT, "benches", "model_codes.sv")


def simulate(folder, name, sources, params, plusargs=()):
    """Compile with iverilog and run vvp; return the log text."""
    for path in list(sources) + [params]:
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: missing")
    binary = os.path.abspath(os.path.join(folder, f"{name}.vvp"))
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as output:
        compiled = subprocess.run(["iverilog", "-g2012", "-o", binary] + list(sources),
                                  stdout=output, stderr=subprocess.STDOUT, check=False)
        if compiled.returncode != 0:
            raise MeasureError(f"{log}: iverilog exited with {compiled.returncode}")
        ran = subprocess.run(["vvp", "-n", binary, f"+model_params={os.path.abspath(params)}"] + list(plusargs),
                             cwd=folder,
                             stdout=output, stderr=subprocess.STDOUT, check=False)
    with open(log) as handle:
        text = handle.read()
    if ran.returncode != 0 or "model error" in text or "FATAL" in text:
        raise MeasureError(f"{log}: the model run failed")
    return text


def parse_codes(text):
    """Frequency and amplitude of every code from the model_codes log."""
    rows = {}
    for line in text.splitlines():
        if not line.startswith("code "):
            continue
        match = re.fullmatch(rf"code (\d+) f_hz ({NUMBER}) amplitude_v ({NUMBER})", line.strip())
        if not match:
            raise MeasureError(f"unreadable model line {line.strip()!r}")
        rows[int(match.group(1))] = (float(match.group(2)), float(match.group(3)))
    if sorted(rows) != list(range(64)):
        raise MeasureError(f"the model printed {len(rows)} of 64 codes")
    return rows


def code_table(folder, params):
    """Run the model at every code, write frequency.csv and return the rows."""
    text = simulate(folder, "model_codes", [MODEL, CODES_BENCH], params)
    rows = parse_codes(text)
    with open(os.path.join(folder, "frequency.csv"), "w") as handle:
        handle.write("code,f_hz,amplitude_v\n")
        for code in range(64):
            handle.write(f"{code},{rows[code][0]:.9e},{rows[code][1]:.5f}\n")
    return rows


def frequencies(folder, params, codes):
    rows = code_table(folder, params)
    return {code: rows[code][0] for code in codes}


# =============================================================================
# Steps at the tail boundaries
# =============================================================================

BOUNDARIES = (7, 15, 31, 47)
STEP_CODES = (7, 8, 15, 16, 31, 32, 47, 48)


def boundary_steps(frequencies):
    """Steps 7/8, 15/16, 31/32 and 47/48 in LSB, from the frequencies at STEP_CODES.

    A step is measured as measure.step_errors measures the macro's, in 1/f^2
    against the mean step from code 7 to code 48, and given as its size, so
    an exact LSB is 1.
    """
    missing = [code for code in STEP_CODES if code not in frequencies]
    if missing:
        raise MeasureError(f"no frequency at code {', '.join(str(code) for code in missing)}")
    errors = measure.step_errors({code: frequencies[code] for code in STEP_CODES}, BOUNDARIES)
    return {code: 1 + error for code, error in errors.items()}


def step_sizes(folder, params):
    """The model's boundary steps in LSB, from one code-table run in folder."""
    return boundary_steps(frequencies(folder, params, STEP_CODES))


# =============================================================================
# Calibration by the band-select logic
# =============================================================================

CAL_BENCH = os.path.join(ROOT, "benches", "model_cal.sv")
OWN       = ("own", -1, 0.0)

# Targets are placed inside the steps that carry the bank's trims, and inside
# the largest ordinary steps, where the count's one-count error decides
# between two codes near the middle of the step.
TRIMMED = (15, 31, 47)
ORDINARY = 4
COARSE = (0.1, 0.3, 0.5, 0.7, 0.9)
FINE = tuple(round(0.40 + 0.02 * step, 2) for step in range(11))


def largest_steps(frequencies, count=ORDINARY):
    """Lower codes of the largest steps in 1/f^2, one per tail setting, leaving out the tail boundaries.

    Within a setting the model's steps of one bit are equal, and targets
    placed in them meet much the same counts, so each pick comes from
    another setting.
    """
    if sorted(frequencies) != list(range(64)):
        raise MeasureError(f"the code table has {len(frequencies)} of 64 codes")
    inverse = {code: frequencies[code] ** -2 for code in frequencies}
    ordinary = [code for code in range(63) if code % 8 != 7]
    found = []
    for code in sorted(ordinary, key=lambda code: inverse[code + 1] - inverse[code], reverse=True):
        if all(code >> 3 != other >> 3 for other in found):
            found.append(code)
    return found[:count]


def placements(frequencies, count=ORDINARY):
    """Name, lower code and fraction of every target placement."""
    found = [(f"step{low}_{round(100 * fraction):02d}", low, fraction)
             for low in TRIMMED for fraction in COARSE]
    for low in largest_steps(frequencies, count):
        found += [(f"step{low}_{round(100 * fraction):02d}", low, fraction)
                  for fraction in sorted(set(COARSE) | set(FINE))]
    return found


def logic_sources():
    try:
        return [str(path) for path in logic_sim.logic_files()]
    except logic_sim.SimError as error:
        raise MeasureError(str(error)) from error


def parse_calibrations(text, expected):
    """Final code, error in MHz and release delay in ps of every calibration in the model_cal log.

    Keys are (name, phase), and every key in expected must be there once.
    """
    found = {}
    for line in text.splitlines():
        if not line.startswith("calibration "):
            continue
        match = re.fullmatch(rf"calibration (\S+) phase ({NUMBER}) delay_ps ({NUMBER}) code (\d+) "
                             rf"f_hz ({NUMBER}) error_mhz ({NUMBER}) cycles (\d+)", line.strip())
        if not match:
            raise MeasureError(f"calibration did not finish or is unreadable: {line.strip()!r}")
        key = (match.group(1), round(float(match.group(2)), 4))
        if key in found:
            raise MeasureError(f"calibration {key[0]} at phase {key[1]} printed twice")
        found[key] = (int(match.group(4)), float(match.group(6)), float(match.group(3)))
    wanted = {(name, round(phase, 4)) for name, phase in expected}
    if set(found) != wanted or "calibrations done" not in text:
        raise MeasureError(f"{len(wanted & set(found))} of {len(wanted)} calibrations finished")
    return found


def calibrate(folder, params, where, phases=(0.0,), run="model_cal"):
    """Calibrations with the target at each placement, each started at every phase.

    A placement is (name, low, fraction), and a low of -1 keeps the model's
    own band. The phase delays pd's release in div4 periods.
    """
    path = os.path.abspath(os.path.join(folder, f"{run}.placements"))
    expected = []
    with open(path, "w") as handle:
        for name, low, fraction in where:
            for phase in phases:
                handle.write(f"{name} {low} {fraction:.4f} {phase:.4f}\n")
                expected.append((name, phase))
    text = simulate(folder, run, [CAL_BENCH, MODEL] + logic_sources(), params, [f"+placements={path}"])
    return parse_calibrations(text, expected)

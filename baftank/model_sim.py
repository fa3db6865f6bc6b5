# =============================================================================
# model_sim.py
# Icarus runs of the real-number model
# =============================================================================

import os
import re
import subprocess

from baftank import logic_sim
from baftank.measure import MeasureError
from baftank.spice import NUMBER, ROOT

MODEL = os.path.join(ROOT, "model", "baftank.sv")
CODES_BENCH = os.path.join(ROOT, "benches", "model_codes.sv")


def simulate(folder, name, sources, params, plusargs=()):
    """Compile with iverilog and run vvp; return the log text."""
    for path in list(sources) + [params]:
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: missing")
    binary = os.path.join(folder, f"{name}.vvp")
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as output:
        compiled = subprocess.run(["iverilog", "-g2012", "-o", binary] + list(sources),
                                  stdout=output, stderr=subprocess.STDOUT, check=False)
        if compiled.returncode != 0:
            raise MeasureError(f"{log}: iverilog exited with {compiled.returncode}")
        ran = subprocess.run(["vvp", "-n", binary, f"+model_params={params}"] + list(plusargs), cwd=folder,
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
            handle.write(f"{code},{rows[code][0]:.6e},{rows[code][1]:.5f}\n")
    return rows


def frequencies(folder, params, codes):
    rows = code_table(folder, params)
    return {code: rows[code][0] for code in codes}


# =============================================================================
# Calibration by the band-select logic
# =============================================================================

CAL_BENCH = os.path.join(ROOT, "benches", "model_cal.sv")
CALIBRATIONS = 16


def logic_sources():
    try:
        return [str(path) for path in logic_sim.logic_files()]
    except logic_sim.SimError as error:
        raise MeasureError(str(error)) from error


def parse_calibrations(text, expected=CALIBRATIONS):
    """Final code and error of every calibration in the model_cal log."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("calibration "):
            continue
        match = re.fullmatch(rf"calibration (\S+) code (\d+) f_hz ({NUMBER}) error_mhz ({NUMBER}) cycles (\d+)",
                             line.strip())
        if not match:
            raise MeasureError(f"calibration did not finish or is unreadable: {line.strip()!r}")
        found[match.group(1)] = (int(match.group(2)), float(match.group(4)))
    if len(found) != expected or "calibrations done" not in text:
        raise MeasureError(f"{len(found)} of {expected} calibrations finished")
    return found


def calibrate(folder, params):
    text = simulate(folder, "model_cal", [CAL_BENCH, MODEL] + logic_sources(), params)
    return parse_calibrations(text)

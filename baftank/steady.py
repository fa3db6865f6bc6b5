# =============================================================================
# steady.py
# Steady runs of the whole macro from a running start
# =============================================================================

import os
import re

from baftank import measure, spice
from baftank.measure import MeasureError

DRIVE = os.path.join(spice.ROOT, "benches", "macro_drive.sp")

# The operating point is taken with pd released and the reference on, so the
# bias rail, the tail capacitor and the bank's switch nodes start settled. A
# charge kick then puts the tank near its final swing. From a release, the
# same figures were still drifting after 160 ns at ss_hot.
RUN = 16e-9
WINDOW = 4e-9
KICK_AT = 10e-12
SWING = 0.9

# Tank capacitance against code, for the kick only (2.62 and 2.23 GHz at
# codes 0 and 63 on 4.17 nH at tt)
C_CODE0 = 0.88e-12
C_STEP = 5.5e-15


def kick_charge(code):
    return SWING * (C_CODE0 + code * C_STEP)


# =============================================================================
# Deck
# =============================================================================

def drive_lines():
    with open(DRIVE) as handle:
        lines = handle.read().splitlines()
    if not any(line.split()[:1] == ["xvco"] for line in lines):
        raise MeasureError(f"{DRIVE}: no macro instance")
    return lines


def drive_params(code, pd_at=1):
    """Parameters of macro_drive.sp for a running start at a code, kicked, with pd asserted at pd_at."""
    return [f".param code={code}", ".param held=0", ".param release=100p", f".param pd_at={pd_at:.3e}",
            f".param kick_at={KICK_AT:.3e}", f".param kickq={kick_charge(code):.6e}"]


def probes(traces):
    """The node voltages and source currents that the trace expressions read, each once."""
    found = [probe for expression in traces.values() for probe in re.findall(r"\b[vi]\([^()]*\)", expression)]
    if not found:
        raise MeasureError("the traces read no voltage or current")
    return list(dict.fromkeys(found))


def deck(codes, tag, traces, extra=(), run=RUN, step=spice.STEP):
    """Deck lines that run the macro at each code and write tag_CODE.txt.

    traces maps each written column to its expression.
    """
    if not codes:
        raise MeasureError("no codes to run")
    lines = spice.corner_preamble() + spice.macro_text().splitlines()
    lines += drive_params(codes[0])
    lines += drive_lines() + list(extra)
    # The running operating point failed at ss_cold (codes 17 and 63) through
    # gmin and source stepping, and the transient operating point then ran
    # the oscillator. A 1 Tohm shunt on every node, about 2 nA in all, lets
    # Newton converge directly.
    lines += [".option rshunt=1e12", ".nodeset v(div4)=0"]

    # KLU as a netlist option, since each reset drops one set in .control
    lines += [".options klu"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(probes(traces))]
    for code in codes:
        lines += [f"alterparam code={code}", f"alterparam kickq={kick_charge(code):.6e}", "reset"]
        lines += spice.transient(run, step)
        lines += [f"let {name} = {expression}" for name, expression in traces.items()]
        lines += [f"wrdata {tag}_{code}.txt " + " ".join(traces)]
    return lines + [".endc"]


def run(folder, codes, tag, traces, extra=(), title="steady oscillation of the whole macro", run=RUN,
        step=spice.STEP):
    """Run the deck and return each code's waveforms as (time, columns)."""
    spice.run(folder, tag, title, deck(codes, tag, traces, extra, run, step))
    found = {}
    for code in codes:
        found[code] = measure.read_wrdata(os.path.join(folder, f"{tag}_{code}.txt"), list(traces))
    return found


# =============================================================================
# Figures
# =============================================================================

def tank_figures(time, differential):
    """Frequency, drift and amplitude of the tank in the last windows of a run."""
    frequency, drift = measure.settled_frequency(time, differential, time[-1], WINDOW)
    amplitude = measure.settled_amplitude(time, differential, time[-1] - WINDOW, time[-1])
    earlier = measure.settled_amplitude(time, differential, time[-1] - 2 * WINDOW, time[-1] - WINDOW)
    return {"frequency": frequency, "drift_ppm": drift, "amplitude": amplitude,
            "amplitude_drift_pct": 100 * (amplitude / earlier - 1)}


def tank(folder, codes, tag, step=spice.STEP):
    """Tank figures of steady runs at each code, the tank's voltages alone saved."""
    runs = run(folder, codes, tag, {"vd": "v(xvco.la) - v(xvco.lb)"}, step=step)
    return {code: tank_figures(time, wave["vd"]) for code, (time, wave) in runs.items()}


def worst_drift(drifts):
    """Largest drift magnitude in ppm and its key."""
    if not drifts:
        raise MeasureError("no drift figures")
    key = max(drifts, key=lambda name: abs(drifts[name]))
    return abs(drifts[key]), key

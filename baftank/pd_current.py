# =============================================================================
# pd_current.py
# Power-down current of the macro and its logic
# =============================================================================

import os
import sys

import numpy as np

from baftank import logic_state, measure, spice, steady
from baftank.measure import MeasureError

CODE = 63
REF_PERIOD = 31.25e-9
WINDOW_PERIODS = 4
SHIFT_STEPS = 8
SETTLED_NA = 2.0
CHARGE_TOLERANCE = 1e-18

# Macro deck: running from a charge kick, then power-down until the window
RUNNING = 10e-9
RUNNING_VPK = 0.3
MACRO_SETTLE = 6 * REF_PERIOD
MACRO_STEP = 20e-12

# Logic deck: the search block's ground rising with the clock stopped, then
# the clock
QUIET = 6e-6
QUIET_DRIFT = 1e-6
LOGIC_SETTLE = REF_PERIOD
LOGIC_STEP = 5e-9

# Output stage of the flip-flops and inverter that drive the code (1.12 um
# PMOS), 1.3 kohm at ff_hot and 1.7 kohm at tt
CODE_DRIVER = 1.3e3

# Bit inverters of the bank and tail behind each code pin, with wire
CODE_LOAD = 15e-15

# Divider's output inverter holding div4 low (1.5 um NMOS)
DIV4_DRIVER = 500

LOGIC = os.path.join(spice.ROOT, "build", "logic")
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


# =============================================================================
# Logic netlists
# =============================================================================

def logic_file(name):
    path = os.path.join(LOGIC, name)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing, run make logic")
    return path


def instance_line(path, instance, connections):
    """An instance of a block's netlist with its ports in the netlist's own order."""
    try:
        top, block = logic_state.only_subcircuit(path)
    except logic_state.StateError as error:
        raise MeasureError(str(error))

    # ngspice reads a word that starts with $ or ; as a comment
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.startswith("*") and any(word[0] in "$;" for word in line.split()[1:]):
                raise MeasureError(f"{path}:{number}: a name that ngspice reads as a comment")

    unknown = sorted(set(connections) - set(block["ports"]))
    unconnected = [port for port in block["ports"] if port not in connections]
    if unknown or unconnected:
        raise MeasureError(f"{path}: {top} has ports {' '.join(block['ports'])}; "
                           f"not in the deck: {' '.join(unconnected) or 'none'}; "
                           f"not in the block: {' '.join(unknown) or 'none'}")
    return f"{instance} {' '.join(connections[port] for port in block['ports'])} {top}"


def code_ports():
    return {f"code[{bit}]": f"b{bit}" for bit in range(6)}


def value_ports():
    return {f"value[{bit}]": f"value{bit}" for bit in range(6)}


# =============================================================================
# Decks
# =============================================================================

def integrators(counted):
    """Charge delivered by each group of sources, integrated by ngspice itself.

    ngspice integrates every capacitor with the same method, so the charge on
    a 1 pF integrator holds exactly what the circuit's nodes received. A
    trapezoid through the saved current samples is off by several nA, because
    the clock edges' spikes fall between them.
    """
    lines, columns = [], {}
    for column, sources in counted.items():
        node = f"n{column}"
        for index, (source, sign) in enumerate(sources):
            lines.append(f"f{column}{index} 0 {node} {source} {sign:+d}")
        lines += [f"c{column} {node} 0 1p", f".ic v({node})=0"]
        columns[column] = f"v({node}) * 1p"
    return lines, columns


def control(name, saves, stop, largest, columns, before=()):
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *before,
             f"save {' '.join(saves)}", f"tran 4p {stop:.6e} 0 {largest:.3e}"]
    lines += [f"let {column} = {expression}" for column, expression in columns.items()]
    lines += [f"wrdata {name}.txt {' '.join(columns)}", ".endc"]
    return lines


def simulate(folder, name, title, lines):
    # A failed operating point becomes a transient one in ngspice, which
    # leaves latches anywhere between their states
    log = spice.run(folder, name, title, lines)
    if "Transient op started" in log:
        raise MeasureError(f"{name}: the operating point did not converge")
    return log


def macro_deck(folder):
    """The analog macro, running at code 63 and then in power-down."""
    stop = RUNNING + MACRO_SETTLE + (WINDOW_PERIODS + 1) * REF_PERIOD
    lines = spice.corner_preamble() + spice.macro_text().splitlines()
    lines += steady.drive_params(CODE, pd_at=RUNNING)
    lines += steady.drive_lines()
    counting, columns = integrators({
        "q_supply": [("vsup", -1)],
        "q_iref":   [("viref", 1)],
        "q_pd":     [("vpd", -1)],
        "q_code":   [(f"vb{bit}", -1) for bit in range(6)],
    })
    lines += counting
    columns["q_div4_load"] = "-@cdiv[capacitance] * v(div4)"
    columns["vd"] = "v(xvco.la) - v(xvco.lb)"
    saves = [f"v(n{column})" for column in columns if column.startswith("q_") and column != "q_div4_load"]
    saves += ["v(div4)", "v(xvco.la)", "v(xvco.lb)"]
    drivers = [f"alter rb{bit} = {CODE_DRIVER:g}" for bit in range(6)]
    lines += control("macro", saves, stop, MACRO_STEP, columns, drivers)
    simulate(folder, "macro", f"power-down current of the macro at code {CODE}", lines)
    return measure.read_wrdata(os.path.join(folder, "macro.txt"), list(columns))


def logic_deck(folder):
    """Both logic blocks in power-down, the hold block holding code 63."""
    kit = spice.required("PDK_ROOT")
    search = logic_file("bandsel_search.spice")
    hold = logic_file("bandsel_hold.spice")
    state = logic_file("bandsel_hold_state.spice")
    stop = QUIET + LOGIC_SETTLE + (WINDOW_PERIODS + 1) * REF_PERIOD
    hold_ports = {"rst_n": "rst_n", "ref_clk": "ref_clk", "pd": "pd", "begin_search": "begin_search",
                  "load": "load", "finish": "finish", "ref_gated": "ref_gated", "awake": "awake",
                  "busy": "busy", "cal_done": "cal_done", "VDD": "vdd", "VSS": "0",
                  **value_ports(), **code_ports()}
    search_ports = {"ref_gated": "ref_gated", "div4": "div4", "pd": "pd", "cal_start": "cal_start",
                    "awake": "awake", "busy": "busy", "begin_search": "begin_search", "load": "load",
                    "finish": "finish", "VDD": "vdd", "VSS": "vgnd", **value_ports(), **code_ports()}
    period = REF_PERIOD
    lines = spice.corner_preamble()
    lines += [f".include {os.path.join(kit, KIT_CELLS)}", f".include {search}", f".include {hold}",
              f".include {state}", f".include {os.path.join(spice.ROOT, 'circuits', 'logic_switch.sp')}"]
    lines += [
        instance_line(hold, "xhold", hold_ports),
        instance_line(search, "xsearch", search_ports),
        "xswitch pd      vgnd   vdd    0  logic_switch",
        "vlogic  vdd     0      {vdd}",

        "* Radio side: pd asserted, reset released, no calibration request",
        "vpd     pdsrc   0      {vdd}",
        "rpd     pdsrc   pd     500",
        "vrst    rstsrc  0      {vdd}",
        "rrst    rstsrc  rst_n  500",
        "vcal    calsrc  0      0",
        "rcal    calsrc  cal_start 500",
        f"vref    refsrc  0      pulse(0 {{vdd}} {QUIET:.4e} 100p 100p {period / 2 - 100e-12:.4e} {period:.4e})",
        "rref    refsrc  ref_clk 200",
        "cdone   cal_done 0     20f",

        "* Macro side: div4 held low, and the code pins' load",
        "vdiv    divsrc  0      0",
        f"rdiv    divsrc  div4   {DIV4_DRIVER:g}",
    ]
    lines += [f"cb{bit}     b{bit}      0      {CODE_LOAD:.3e}" for bit in range(6)]

    # The search block's ground starts at vss, as the footer leaves it when pd
    # is asserted, and rises for about 5 us until the footer's leakage
    # balances the block's. An operating point with the footer already open
    # settles 6 nA lower at ff_hot, in a state that the block never reaches
    # from running. The clock starts once the ground has settled.
    lines += [".ic v(vgnd)=0"]
    counting, columns = integrators({
        "q_supply":    [("vlogic", -1)],
        "q_pd":        [("vpd", -1)],
        "q_ref_clk":   [("vref", -1)],
        "q_rst_n":     [("vrst", -1)],
        "q_cal_start": [("vcal", -1)],
        "q_div4":      [("vdiv", -1)],
    })
    lines += counting
    columns["q_code_load"] = " ".join(f"-@cb{bit}[capacitance] * v(b{bit})" for bit in range(6))
    columns.update({"v_busy": "v(busy)", "v_cal_done": "v(cal_done)", "vgnd": "v(vgnd)"})
    columns.update({f"v_b{bit}": f"v(b{bit})" for bit in range(6)})
    saves = [f"v(n{column})" for column in columns if column.startswith("q_") and column != "q_code_load"]
    saves += ["v(busy)", "v(cal_done)", "v(vgnd)"] + [f"v(b{bit})" for bit in range(6)]
    # The default chgtol of 10 fC lets the step control pass over the clock
    # edges' charge, 14 fC a period, which moved the logic's current by 13 nA
    # between reltol 1e-4 and 1e-5. At 1e-18 C the two agree within 0.5 nA.
    lines += [f".option chgtol={CHARGE_TOLERANCE:g}"]
    lines += control("logic", saves, stop, LOGIC_STEP, columns)
    simulate(folder, "logic", "power-down leakage of the band-select logic", lines)
    return measure.read_wrdata(os.path.join(folder, "logic.txt"), list(columns))


# =============================================================================
# Figures
# =============================================================================

def charges(wave):
    return {name: values for name, values in wave.items() if name.startswith("q_")}


def held_code(wave, vdd):
    """Code, busy and cal_done at the end of the logic run, as logic levels."""
    levels = {}
    for name, values in wave.items():
        if name.startswith("v_"):
            level = values[-1] / vdd
            if 0.1 < level < 0.9:
                raise MeasureError(f"{name[2:]} is at {values[-1]:.3f} V, not a logic level")
            levels[name[2:]] = int(level > 0.5)
    code = sum(levels[f"b{bit}"] << bit for bit in range(6))
    return code, levels["busy"], levels["cal_done"]


def oscillated(time, vd, before):
    start = before - 10e-9
    mask = (time >= start) & (time <= before)
    if mask.sum() < 10:
        raise MeasureError("too few samples before power-down to see the tank run")
    return float(np.max(np.abs(vd[mask])))


def quiet_drift(time, charge, end, span=QUIET_DRIFT):
    """Change of the mean current over span up to end, from two windows a quarter of span long."""
    late = measure.charge_mean(time, charge, end - span / 4, end)
    early = measure.charge_mean(time, charge, end - span - span / 4, end - span)
    return late - early


def summary(decks):
    """Figures of every source's current, summed over the decks, in amperes.

    Each deck's record ends where its window ends, so period k of one deck is
    added to period k of the other.
    """
    figures, periods, shifted = {}, np.zeros(3), np.zeros(SHIFT_STEPS + 1)
    for deck, (time, wave) in decks.items():
        total = 0.0
        for name, values in charges(wave).items():
            window = measure.shifted_means(time, values, REF_PERIOD, WINDOW_PERIODS, SHIFT_STEPS)
            figures[f"i_pd_{deck}_{name[2:]}"] = window[0]
            total += window[0]
            shifted += window
            periods += measure.period_means(time, values, REF_PERIOD, 3)
        figures[f"i_pd_{deck}"] = total
    for index, value in enumerate(periods, start=1):
        figures[f"i_pd_period{index}"] = value
    figures["i_pd_settle"] = periods.max() - periods.min()
    figures["i_pd_shift"] = float(np.max(np.abs(shifted - shifted[0])))
    figures["i_pd"] = shifted[0]
    return figures


def bench(folder):
    vdd = float(spice.required("SIGNOFF_VDD"))
    macro = macro_deck(folder)
    logic = logic_deck(folder)

    swing = oscillated(macro[0], macro[1]["vd"], RUNNING)
    print(f"running_vd_peak_v = {swing:.4f}")
    if swing < RUNNING_VPK:
        raise MeasureError(f"the tank swung {swing:.3f} V before power-down, so it never ran")
    code, busy, done = held_code(logic[1], vdd)
    print(f"held_code = {code}")
    if (code, busy, done) != (CODE, 0, 1):
        raise MeasureError(f"the hold block ended at code {code}, busy {busy}, cal_done {done}")

    drift = quiet_drift(logic[0], logic[1]["q_supply"], QUIET)
    print(f"logic_vgnd_v = {np.interp(QUIET, logic[0], logic[1]['vgnd']):.4f}")
    print(f"i_pd_logic_quiet_drift_na = {drift * 1e9:.3f}")

    figures = summary({"macro": macro, "logic": logic})
    for name, value in figures.items():
        if name in ("i_pd_settle", "i_pd_shift"):
            print(f"{name}_na = {value * 1e9:.3f}")
        else:
            print(f"{name}_ua = {value * 1e6:.5f}")
    print(f"note: i_pd_ua is the mean over the last {WINDOW_PERIODS} ref_clk periods of each deck. "
          "Periods 1 to 3 are the last three, and period 3 ends the run.")
    print("note: the macro deck counts the supply, iref, pd and the code pins, driven high through "
          f"{CODE_DRIVER:g} ohm, after {RUNNING * 1e9:g} ns of running. It takes off the charge of div4's load.")
    print("note: the logic deck counts the supply, pd, ref_clk, rst_n, cal_start and div4, held low, "
          "of both logic blocks and the footer. It takes off the charge of the code pins' load. "
          f"The clock starts {QUIET * 1e6:g} us after pd, once the search block's ground has settled.")
    worst = max(figures["i_pd_settle"], figures["i_pd_shift"], abs(drift)) * 1e9
    if worst >= SETTLED_NA:
        raise MeasureError(f"the last periods, shifted windows or the logic's last microsecond "
                           f"before the clock differ by {worst:.2f} nA, not settled to {SETTLED_NA} nA")


def main():
    return measure.run_command(bench)


if __name__ == "__main__":
    sys.exit(main())

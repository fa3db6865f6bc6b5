# =============================================================================
# model_params.py
# Model parameters from block runs at one corner
# =============================================================================

import math
import os

import numpy as np

from baftank import measure, spice
from baftank.measure import MeasureError

F_REF = 2.44e9
IREF = 50e-6
SEED = 50e-6

# Block runs
COIL_BLOCK = ("xcoil", "rfeeda", "rfeedb")
BANK_BLOCK = ("xbank",)
TAIL_BLOCK = ("xtail", "xtcap0", "xtcap1", "xpdn", "xpdp", "xtpu", "cwtail", "cwiref")
PAIR_BLOCK = ("xpair", "xtcap0", "xtcap1", "xpdn", "xpdp", "xtpu", "cwtail")
LOAD_BLOCK = ("xbuf", "xdiv", "xtail", "cfeeda", "cfeedb", "cfeedab", "cwirea", "cwireb")

# Sine drive and oscillation
SMALL_SIGNAL = 0.02
LOAD_AMPLITUDE = 0.9
CYCLES = 8
DRIVE_TIME = 5e-9
OSCILLATION = 12e-9
SETTLED = 6e-9
KICK = 0.3
TAIL_SWEEP = (0.15, 0.65, 0.05)
BANK_CODES = (0, 1, 2, 4, 8, 16, 32, 63)
SETTLE_RUN = 60e-9
RELEASE = 2e-9
TAIL_NODE = 0.35
WAKE_SETTING = 4

NAMES = (["l_coil", "c_coil", "g_coil", "c_bank", "g_bank"]
         + [f"c_bit{k}" for k in range(6)] + [f"g_bit{k}" for k in range(6)]
         + ["c_load", "g_load"] + [f"i_tail{k}" for k in range(8)] + [f"c_pair{k}" for k in range(8)]
         + ["t_wake"])


def supplies(reference=True):
    lines = ["vsup  vdd  0    {vdd}", "vvss  vss  0    0"]
    return lines + ["iiref vdd  iref 50u"] if reference else lines


def sine_drive():
    """Tank sides driven in antiphase about vdd, amp peak differential."""
    return [".param amp=1 freq=2.44e9",
            "vla   la   0    dc {vdd} sin({vdd} {amp/2} {freq})",
            "vlb   lb   0    dc {vdd} sin({vdd} {-amp/2} {freq})"]


def drive_control(runs, prefix):
    """Control lines for one sine-drive transient per run of parameter settings."""
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "save i(vla) i(vlb) v(tail)"]
    for index, settings in enumerate(runs):
        lines += [f"alterparam {name}={value:.6g}" for name, value in settings.items()]
        lines += ["reset", f"tran 2p {DRIVE_TIME:.3e} 0 2p",
                  "let ila = -i(vla)", "let ilb = -i(vlb)", "let vtail = v(tail)",
                  f"wrdata {prefix}_{index}.txt ila ilb vtail"]
    return lines + [".endc"]


def read_drive(folder, prefix, index, amp, freq):
    """Differential admittance and the mean tail voltage of one sine-drive run."""
    time, wave = measure.read_wrdata(os.path.join(folder, f"{prefix}_{index}.txt"), ["ila", "ilb", "vtail"])
    differential = (wave["ila"] - wave["ilb"]) / 2
    g, c = measure.fundamental_admittance(time, differential, amp, freq, CYCLES)
    span = CYCLES / freq
    tail = measure.average(time, wave["vtail"], time[-1] - span, time[-1])
    return g, c, tail


# =============================================================================
# Coil
# =============================================================================

def coil(folder):
    """Parallel-equivalent inductance, own capacitance and loss across the band."""
    lines = spice.corner_preamble() + spice.macro_body(keep=COIL_BLOCK) + supplies(reference=False)
    lines += ["iinj lb la dc 0 ac 1", ".control", "set num_threads=1", "set wr_singlescale",
              "ac lin 71 2.1e9 2.8e9", "let zr = real(v(la)-v(lb))", "let zi = imag(v(la)-v(lb))",
              "wrdata coil.txt zr zi", ".endc"]
    spice.run(folder, "coil", "coil and feed across the band", lines)
    data = np.loadtxt(os.path.join(folder, "coil.txt"))
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 10:
        raise MeasureError("coil.txt: expected frequency, real and imaginary columns")
    frequency = data[:, 0]
    admittance = 1 / (data[:, 1] + 1j * data[:, 2])
    omega = 2 * math.pi * frequency

    # B = -1/(w L) + w C, with both columns scaled to one at F_REF
    reference = 2 * math.pi * F_REF
    basis = np.column_stack([-reference / omega, omega / reference])
    (low, high), *_ = np.linalg.lstsq(basis, admittance.imag, rcond=None)
    if low <= 0:
        raise MeasureError("the coil is not inductive across the band")
    inverse_l, capacitance = low * reference, high / reference
    residual = np.max(np.abs(basis @ [low, high] - admittance.imag) / np.abs(admittance.imag))
    conductance = float(np.interp(F_REF, frequency, admittance.real))
    return {"l_coil": 1 / inverse_l, "c_coil": capacitance, "g_coil": conductance}, residual


# =============================================================================
# Bank
# =============================================================================

def bank(folder):
    """Capacitance and conductance of the bank with each bit alone, small signal at the tank's bias."""
    lines = spice.corner_preamble() + spice.macro_body(keep=BANK_BLOCK) + supplies() + spice.code_sources(0)
    lines += ["vpd   pd   0    0", "lbias_a vdd la 1", "lbias_b vdd lb 1", "iinj lb la dc 0 ac 1",
              ".control", "set num_threads=1"]
    for code in BANK_CODES:
        lines += [f"alterparam code={code}", "reset", f"ac lin 1 {F_REF:.6e} {F_REF:.6e}",
                  "let zr = real(v(la)-v(lb))", "let zi = imag(v(la)-v(lb))", "print zr zi"]
    lines += [".endc"]
    text = spice.run(folder, "bank", "bank bit by bit at 2.44 GHz", lines)
    real = spice.values(text, "zr", len(BANK_CODES))
    imaginary = spice.values(text, "zi", len(BANK_CODES))
    omega = 2 * math.pi * F_REF
    found = {}
    for code, zr, zi in zip(BANK_CODES, real, imaginary):
        y = 1 / complex(zr, zi) + 1 / (1j * omega * 2.0)
        found[code] = (y.imag / omega, y.real)
    values = {"c_bank": found[0][0], "g_bank": found[0][1]}
    for k in range(6):
        values[f"c_bit{k}"] = found[2 ** k][0] - found[0][0]
        values[f"g_bit{k}"] = found[2 ** k][1] - found[0][1]
    summed = values["c_bank"] + sum(values[f"c_bit{k}"] for k in range(6))
    return values, found[63][0] - summed


# =============================================================================
# Loads
# =============================================================================

def loads(folder, frequency):
    """Buffer, divider and tank wiring under the tank's swing."""
    lines = spice.corner_preamble() + spice.macro_body(keep=LOAD_BLOCK) + supplies() + spice.code_sources(32)
    lines += ["vpd   pd   0    0", f"vtail tail 0    {TAIL_NODE}",
              "clop  lo_p 0    100f", "clon  lo_n 0    100f", "cdiv  div4 0    20f"]
    lines += sine_drive() + drive_control([{"amp": LOAD_AMPLITUDE, "freq": frequency}], "load")
    spice.run(folder, "load", "buffer and divider under a sine drive", lines)
    g, c, _ = read_drive(folder, "load", 0, LOAD_AMPLITUDE, frequency)
    return {"c_load": c, "g_load": g}


# =============================================================================
# Pair at each tail setting
# =============================================================================

def tail_currents(folder):
    """Tail current against the tail node's voltage at each code[5:3]."""
    lines = spice.corner_preamble() + spice.macro_body(keep=("xtail",)) + supplies() + spice.code_sources(0)
    lines += ["vpd   pd   0    0", f"vtail tail 0    {TAIL_NODE}", ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames"]
    for setting in range(8):
        lines += [f"alterparam code={8 * setting}", "reset", "dc vtail {:.3f} {:.3f} {:.3f}".format(*TAIL_SWEEP),
                  "let itail = -i(vtail)", f"wrdata tail_dc_{setting}.txt itail"]
    lines += [".endc"]
    spice.run(folder, "tail_dc", "tail current at each code[5:3]", lines)
    currents = []
    for setting in range(8):
        voltages, wave = measure.read_wrdata(os.path.join(folder, f"tail_dc_{setting}.txt"), ["itail"])
        currents.append(wave["itail"])
    if not all(np.all(later > earlier) for earlier, later in zip(currents, currents[1:])):
        raise MeasureError("the tail current does not rise with code[5:3]")
    return voltages, currents


def pair(folder, rest, voltages, currents):
    """Pair and coil oscillating at each tail setting, the rest of the tank ideal.

    The tail is held at its setting's current by a sink, and the bank and
    loads at the setting's middle code by a capacitor and a resistor. The
    pair's capacitance then carries the harmonics' share of the frequency,
    which a sine drive leaves out (about 4 fF at tt).
    """
    index = int(np.argmin(np.abs(voltages - TAIL_NODE)))
    lines = spice.corner_preamble() + spice.macro_body(keep=PAIR_BLOCK + COIL_BLOCK) + supplies(reference=False)
    lines += ["vpd   pd   0    0", ".param itail=2m crest=0.7p rrest=10k", "itail tail 0    {itail}",
              "crest la   lb   {crest}", "rrest la   lb   {rrest}",
              f".ic v(la)={{vdd+{KICK / 2}}} v(lb)={{vdd-{KICK / 2}}}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save v(la) v(lb) v(tail)"]
    for setting in range(8):
        capacitance, conductance = rest[setting]
        lines += [f"alterparam itail={currents[setting][index]:.6e}", f"alterparam crest={capacitance:.6e}",
                  f"alterparam rrest={1 / conductance:.6e}", "reset", f"tran 2p {OSCILLATION:.3e} 0 2p",
                  "let vd = v(la) - v(lb)", "let vtail = v(tail)", f"wrdata oscillation_{setting}.txt vd vtail"]
    lines += [".endc"]
    spice.run(folder, "oscillation", "pair and coil oscillating at each tail setting", lines)
    table = {}
    start = OSCILLATION - SETTLED
    for setting in range(8):
        time, wave = measure.read_wrdata(os.path.join(folder, f"oscillation_{setting}.txt"), ["vd", "vtail"])
        frequency = measure.frequency(time, wave["vd"], start, OSCILLATION)
        amplitude = measure.settled_amplitude(time, wave["vd"], start, OSCILLATION)
        tail = measure.average(time, wave["vtail"], start, OSCILLATION)
        table[setting] = (frequency, amplitude, float(np.interp(tail, voltages, currents[setting])))
    return table


def small_signal(folder, current, frequency):
    """Pair's conductance for a small swing, which sets the start-up growth."""
    lines = spice.corner_preamble() + spice.macro_body(keep=PAIR_BLOCK) + supplies(reference=False)
    lines += ["vpd   pd   0    0", ".param itail=2m", "itail tail 0    {itail}"] + sine_drive()
    lines += drive_control([{"itail": current, "amp": SMALL_SIGNAL, "freq": frequency}], "small")
    spice.run(folder, "small", "pair under a small sine drive", lines)
    return read_drive(folder, "small", 0, SMALL_SIGNAL, frequency)[0]


# =============================================================================
# Wake-up
# =============================================================================

def tail_rise(folder):
    """Release to 90% of the tail current at code 32, tail node held."""
    lines = spice.corner_preamble() + spice.macro_body(keep=TAIL_BLOCK) + supplies() + spice.code_sources(32)
    lines += [f"vpd   pd   0    pwl(0 {{vdd}} {RELEASE:.3e} {{vdd}} {RELEASE + 100e-12:.3e} 0)",
              f"vtail tail 0    {TAIL_NODE}", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", "save i(vtail)", f"tran 10p {SETTLE_RUN:.3e}", "let itail = -i(vtail)",
              "wrdata tail_rise.txt itail", ".endc"]
    spice.run(folder, "tail_rise", "tail current after release", lines)
    time, wave = measure.read_wrdata(os.path.join(folder, "tail_rise.txt"), ["itail"])
    current = wave["itail"]
    final = measure.average(time, current, SETTLE_RUN - 5e-9, SETTLE_RUN)
    if final <= 0:
        raise MeasureError("no tail current after release")
    above = np.nonzero((time > RELEASE) & (current >= 0.9 * final))[0]
    if len(above) == 0:
        raise MeasureError("the tail never reaches 90% of its final current")
    return time[above[0]] - RELEASE


# =============================================================================
# All parameters
# =============================================================================

def tank_frequency(values, code, pair_capacitance):
    """f = 1 / (2 pi sqrt(L C)) and C, as the model computes them."""
    total = values["c_coil"] + values["c_bank"] + values["c_load"] + pair_capacitance
    total += sum(values[f"c_bit{k}"] for k in range(6) if code >> k & 1)
    return 1 / (2 * math.pi * math.sqrt(values["l_coil"] * total)), total


def tank_load(values, code, frequency):
    """Conductance across the tank without the pair."""
    load = values["g_coil"] * (F_REF / frequency) ** 2 + values["g_bank"] + values["g_load"]
    return load + sum(values[f"g_bit{k}"] for k in range(6) if code >> k & 1)


def extract(folder, log=print):
    """Run every block, write model.params in folder and return the values."""
    values, residual = coil(folder)
    log(f"model_coil_fit_pct = {100 * residual:.3f}")
    bank_values, additivity = bank(folder)
    values.update(bank_values)
    log(f"model_bank_sum_error_ff = {additivity * 1e15:.3f}")
    guess = tank_frequency({**values, "c_load": 0.0}, 32, 150e-15)[0]
    values.update(loads(folder, guess))

    # Pair in oscillation, with the bank and loads at each setting's middle code
    voltages, currents = tail_currents(folder)
    rest = {}
    for setting in range(8):
        code = 8 * setting + 4
        frequency, total = tank_frequency(values, code, 150e-15)
        coil_load = values["g_coil"] * (F_REF / frequency) ** 2
        rest[setting] = (total - values["c_coil"] - 150e-15, tank_load(values, code, frequency) - coil_load)
    table = pair(folder, rest, voltages, currents)
    amplitudes = {}
    for setting in range(8):
        frequency, amplitude, current = table[setting]
        total = 1 / ((2 * math.pi * frequency) ** 2 * values["l_coil"])
        values[f"c_pair{setting}"] = total - values["c_coil"] - rest[setting][0]
        values[f"i_tail{setting}"] = current
        amplitudes[setting] = amplitude
        log(f"model_pair_amplitude_{setting}_v = {amplitude:.4f}")

    # Growth from the seed once the tail has settled. The seed's decay while
    # the tail is still off, and growth during its rise, are left out.
    code = 8 * WAKE_SETTING + 4
    frequency, total = tank_frequency(values, code, values[f"c_pair{WAKE_SETTING}"])
    small = small_signal(folder, values[f"i_tail{WAKE_SETTING}"], frequency)
    rate = -(small + tank_load(values, code, frequency)) / total
    if rate <= 0:
        raise MeasureError("the pair's small-signal conductance does not overcome the tank's load")
    rise = tail_rise(folder)
    values["t_wake"] = rise + math.log(0.8 * amplitudes[WAKE_SETTING] / SEED) / rate
    log(f"model_tail_rise_ns = {rise * 1e9:.3f}")

    missing = [name for name in NAMES if name not in values]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    write(os.path.join(folder, "model.params"), values)
    return values


def write(path, values):
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    seed = os.environ.get("SIGNOFF_SEED", "none")
    with open(path, "w") as handle:
        handle.write(f"# Generated by baftank.model_params from block runs at corner {corner}, seed {seed}\n")
        for name in NAMES:
            handle.write(f"{name:<9} {values[name]:.6e}\n")

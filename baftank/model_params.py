# =============================================================================
# model_params.py
# Model parameters from block runs at one corner
# =============================================================================

import math
import os

import numpy as np

from baftank import measure, spice, steady
from baftank.measure import MeasureError

F_REF          = 2.44e9
IREF           = 50e-6
SEED           = 50e-6

# Block runs
COIL_BLOCK     = ("xcoil", "rfeeda", "rfeedb")
BANK_BLOCK     = ("xbank",)
TAIL_BLOCK     = ("xtail", "xtcap0", "xtcap1", "xpdn", "xpdp", "xtpu", "cwtail", "cwiref")
PAIR_BLOCK     = ("xpair", "xtcap0", "xtcap1", "xpdn", "xpdp", "xtpu", "cwtail")
LOAD_BLOCK     = ("xbuf", "xdiv", "xtail", "cfeeda", "cfeedb", "cfeedab", "cwirea", "cwireb")
DECOUPLING     = ("xdec0", "xdec1", "xdec2", "xdec3")

# Supply network of the macro benches, board to bond wire
DRIVE          = os.path.join(spice.ROOT, "benches", "macro_drive.sp")
BOARD          = ("vsup", "rsup", "cboard", "rbesr", "lbond", "rbond")

# Sine drives
SMALL_SIGNAL   = 0.02
LOAD_AMPLITUDE = 0.9
SWING_LEVELS   = (0.6, 0.9, 1.2)
SWING_CODE     = 32
CYCLES         = 8
DRIVE_TIME     = 5e-9

# Oscillation at the first and last code of each tail setting
OSCILLATION    = 16e-9
WINDOW         = 4e-9
DRIFT_LIMIT    = 50
START_SWING    = 0.85
PAIR_GUESS     = 150e-15
TAIL_SWEEP     = (0.05, 1.0, 0.05)

# Bank bits and wake-up
BANK_CODES     = (0, 1, 2, 4, 8, 16, 32, 63)
SETTLE_RUN     = 60e-9
RELEASE        = 2e-9
TAIL_NODE      = 0.35
WAKE_SETTING   = 4

# Parameters, with the first and last code of each tail setting
SETTINGS = range(8)
ENDS     = (0, 7)
NAMES    = (["l_coil", "c_coil", "g_coil", "c_bank", "g_bank"]
            + [f"c_bit{k}" for k in range(6)] + [f"g_bit{k}" for k in range(6)]
            + ["c_load", "g_load"]
            + [f"{name}{setting}" for name in ("i_tail", "c_first", "c_last") for setting in SETTINGS]
            + ["t_wake"])


# The loads' operating point at ss_cold (buffer, divider and tail together)
# failed through gmin and source stepping on the tail's boost node. A 1 Tohm
# shunt on every node lets Newton converge directly, as in the steady runs.
SHUNT = ".option rshunt=1e12"


def supplies(reference=True):
    lines = [SHUNT, "vsup  vdd  0    {vdd}", "vvss  vss  0    0"]
    return lines + ["iiref vdd  iref 50u"] if reference else lines


def board_supply():
    """The macro benches' supply from the board through the bond wire, and an ideal vss."""
    if not os.path.isfile(DRIVE):
        raise MeasureError(f"{DRIVE}: missing")
    with open(DRIVE) as handle:
        found = {line.split()[0].lower(): line.strip() for line in handle if line.split()[:1]
                 and line.split()[0].lower() in BOARD}
    missing = [name for name in BOARD if name not in found]
    if missing:
        raise MeasureError(f"{DRIVE}: no {', '.join(missing)} in the supply network")
    return [found[name] for name in BOARD] + ["vvss  vss  0    0"]


def sine_drive():
    """Tank sides driven in antiphase about vdd, amp peak differential."""
    return [".param amp=1 freq=2.44e9",
            "vla   la   0    dc {vdd} sin({vdd} {amp/2} {freq})",
            "vlb   lb   0    dc {vdd} sin({vdd} {-amp/2} {freq})"]


def drive_control(runs, prefix, tail=True):
    """Control lines for one sine-drive transient per run of parameter settings."""
    probes = "i(vla) i(vlb) v(tail)" if tail else "i(vla) i(vlb)"
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {probes}"]
    for index, settings in enumerate(runs):
        lines += [f"alterparam {name}={value:.6g}" for name, value in settings.items()]
        lines += ["reset"] + spice.transient(DRIVE_TIME) + ["let ila = -i(vla)", "let ilb = -i(vlb)"]
        if tail:
            lines += ["let vtail = v(tail)", f"wrdata {prefix}_{index}.txt ila ilb vtail"]
        else:
            lines += [f"wrdata {prefix}_{index}.txt ila ilb"]
    return lines + [".endc"]


def read_drive(folder, prefix, index, amp, freq, tail=True):
    """Differential admittance of one sine-drive run, and the mean tail voltage if probed."""
    names = ["ila", "ilb", "vtail"] if tail else ["ila", "ilb"]
    time, wave = measure.read_wrdata(os.path.join(folder, f"{prefix}_{index}.txt"), names)
    differential = (wave["ila"] - wave["ilb"]) / 2
    g, c = measure.fundamental_admittance(time, differential, amp, freq, CYCLES)
    if not tail:
        return g, c, None
    span = CYCLES / freq
    return g, c, measure.average(time, wave["vtail"], time[-1] - span, time[-1])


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
# Loads and the bank under the tank's swing
# =============================================================================

def loads(folder):
    """Buffer, divider and tank wiring under a sine drive at each of SWING_LEVELS."""
    lines = spice.corner_preamble() + spice.macro_body(keep=LOAD_BLOCK) + supplies() + spice.code_sources(32)
    lines += ["vpd   pd   0    0", f"vtail tail 0    {TAIL_NODE}",
              "clop  lo_p 0    100f", "clon  lo_n 0    100f", "cdiv  div4 0    20f"]
    lines += sine_drive() + drive_control([{"amp": amp, "freq": F_REF} for amp in SWING_LEVELS], "load")
    spice.run(folder, "load", "buffer and divider under a sine drive", lines)
    found = []
    for index, amp in enumerate(SWING_LEVELS):
        g, c, _ = read_drive(folder, "load", index, amp, F_REF)
        found.append((c, g))
    return found


def bank_swing(folder):
    """Large-signal bank capacitance over its small-signal value at each of SWING_LEVELS.

    Both come from sine drives at the same step, so that the integration's
    own capacitance error, about 0.2 fF on the bank, cancels.
    """
    levels = (SMALL_SIGNAL,) + SWING_LEVELS
    lines = spice.corner_preamble() + spice.macro_body(keep=BANK_BLOCK) + supplies(reference=False)
    lines += spice.code_sources(SWING_CODE) + ["vpd   pd   0    0"] + sine_drive()
    lines += drive_control([{"amp": amp, "freq": F_REF} for amp in levels], "swing", tail=False)
    spice.run(folder, "swing", "bank under a sine drive", lines)
    small, *large = (read_drive(folder, "swing", index, amp, F_REF, tail=False)[1]
                     for index, amp in enumerate(levels))
    return [c - small for c in large]


def along(levels, values, amplitude):
    """Piecewise-linear in amplitude through the levels, carried on straight beyond the ends."""
    index = min(max(int(np.searchsorted(levels, amplitude)), 1), len(levels) - 1)
    low, high = levels[index - 1], levels[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (amplitude - low) / (high - low)


def common_mode(folder, codes):
    """Capacitance and conductance from each tank side to vss, bank and loads, both sides together.

    Taken at twice F_REF, where the pair's common-mode current flows. The
    bank's moves by up to 10 fF between neighbouring codes (31 to 32), which
    moves a step by about 0.02 LSB, so it is taken at every code. The loads'
    does not follow the code and is taken once.
    """
    frequency = 2 * F_REF
    omega = 2 * math.pi * frequency
    probe = ["lbias_a vdd la 1", "lbias_b vdd lb 1", "icm_a 0 la dc 0 ac 0.5", "icm_b 0 lb dc 0 ac 0.5",
             ".control", "set num_threads=1"]
    measure_lines = [f"ac lin 1 {frequency:.6e} {frequency:.6e}", "let yr = real(0.5/v(la))",
                     "let yi = imag(0.5/v(la))", "print yr yi"]

    def side(text, count):
        real = spice.values(text, "yr", count)
        imaginary = spice.values(text, "yi", count)
        return [((yi + 1 / (omega * 1.0)) / omega, yr) for yr, yi in zip(real, imaginary)]

    lines = spice.corner_preamble() + spice.macro_body(keep=BANK_BLOCK) + supplies(reference=False)
    lines += spice.code_sources(0) + ["vpd   pd   0    0"] + probe
    for code in codes:
        lines += [f"alterparam code={code}", "reset"] + measure_lines
    text = spice.run(folder, "common_bank", "bank moved together at twice 2.44 GHz", lines + [".endc"])
    bank_side = side(text, len(codes))

    lines = spice.corner_preamble() + spice.macro_body(keep=LOAD_BLOCK) + supplies() + spice.code_sources(32)
    lines += ["vpd   pd   0    0", f"vtail tail 0    {TAIL_NODE}",
              "clop  lo_p 0    100f", "clon  lo_n 0    100f", "cdiv  div4 0    20f"] + probe + measure_lines
    text = spice.run(folder, "common_load", "loads moved together at twice 2.44 GHz", lines + [".endc"])
    [(load_c, load_g)] = side(text, 1)
    return {code: (c + load_c, g + load_g) for code, (c, g) in zip(codes, bank_side)}


# =============================================================================
# Pair at the ends of each tail setting
# =============================================================================

def tail_currents(folder):
    """Tail current against the tail node's voltage at each code[5:3]."""
    lines = spice.corner_preamble() + spice.macro_body(keep=("xtail",)) + supplies() + spice.code_sources(0)
    lines += ["vpd   pd   0    0", f"vtail tail 0    {TAIL_NODE}", ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames"]
    for setting in SETTINGS:
        lines += [f"alterparam code={8 * setting}", "reset", "dc vtail {:.3f} {:.3f} {:.3f}".format(*TAIL_SWEEP),
                  "let itail = -i(vtail)", f"wrdata tail_dc_{setting}.txt itail"]
    lines += [".endc"]
    spice.run(folder, "tail_dc", "tail current at each code[5:3]", lines)
    currents = []
    for setting in SETTINGS:
        voltages, wave = measure.read_wrdata(os.path.join(folder, f"tail_dc_{setting}.txt"), ["itail"])
        currents.append(wave["itail"])
    if not all(np.all(later > earlier) for earlier, later in zip(currents, currents[1:])):
        raise MeasureError("the tail current does not rise with code[5:3]")
    if np.any(currents[0] <= 0):
        raise MeasureError("the tail sinks no current across its sweep")
    return voltages, currents


def pair(folder, code, rest, common, voltages, current):
    """Pair and coil oscillating at one code, the rest of the tank ideal.

    The tail is its setting's DC curve. The bank and loads at this code are a
    capacitor and a resistor across the tank, and their common mode a
    capacitor and a resistor on each side, whose differential share is taken
    off the first two. The pair's current at twice the carrier flows in that
    common mode and returns through the tap decoupling and the bond wire, and
    all three set how far the frequency moves with the tail current and the
    amplitude. Returns frequency, amplitude, tail current and drift in ppm.
    """
    capacitance, conductance = rest
    side_c, side_g = common
    curve = ", ".join(f"{voltage:.4f}, {amps:.6e}" for voltage, amps in zip(voltages, current))
    lines = spice.corner_preamble() + spice.macro_body(keep=PAIR_BLOCK + COIL_BLOCK + DECOUPLING) + [SHUNT] + board_supply()
    lines += ["vpd   pd   0    0",
              f"btail tail 0    i = pwl(v(tail), 0, 0, {curve})",
              f"crest la   lb   {capacitance - side_c / 2:.6e}",
              f"rrest la   lb   {1 / (conductance - side_g / 2):.6e}",
              f"ccm_a la   vss  {side_c:.6e}",
              f"ccm_b lb   vss  {side_c:.6e}",
              f"rcm_a la   vss  {1 / side_g:.6e}",
              f"rcm_b lb   vss  {1 / side_g:.6e}"]

    # Charge for about START_SWING across the tank. It enters as a current
    # pulse, so the coil carries no current at the operating point.
    lines += [spice.kick("la", "lb", START_SWING * (capacitance + PAIR_GUESS))]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save v(la) v(lb) v(tail)"]
    lines += spice.transient(OSCILLATION)
    lines += ["let vd = v(la) - v(lb)", "let vtail = v(tail)", f"wrdata oscillation_{code}.txt vd vtail", ".endc"]
    spice.run(folder, f"oscillation_{code}", f"pair and coil oscillating at code {code}", lines)

    time, wave = measure.read_wrdata(os.path.join(folder, f"oscillation_{code}.txt"), ["vd", "vtail"])
    start = OSCILLATION - WINDOW
    frequency, drift = measure.settled_frequency(time, wave["vd"], OSCILLATION, WINDOW)
    amplitude = measure.settled_amplitude(time, wave["vd"], start, OSCILLATION)
    tail = measure.average(time, wave["vtail"], start, OSCILLATION)
    return frequency, amplitude, float(np.interp(tail, voltages, current)), drift


def settled(drifts, limit=DRIFT_LIMIT):
    """Largest drift magnitude in ppm and its code; fails above the limit."""
    if not drifts:
        raise MeasureError("no oscillation runs")
    worst, code = steady.worst_drift(drifts)
    if not worst <= limit:
        raise MeasureError(f"code {code} drifts {drifts[code]:.1f} ppm between the last two windows, "
                           f"more than {limit} ppm, so its frequency has not settled")
    return worst, code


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
              "set wr_vecnames", "save i(vtail)", f"tran 20p {SETTLE_RUN:.3e}", "let itail = -i(vtail)",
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

def within_setting(first, last, code):
    """A figure taken at the first and last code of code's tail setting, in a line between them."""
    return first + (last - first) * (code & 7) / 7


def swing_capacitance(values, code):
    """Pair and large-signal excess, from the setting's first to its last code in a line."""
    setting = code >> 3
    return within_setting(values[f"c_first{setting}"], values[f"c_last{setting}"], code)


def tank_frequency(values, code, swing=None):
    """f = 1 / (2 pi sqrt(L C)) and C, as the model computes them at the reference current.

    swing stands in for the pair's and the large-signal terms while they
    are still being measured.
    """
    if swing is None:
        swing = swing_capacitance(values, code)
    total = values["c_coil"] + values["c_bank"] + values["c_load"] + swing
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

    # Loads and the bank's large-signal excess against amplitude
    levels = list(SWING_LEVELS)
    load_c, load_g = zip(*loads(folder))
    reference = levels.index(LOAD_AMPLITUDE)
    values["c_load"], values["g_load"] = load_c[reference], load_g[reference]
    excess = bank_swing(folder)

    # Pair in oscillation at the first and last code of every setting
    voltages, currents = tail_currents(folder)
    codes = [8 * setting + end for setting in SETTINGS for end in ENDS]
    common = common_mode(folder, codes)
    found, drifts = {}, {}
    for code in codes:
        frequency, total = tank_frequency(values, code, PAIR_GUESS)
        coil_load = values["g_coil"] * (F_REF / frequency) ** 2
        rest = (total - values["c_coil"] - PAIR_GUESS, tank_load(values, code, frequency) - coil_load)
        frequency, amplitude, current, drift = pair(folder, code, rest, common[code], voltages, currents[code >> 3])

        # Loads and bank at this amplitude, beyond what the ideal rest held
        total = 1 / ((2 * math.pi * frequency) ** 2 * values["l_coil"])
        large = along(levels, load_c, amplitude) - values["c_load"] + along(levels, excess, amplitude)
        found[code] = (total - values["c_coil"] - rest[0] + large, amplitude, current)
        drifts[code] = drift
        log(f"model_amplitude_code{code}_v = {amplitude:.4f}")
        log(f"model_drift_code{code}_ppm = {drift:.2f}")
    worst, code = settled(drifts)
    log(f"model_drift_ppm = {worst:.2f}")
    log(f"note: the largest drift between the last two windows is at code {code}")
    for setting in SETTINGS:
        first, last = (found[8 * setting + end] for end in ENDS)
        values[f"c_first{setting}"], values[f"c_last{setting}"] = first[0], last[0]
        values[f"i_tail{setting}"] = (first[2] + last[2]) / 2

    # Growth from the seed once the tail has settled. The seed's decay while
    # the tail is still off, and growth during its rise, are left out.
    code = 8 * WAKE_SETTING + 4
    frequency, total = tank_frequency(values, code)
    small = small_signal(folder, values[f"i_tail{WAKE_SETTING}"], frequency)
    rate = -(small + tank_load(values, code, frequency)) / total
    if rate <= 0:
        raise MeasureError("the pair's small-signal conductance does not overcome the tank's load")
    rise = tail_rise(folder)
    amplitude = within_setting(*(found[8 * WAKE_SETTING + end][1] for end in ENDS), code)
    values["t_wake"] = rise + math.log(0.8 * amplitude / SEED) / rate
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

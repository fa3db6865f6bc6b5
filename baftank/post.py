# =============================================================================
# post.py
# Figures of the macro benches from their waveforms
# =============================================================================

import os
import sys

from baftank import measure

RELEASE = 0.0
SETTLED = (150e-9, 200e-9)
RATIO_WINDOW = (150e-9, 220e-9)


def report(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}")


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise measure.MeasureError("SIGNOFF_VDD is not set to a number")


# =============================================================================
# Start-up at code 32
# =============================================================================

def startup(folder):
    time, wave = measure.read_wrdata(os.path.join(folder, "startup.txt"), ["vd", "vlo", "vdiv", "isup"])
    vdd = supply()

    f_lo = measure.frequency(time, wave["vlo"], *RATIO_WINDOW)
    f_div = measure.frequency(time, wave["vdiv"], *RATIO_WINDOW, level=vdd / 2)
    report("lo_div_ratio", f_lo / f_div)
    report("f_lo_ghz", f_lo / 1e9)

    wakeup, settled = measure.wakeup_time(time, wave["vd"], RELEASE, *SETTLED)
    report("wakeup_ns", wakeup * 1e9)
    report("settled_vpk", settled)

    # Loop-gain crossover, where the decaying seed turns into growth
    at, level = measure.growth_start(time, wave["vd"], RELEASE, RELEASE + wakeup)
    report("growth_ns", at * 1e9)
    report("growth_vd_uv", level * 1e6)

    steady = measure.steady_since(time, wave["vdiv"], vdd / 2, time[-1])
    report("div_start_ns", (steady - RELEASE) * 1e9)

    report("i_active_ma", measure.average(time, wave["isup"], *SETTLED) * 1e3)


# =============================================================================
# Code ends
# =============================================================================

# Drain, gate and source nets of the devices that the tank swing reaches. The
# bank's switches are left to bank_block, which drives them with 1.2 V peak,
# because the extracted bank's inner nets can't be probed through the macro.
STRESSED = {
    "pair xm1":          ("la", "lb", "tail"),
    "pair xm2":          ("lb", "la", "tail"),
    "cmlbuf xin_p":      ("lo_n", "la", "buf_tail"),
    "cmlbuf xin_n":      ("lo_p", "lb", "buf_tail"),
    "divider xfp xmn":   ("div_op", "div_gp", "vss"),
    "divider xfp xmp":   ("div_op", "div_gp", "vdd"),
    "divider xfn xmn":   ("div_on", "div_gn", "vss"),
    "divider xfn xmp":   ("div_on", "div_gn", "vdd"),
}


def device_voltages(wave, vdd):
    """VGS, VGD and VDS of every listed device, keyed by device and pair."""
    nets = dict(wave, vdd=vdd, vss=0.0)
    pairs = {}
    for device, (drain, gate, source) in STRESSED.items():
        pairs[f"{device} vgs"] = nets[gate] - nets[source]
        pairs[f"{device} vgd"] = nets[gate] - nets[drain]
        pairs[f"{device} vds"] = nets[drain] - nets[source]
    return pairs


def steady_codes(folder, prefix, codes, span):
    """Figures of steady runs at several codes; returns each code's frequency."""
    vdd = supply()
    stress_nets = sorted({net for terminals in STRESSED.values() for net in terminals} - {"vdd", "vss"})
    found = {}
    for code in codes:
        path = os.path.join(folder, f"{prefix}_{code}.txt")
        time, wave = measure.read_wrdata(path, ["vd", "vlo", "vdiv"])
        start, stop = time[-1] - span, time[-1]
        f_lo = measure.frequency(time, wave["vlo"], start, stop)
        f_div = measure.frequency(time, wave["vdiv"], start, stop, level=vdd / 2)
        found[code] = measure.frequency(time, wave["vd"], start, stop)
        report(f"f_code{code}_ghz", found[code] / 1e9, digits=7)
        report("lo_div_ratio", f_lo / f_div)
        report("amplitude_vpk", measure.settled_amplitude(time, wave["vd"], start, stop))
        report("lo_swing_vpk", measure.settled_amplitude(time, wave["vlo"], start, stop))

        _, stress = measure.read_wrdata(os.path.join(folder, f"stress_{code}.txt"), stress_nets)
        device, worst = measure.worst_voltage(device_voltages(stress, vdd))
        report("vmax_device_v", worst)
        print(f"note: code {code}, the highest device voltage is {device}")
    return found


def tuning(folder):
    steady_codes(folder, "tuning", (0, 63), 40e-9)


# =============================================================================
# Tail-step boundaries
# =============================================================================

BOUNDARIES = (7, 15, 31, 47)


def boundary(folder):
    found = steady_codes(folder, "boundary", (7, 8, 15, 16, 31, 32, 47, 48), 20e-9)
    errors = measure.step_errors(found, BOUNDARIES)
    for code, error in errors.items():
        report(f"step_{code}_{code + 1}_mhz", (found[code] - found[code + 1]) / 1e6)
        report(f"step_error_{code}_{code + 1}_lsb", error)
    report("step_error_lsb", max(abs(error) for error in errors.values()))


BENCHES = {"startup": startup, "tuning": tuning, "boundary": boundary}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m baftank.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        BENCHES[argv[1]](folder)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

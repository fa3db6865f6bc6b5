# =============================================================================
# post.py
# Figures of the macro benches from their waveforms
# =============================================================================

import os
import sys

from baftank import measure

RELEASE = 100e-12
SETTLED = (RELEASE + 150e-9, RELEASE + 200e-9)


def report(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}")


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise measure.MeasureError("SIGNOFF_VDD is not set to a number")


# =============================================================================
# Device voltages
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


STRESS_NETS = sorted({net for terminals in STRESSED.values() for net in terminals} - {"vdd", "vss"})


def device_voltages(wave, vdd):
    """VGS, VGD and VDS of every listed device, keyed by device and pair."""
    nets = dict(wave, vdd=vdd, vss=0.0)
    pairs = {}
    for device, (drain, gate, source) in STRESSED.items():
        pairs[f"{device} vgs"] = nets[gate] - nets[source]
        pairs[f"{device} vgd"] = nets[gate] - nets[drain]
        pairs[f"{device} vds"] = nets[drain] - nets[source]
    return pairs


# =============================================================================
# Start-up at code 32
# =============================================================================

def startup(folder):
    time, wave = measure.read_wrdata(os.path.join(folder, "startup.txt"), ["vd", "vlo", "vdiv", "isup"])
    vdd = supply()

    f_lo = measure.frequency(time, wave["vlo"], *SETTLED)
    f_div = measure.frequency(time, wave["vdiv"], *SETTLED, level=vdd / 2)
    report("lo_div_ratio", f_lo / f_div)

    period = 1 / measure.frequency(time, wave["vd"], *SETTLED)
    report("seed_uv", measure.first_period_peak(time, wave["vd"], RELEASE, period) * 1e6)

    wakeup, settled = measure.wakeup_time(time, wave["vd"], RELEASE, *SETTLED)
    report("wakeup_ns", wakeup * 1e9)
    report("settled_vpk", settled)

    # Loop-gain crossover, where the decaying seed turns into growth
    at, level = measure.growth_start(time, wave["vd"], RELEASE, RELEASE + wakeup, period)
    report("growth_ns", (at - RELEASE) * 1e9)
    report("growth_vd_uv", level * 1e6)

    # Device voltages over the whole start-up, overshoot included
    _, stress = measure.read_wrdata(os.path.join(folder, "stress.txt"), STRESS_NETS)
    device, worst = measure.worst_voltage(device_voltages(stress, vdd))
    report("vmax_device_v", worst)
    print(f"note: the highest device voltage in the start-up is {device}")

    steady = measure.steady_since(time, wave["vdiv"], vdd / 2, time[-1])
    report("div_start_ns", (steady - RELEASE) * 1e9)

    report("i_active_ma", measure.average(time, wave["isup"], *SETTLED) * 1e3)


BENCHES = {"startup": startup}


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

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
# bank's switches are read on one unit of each bit and on the three trim
# units, since every unit of a bit shares its gate and bias lines.
STRESSED = {
    "pair xm1":          ("la", "lb", "tail"),
    "pair xm2":          ("lb", "la", "tail"),
    "cmlbuf xin_p":      ("lo_n", "la", "buf_tail"),
    "cmlbuf xin_n":      ("lo_p", "lb", "buf_tail"),
    "divider xfp xmn":   ("div_op", "div_gp", "vss"),
    "divider xfp xmp":   ("div_op", "div_gp", "vdd"),
    "divider xfn xmn":   ("div_on", "div_gn", "vss"),
    "divider xfn xmp":   ("div_on", "div_gn", "vdd"),
    "bank xb0u0 xsw":    ("xb0u0_na", "gate0", "xb0u0_nb"),
    "bank xb1u0 xsw":    ("xb1u0_na", "gate1", "xb1u0_nb"),
    "bank xb2u0 xsw":    ("xb2u0_na", "gate2", "xb2u0_nb"),
    "bank xb3u0 xsw":    ("xb3u0_na", "gate3", "xb3u0_nb"),
    "bank xb4u0 xsw":    ("xb4u0_na", "gate4", "xb4u0_nb"),
    "bank xb5u0 xsw":    ("xb5u0_na", "gate5", "xb5u0_nb"),
    "bank xb3u7 xsw":    ("xb3u7_na", "gate3", "xb3u7_nb"),
    "bank xb4u15 xsw":   ("xb4u15_na", "gate4", "xb4u15_nb"),
    "bank xb5u31 xsw":   ("xb5u31_na", "gate5", "xb5u31_nb"),
}

STRESS_NETS = sorted({net for terminals in STRESSED.values() for net in terminals} - {"vdd", "vss"})

# Macro nodes of the stress nets. The extracted bank is flat, so a unit's
# switch node is xb0u0_na within xbank. ngspice drops a save of a node that
# does not exist, such as the schematic's xb0u0.na, without a word.
PROBES = {
    "la":       "v(xvco.la)",
    "lb":       "v(xvco.lb)",
    "tail":     "v(xvco.tail)",
    "lo_p":     "v(lo_p)",
    "lo_n":     "v(lo_n)",
    "buf_tail": "v(xvco.xbuf.tail)",
    "div_gp":   "v(xvco.xdiv.gate_p)",
    "div_op":   "v(xvco.xdiv.front_p)",
    "div_gn":   "v(xvco.xdiv.gate_n)",
    "div_on":   "v(xvco.xdiv.front_n)",
}
PROBES.update({net: f"v(xvco.xbank.{net})" for net in STRESS_NETS if net.startswith(("gate", "xb"))})


def device_voltages(wave, vdd):
    """VGS, VGD and VDS of every listed device, keyed by device and pair."""
    missing = [net for net in STRESS_NETS if net not in wave]
    if missing:
        raise measure.MeasureError(f"no waveform of {', '.join(missing)}")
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

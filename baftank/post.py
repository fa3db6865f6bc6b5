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

    steady = measure.steady_since(time, wave["vdiv"], vdd / 2, time[-1])
    report("div_start_ns", (steady - RELEASE) * 1e9)

    report("i_active_ma", measure.average(time, wave["isup"], *SETTLED) * 1e3)


# =============================================================================
# Power-down
# =============================================================================

REF_PERIOD = 31.25e-9


def pd_current(folder):
    """Supply current averaged over the last whole ref_clk period, which the logic's clock gate sees."""
    time, wave = measure.read_wrdata(os.path.join(folder, "pd_current.txt"), ["isup", "iref", "ipins"])
    start, stop = time[-1] - REF_PERIOD, time[-1]
    report("i_pd_ua", measure.average(time, wave["isup"], start, stop) * 1e6)
    report("i_pd_iref_ua", measure.average(time, wave["iref"], start, stop) * 1e6)
    report("i_pd_logic_pins_ua", measure.average(time, wave["ipins"], start, stop) * 1e6)


BENCHES = {"startup": startup, "pd_current": pd_current}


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

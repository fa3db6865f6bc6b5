#!/usr/bin/env python3
# =============================================================================
# build_delay.py
# Inverter FO4 delay and TSPC toggle-rate tables
# =============================================================================

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from baftank import sizing  # noqa: E402

GENERATOR = "sizing/build_delay.py (make -f sizing/Makefile.sizing tables)"
TABLES = ROOT / "sizing" / "tables"
DIVIDER = ROOT / "circuits" / "divider.sp"

CORNERS = (("tt", 27), ("ss", -20), ("ss", 85), ("ff", -20), ("ff", 85))
SUPPLIES = (1.08, 1.20, 1.32)

INVERTER_WN_UM = (0.5, 1.0, 2.0)
PMOS_RATIO = 2.0

TOGGLE_LOW_GHZ = 1.0
TOGGLE_HIGH_GHZ = 20.0
TOGGLE_STEPS = 7
TOGGLE_CYCLES = 24


# =============================================================================
# Inverter FO4
# =============================================================================

def inverter_line(name, node_in, node_out, wn):
    return (f"x{name} {node_in} {node_out} vdd 0 divider_inv "
            f"wn={wn}u wp={PMOS_RATIO * wn}u\n")


def inverter_deck(process, temp, vdd):
    lines = [f"FO4 inverter delay {process} {temp}C {vdd}V\n",
             sizing.model_header(process, temp),
             f".include {DIVIDER}\n",
             f"vdd vdd 0 {vdd}\n",
             f"vin in 0 pulse(0 {vdd} 100p 30p 30p 470p 1n)\n"]
    vectors = []
    for k, wn in enumerate(INVERTER_WN_UM):
        # Shaper, FO4 driver, device under test, FO4 load, load of the load
        lines.append(inverter_line(f"s{k}", "in", f"a{k}", wn))
        lines.append(inverter_line(f"d{k}", f"a{k}", f"b{k}", wn))
        lines.append(inverter_line(f"u{k}", f"b{k}", f"c{k}", wn))
        for j in range(3):
            lines.append(inverter_line(f"e{k}_{j}", f"b{k}", f"e{k}_{j}", wn))
        for j in range(4):
            lines.append(inverter_line(f"l{k}_{j}", f"c{k}", f"m{k}_{j}", wn))
            lines.append(inverter_line(f"f{k}_{j}", f"m{k}_{j}", f"g{k}_{j}", 4 * wn))
        vectors += [f"v(b{k})", f"v(c{k})"]
    lines += [".control\n", "set num_threads=1\n",
              f"save {' '.join(vectors)}\n",
              "tran 1p 2.2n 0 2p\n",
              f"wrdata fo4.dat {' '.join(vectors)}\n",
              ".endc\n", ".end\n"]
    return "".join(lines)


def edge_time(time, signal, level, direction, after):
    times = sizing.crossings(time, signal, level, direction)
    times = times[times > after]
    if times.size == 0:
        raise RuntimeError("expected edge not found")
    return times[0]


def rise_time(time, signal, vdd, direction, after):
    low = edge_time(time, signal, 0.1 * vdd, direction, after)
    high = edge_time(time, signal, 0.9 * vdd, direction, after)
    return abs(high - low)


def inverter_rows(process, temp, vdd):
    workdir = sizing.scratch_dir(f"fo4_{process}_{temp}_{vdd}")
    sizing.run_ngspice(inverter_deck(process, temp, vdd), workdir)
    time, waves = sizing.read_wrdata(workdir / "fo4.dat", 2 * len(INVERTER_WN_UM))
    half = 0.5 * vdd
    rows = []
    for k, wn in enumerate(INVERTER_WN_UM):
        driver, output = waves[2 * k], waves[2 * k + 1]

        # The second input period, after the operating point has been left
        driver_rise = edge_time(time, driver, half, 1, 1.0e-9)
        driver_fall = edge_time(time, driver, half, -1, 1.0e-9)
        tphl = edge_time(time, output, half, -1, driver_rise) - driver_rise
        tplh = edge_time(time, output, half, 1, driver_fall) - driver_fall
        tfall = rise_time(time, output, vdd, -1, driver_rise)
        trise = rise_time(time, output, vdd, 1, driver_fall)
        rows.append((process, temp, vdd, wn, PMOS_RATIO * wn,
                     tphl * 1e12, tplh * 1e12, 0.5 * (tphl + tplh) * 1e12,
                     trise * 1e12, tfall * 1e12))
    return rows


# =============================================================================
# TSPC toggle rate
# =============================================================================

def tspc_deck(process, temp, vdd, frequency):
    period = 1.0 / frequency
    edge = 0.15 * period
    width = 0.5 * period - edge
    stop = TOGGLE_CYCLES * period
    return (
        f"TSPC toggle {process} {temp}C {vdd}V {frequency / 1e9:.3f}GHz\n"
        + sizing.model_header(process, temp)
        + f".include {DIVIDER}\n"
        f"vdd vdd 0 {vdd}\n"
        "vpd pd 0 0\n"
        f"vin in 0 pulse(0 {vdd} 0 {edge} {edge} {width} {period})\n"
        "xs1 in s1 vdd 0 divider_inv wn=1u wp=2u\n"
        "xs2 s1 clk vdd 0 divider_inv wn=2u wp=3.2u\n"
        "xd clk q pd vdd vdd 0 divider_tspc\n"
        "xl q ql vdd 0 divider_inv wn=1u wp=2u\n"
        ".control\n"
        "set num_threads=1\n"
        "save v(clk) v(q)\n"
        f"tran {period / 100} {stop} 0 {period / 50}\n"
        "wrdata tspc.dat v(clk) v(q)\n"
        ".endc\n"
        ".end\n"
    )


def divides(time, clock, output, vdd, frequency):
    """True when the last half of the run shows q at half the clock rate, full swing."""
    late = time > 0.5 * time[-1]
    if output[late].max() - output[late].min() < 0.8 * vdd:
        return False
    edges = sizing.crossings(time, output, 0.5 * vdd, 1)
    edges = edges[edges > 0.5 * time[-1]]
    if edges.size < 3:
        return False
    periods = np.diff(edges) * frequency
    return bool(np.all(np.abs(periods - 2.0) < 0.04))


def tspc_row(process, temp, vdd):
    workdir = sizing.scratch_dir(f"tspc_{process}_{temp}_{vdd}")

    def trial(frequency):
        sizing.run_ngspice(tspc_deck(process, temp, vdd, frequency), workdir)
        time, (clock, output) = sizing.read_wrdata(workdir / "tspc.dat", 2)
        return divides(time, clock, output, vdd, frequency)

    low, high = TOGGLE_LOW_GHZ * 1e9, TOGGLE_HIGH_GHZ * 1e9
    if not trial(low):
        raise RuntimeError(f"TSPC fails at {TOGGLE_LOW_GHZ} GHz, {process} {temp}C {vdd}V")
    if trial(high):
        return (process, temp, vdd, TOGGLE_HIGH_GHZ)

    # Geometric bisection, a fixed number of steps
    for _ in range(TOGGLE_STEPS):
        middle = np.sqrt(low * high)
        if trial(middle):
            low = middle
        else:
            high = middle
    return (process, temp, vdd, low / 1e9)


# =============================================================================
# Main
# =============================================================================

def main():
    points = [(process, temp, vdd) for process, temp in CORNERS for vdd in SUPPLIES]
    with ThreadPoolExecutor(max_workers=2) as pool:
        inverter = [row for rows in pool.map(lambda p: inverter_rows(*p), points)
                    for row in rows]
        toggle = list(pool.map(lambda p: tspc_row(*p), points))

    sizing.write_table(
        TABLES / "delay_inverter_fo4.csv", GENERATOR,
        {"cell": "divider_inv of circuits/divider.sp, L = 0.13 um",
         "load": "four copies, each loaded by one of four times its width",
         "process": "tt 0, ss 1, ff 2"},
        ("process", "temp_c", "vdd_v", "wn_um", "wp_um", "tphl_ps", "tplh_ps",
         "tpd_ps", "trise_ps", "tfall_ps"),
        [(PROCESS_CODE[row[0]],) + row[1:] for row in inverter])
    sizing.write_table(
        TABLES / "delay_tspc_toggle.csv", GENERATOR,
        {"cell": "divider_tspc of circuits/divider.sp",
         "clock": "two inverters from a pulse with edges of 15% of the period",
         "criterion": f"q at half the clock rate within 2%, swing over 80% of VDD, "
                      f"{TOGGLE_STEPS} bisection steps from {TOGGLE_LOW_GHZ} "
                      f"to {TOGGLE_HIGH_GHZ} GHz",
         "process": "tt 0, ss 1, ff 2"},
        ("process", "temp_c", "vdd_v", "fmax_ghz"),
        [(PROCESS_CODE[row[0]],) + row[1:] for row in toggle])
    print("wrote sizing/tables/delay_inverter_fo4.csv and delay_tspc_toggle.csv")


PROCESS_CODE = {"tt": 0, "ss": 1, "ff": 2}

if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# =============================================================================
# build_gmid.py
# gm/ID tables of sg13_lv devices from DC sweeps
# =============================================================================

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from baftank import sizing  # noqa: E402

GENERATOR = "sizing/build_gmid.py (make -f sizing/Makefile.sizing tables)"
TABLES = Path(__file__).resolve().parent / "tables"

DEVICES = ("nmos", "pmos")
LENGTHS_UM = (0.13, 0.25, 0.5, 1.0)
CORNERS = (("tt", 27), ("ss", 85), ("ff", -20))

WIDTH_UM = 2.0
VDS = 0.6
VGS_STEP = 0.005
VGS_MAX = 1.2

COLUMNS = ("vgs_v", "id_ua_um", "gm_id", "gm_us_um", "gds_us_um",
           "gm_gds", "cgg_ff_um", "ft_ghz")


def table_path(device, length_um, process):
    tag = f"{length_um:.2f}".replace(".", "p")
    return TABLES / f"gmid_{device}_l{tag}_{process}.csv"


def deck(device, length_um, process, temp):
    sign = 1 if device == "nmos" else -1
    inst = f"@n.xm.nsg13_lv_{device}"
    vectors = " ".join(f"{inst}[{name}]" for name in ("gm", "gds", "cgg"))
    return (
        f"gm/ID sweep {device} L={length_um}u {process} {temp}C\n"
        + sizing.model_header(process, temp)
        + f"vg g 0 0\n"
        f"vd d 0 {sign * VDS}\n"
        f"xm d g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length_um}u ng=1\n"
        ".control\n"
        "set num_threads=1\n"
        f"save i(vd) {vectors}\n"
        f"dc vg 0 {sign * VGS_MAX} {sign * VGS_STEP}\n"
        f"wrdata sweep.dat i(vd) {vectors}\n"
        ".endc\n"
        ".end\n"
    )


def build(device, length_um, process, temp):
    workdir = sizing.scratch_dir(f"gmid_{device}_{length_um}_{process}")
    sizing.run_ngspice(deck(device, length_um, process, temp), workdir)
    vgs, (current, gm, gds, cgg) = sizing.read_wrdata(workdir / "sweep.dat", 4)
    vgs = np.abs(vgs)
    current = np.abs(current)

    # Reject the sweep when the extractor and the model's own gm disagree
    gm_id = sizing.gm_over_id(vgs, current)
    inner = slice(2, -2)
    model_gm_id = np.abs(gm[inner]) / current[inner]
    error = np.abs(gm_id[inner] / model_gm_id - 1)
    if np.max(error) > 0.05:
        raise RuntimeError(f"{device} L={length_um} {process}: extracted gm/ID off by "
                           f"{100 * np.max(error):.1f}%")

    per_um = 1.0 / WIDTH_UM
    gm_abs = np.abs(gm)
    gds_abs = np.abs(gds)
    cgg_abs = np.abs(cgg)
    rows = []
    for k in range(vgs.size):
        rows.append((
            float(vgs[k]),
            float(current[k] * 1e6 * per_um),
            float(gm_id[k]),
            float(gm_abs[k] * 1e6 * per_um),
            float(gds_abs[k] * 1e6 * per_um),
            float(gm_abs[k] / gds_abs[k]),
            float(cgg_abs[k] * 1e15 * per_um),
            float(gm_abs[k] / (2 * np.pi * cgg_abs[k]) * 1e-9),
        ))
    meta = {
        "device": f"sg13_lv_{device}",
        "l_um": length_um,
        "w_um": WIDTH_UM,
        "ng": 1,
        "process": process,
        "temp_c": temp,
        "vds_v": VDS,
        "note": "magnitudes, source and bulk at 0 V, per um of width",
    }
    sizing.write_table(table_path(device, length_um, process), GENERATOR, meta, COLUMNS, rows)
    return table_path(device, length_um, process)


def main():
    jobs = [(device, length, process, temp)
            for device in DEVICES for length in LENGTHS_UM for process, temp in CORNERS]
    # Two simulations at once at most, because the machine is shared
    with ThreadPoolExecutor(max_workers=2) as pool:
        for path in pool.map(lambda job: build(*job), jobs):
            print(f"wrote {path.relative_to(TABLES.parent.parent)}")


if __name__ == "__main__":
    main()

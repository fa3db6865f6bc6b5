# =============================================================================
# sizing.py
# ngspice runs, gm/ID extraction and table files
# =============================================================================

import csv
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
NGSPICE_DIR = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = NGSPICE_DIR / "models"

# =============================================================================
# Corners
# =============================================================================

# Library sections per process, in the same order as the sign-off header
PROCESS_LIBS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt"),
    "ss": ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss"),
    "ff": ("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", "dio_ff"),
}


def model_header(process, temp):
    """.lib and .temp lines for one process and temperature."""
    if process not in PROCESS_LIBS:
        raise ValueError(f"unknown process {process!r}")
    mos, res, cap, hbt, dio = PROCESS_LIBS[process]
    lines = [
        f".lib {MODELS}/cornerMOSlv.lib {mos}",
        f".lib {MODELS}/cornerMOShv.lib {mos}",
        f".lib {MODELS}/cornerRES.lib {res}",
        f".lib {MODELS}/cornerCAP.lib {cap}",
        f".lib {MODELS}/cornerHBT.lib {hbt}",
        f".lib {MODELS}/cornerDIO.lib {dio}",
        f".temp {temp}",
    ]
    return "\n".join(lines) + "\n"


# =============================================================================
# ngspice
# =============================================================================

class SimulationError(RuntimeError):
    pass


def run_ngspice(deck, workdir, name="deck"):
    """Run one batch deck in workdir and return its log text."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    spiceinit = workdir / ".spiceinit"
    if not spiceinit.exists():
        shutil.copy(NGSPICE_DIR / ".spiceinit", spiceinit)
    deck_path = workdir / f"{name}.sp"
    deck_path.write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    result = subprocess.run(
        ["ngspice", "-b", deck_path.name],
        cwd=workdir, env=env, capture_output=True, text=True, timeout=600,
    )
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith("error") or "timestep too small" in line]
    if result.returncode != 0 or bad:
        raise SimulationError(f"{deck_path}: ngspice failed: {bad[:3] or result.returncode}")
    return log


def scratch_dir(label):
    """Raw-run folder, under SIZING_SCRATCH when it is set."""
    base = os.environ.get("SIZING_SCRATCH")
    if base:
        path = Path(base) / label
        path.mkdir(parents=True, exist_ok=True)
        return path
    return Path(tempfile.mkdtemp(prefix=f"sizing_{label}_"))


def read_wrdata(path, columns):
    """Read an ngspice wrdata file holding `columns` vectors on one scale."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise ValueError(f"{path}: expected {2 * columns} columns, got {data.shape[1]}")
    scale = data[:, 0]
    return scale, [data[:, 2 * k + 1] for k in range(columns)]


# =============================================================================
# Extraction
# =============================================================================

def gm_over_id(vgs, current):
    """gm/ID as d ln(ID) / dVGS on a monotonic VGS grid."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if vgs.ndim != 1 or vgs.size < 3 or vgs.size != current.size:
        raise ValueError("gm_over_id needs two equal 1-D arrays of 3 or more points")
    if np.any(np.diff(vgs) <= 0):
        raise ValueError("VGS must rise monotonically")
    if np.any(current <= 0) or not np.all(np.isfinite(current)):
        raise ValueError("drain current must be positive and finite")
    return np.gradient(np.log(current), vgs)


def crossings(time, signal, level, direction):
    """Times where signal crosses level, rising (+1) or falling (-1), interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if direction not in (1, -1):
        raise ValueError("direction must be +1 or -1")
    if time.size != signal.size or time.size < 2:
        raise ValueError("crossings needs two equal arrays of 2 or more points")
    above = signal > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    y0, y1 = signal[index], signal[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - y0) * (t1 - t0) / (y1 - y0)


# =============================================================================
# Table files
# =============================================================================

GENERATED_MARK = "# generated by"


def write_table(path, generator, meta, columns, rows):
    """CSV with a generated line, key=value comment lines, then a header."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"{GENERATED_MARK} {generator}, do not edit\n")
        for key, value in meta.items():
            handle.write(f"# {key} = {value}\n")
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value
                             for value in row])


def read_table(path, required=()):
    """Return (meta, columns) with every column a float array, or raise."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"table {path} is missing")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith(GENERATED_MARK):
        raise ValueError(f"{path}: first line must say how the table was generated")

    meta = {}
    body = []
    for number, line in enumerate(lines[1:], start=2):
        if line.startswith("#"):
            key, sep, value = line[1:].partition("=")
            if not sep:
                raise ValueError(f"{path}:{number}: comment line without key = value")
            meta[key.strip()] = value.strip()
        elif line.strip():
            body.append((number, line))
    if len(body) < 3:
        raise ValueError(f"{path}: header and at least two rows are needed")

    header = [name.strip() for name in body[0][1].split(",")]
    values = []
    for number, line in body[1:]:
        fields = line.split(",")
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values.append([float(field) for field in fields])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
    array = np.array(values)
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{path}: non-finite value")

    columns = {name: array[:, k] for k, name in enumerate(header)}
    missing = [name for name in required if name not in columns]
    if missing:
        raise ValueError(f"{path}: missing columns {missing}")
    return meta, columns


def at_gm_id(columns, target, name):
    """Interpolate column `name` at a gm/ID on the strong-inversion side of the peak."""
    gm_id = columns["gm_id"]
    peak = int(np.argmax(gm_id))
    branch = slice(peak, None)
    x = gm_id[branch][::-1]
    y = columns[name][branch][::-1]
    if target < x[0] or target > x[-1]:
        raise ValueError(f"gm/ID {target} outside the table's {x[0]:.2f} to {x[-1]:.2f}")
    return float(np.interp(target, x, y))

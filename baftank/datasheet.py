# =============================================================================
# datasheet.py
# Datasheet plots and results table from a sign-off run
# =============================================================================

import argparse
import csv
import math
import os
import re
import sys
import tomllib

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from baftank import measure, spice
from baftank.measure import MeasureError
from baftank.phase_noise import OFFSET, TARGET
from baftank.post import RELEASE, SETTLED

CONFIG        = os.path.join(spice.ROOT, "signoff", "baftank.toml")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
MODEL_HEADER  = ["code", "f_hz", "amplitude_v"]
MODEL_BENCHES = ("model", "agreement")
CODES         = 64
SIZE          = (6.4, 4.0)
DPI           = 100

COLOURS = {
    "tt":      "#1f77b4",
    "ss_hot":  "#d62728",
    "ss_cold": "#9467bd",
    "ff_hot":  "#ff7f0e",
    "ff_cold": "#2ca02c",
}

TERMS = {
    "tank":         ("tank",                        "#8c564b"),
    "pair":         ("pair at the carrier",         "#e377c2"),
    "tail":         ("tail at twice the carrier",   "#7f7f7f"),
    "tail_pushing": ("tail through the pushing",    "#17becf"),
    "pair_flicker": ("pair through the ISF's mean", "#bcbd22"),
}


# =============================================================================
# Configuration and limits
# =============================================================================

def read_toml(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path, "rb") as handle:
        try:
            return tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise MeasureError(f"{path}: {error}")


def load_config(path=CONFIG):
    """Corners, rows and benches of the configuration and its included limits.

    Each row is tagged with the file that sets its limit, so the table can
    tell the specification's rows from the project's own.
    """
    root = os.path.dirname(os.path.dirname(os.path.abspath(path)))
    project = read_toml(path)
    if "include" not in project:
        raise MeasureError(f"{path}: no included limits file")
    limits = read_toml(os.path.join(root, project["include"]))
    corners = [corner["name"] for corner in limits.get("corner", [])]
    if not corners:
        raise MeasureError("the limits file has no corners")

    rows = []
    for origin, table in (("specification", limits), ("project", project)):
        for entry in table.get("spec", []):
            if "min" not in entry and "max" not in entry:
                raise MeasureError(f"row {entry.get('name')}: no limit")
            row = dict(entry, origin=origin)
            if "corners" not in row:
                row["corners"] = ["tt"] if row.get("samples") else corners
            rows.append(row)
    benches = {bench["name"]: bench for bench in project.get("bench", [])}
    drawn = [cell["name"] for cell in project.get("cell", []) if cell.get("layout")]
    cells = project.get("library", {}).get("cells", [])
    return {"root": root, "corners": corners, "rows": rows, "benches": benches, "drawn": drawn, "cells": cells}


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def margin(row, value):
    """Distance of a value inside its limits, negative outside them."""
    inside = []
    if "min" in row:
        inside.append(value - row["min"])
    if "max" in row:
        inside.append(row["max"] - value)
    return min(inside)


# =============================================================================
# Netlist source of each bench
# =============================================================================

def deck_cells(path, names, seen=None):
    """Cells that a deck instantiates, following its includes inside the project."""
    seen = set() if seen is None else seen
    if path in seen:
        return set()
    seen.add(path)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    found = set()
    with open(path) as handle:
        for line in handle:
            words = re.split(r"\s[$;](?:\s|$)", line, maxsplit=1)[0].split()
            if words[:1] == [".include"] and len(words) > 1 and words[1].startswith("$ROOT/"):
                found |= deck_cells(os.path.join(spice.ROOT, words[1][len("$ROOT/"):]), names, seen)
            elif words and words[0][:1].lower() == "x":
                # The subcircuit is the last word before the parameters, as
                # nets may share a cell's name (tail).
                plain = [word for word in words[1:] if "=" not in word]
                if plain and plain[-1] in names:
                    found.add(plain[-1])
    return found


def bench_cells(config, bench):
    entry = config["benches"].get(bench)
    if entry is None:
        raise MeasureError(f"no bench {bench} in the configuration")
    if "deck" in entry:
        return deck_cells(os.path.join(config["root"], entry["deck"]), set(config["cells"]))
    cells = entry.get("cell", [])
    return set([cells] if isinstance(cells, str) else cells)


def netlist_source(config, row, recorded):
    """model, drawn GDS, extracted, schematic, or extracted and schematic."""
    bench = row["figure"].split(".")[0]
    if bench in MODEL_BENCHES:
        return "model"
    cells = bench_cells(config, bench)
    if not cells:
        return "drawn GDS"
    if recorded in ("layout", "configured"):
        return "extracted"
    if recorded != "schematic":
        raise MeasureError(f"row {row['name']}: unknown netlist {recorded!r}")
    return "extracted and schematic" if cells & set(config["drawn"]) else "schematic"


# =============================================================================
# Values of the run
# =============================================================================

def read_values(path, rows):
    """Values of values.csv grouped by row and by corner, in file order."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing, so the run has no table")
    names = {row["name"] for row in rows}
    found = {}
    with open(path, newline="") as handle:
        table = csv.reader(handle)
        header = next(table, None)
        if header != VALUES_HEADER:
            raise MeasureError(f"{path}: header {header}, expected {VALUES_HEADER}")
        for number, fields in enumerate(table, start=2):
            if len(fields) != len(VALUES_HEADER):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields")
            name, where, value, unit, netlist = fields
            if name not in names:
                raise MeasureError(f"{path}:{number}: row {name!r} is not in the configuration")
            try:
                number_value = float(value)
            except ValueError:
                raise MeasureError(f"{path}:{number}: value {value!r} is not a number")
            if not math.isfinite(number_value):
                raise MeasureError(f"{path}:{number}: value {value!r} is not finite")
            corner = re.split(r"[ ,]", where.strip(), maxsplit=1)[0]
            if not corner:
                raise MeasureError(f"{path}:{number}: no corner")
            entry = found.setdefault(name, {}).setdefault(corner, {"where": set(), "values": [], "netlist": set()})
            entry["where"].add(where)
            entry["values"].append(number_value)
            entry["netlist"].add(netlist)
    if not found:
        raise MeasureError(f"{path}: no values")
    return found


def corner_label(corner, wheres):
    samples = [where for where in wheres if re.fullmatch(rf"{re.escape(corner)} sample \d+", where)]
    if samples:
        return f"{corner}, worst of {len(samples)} samples"
    if len(wheres) == 1:
        return next(iter(wheres))
    return corner


def result_lines(config, values):
    """One line for every row at every corner, the least margin where a corner holds several values."""
    lines = []
    for row in config["rows"]:
        measured = values.get(row["name"], {})
        corners = list(row["corners"]) + [corner for corner in measured if corner not in row["corners"]]
        for corner in corners:
            name = row["name"] + (" (stretch)" if row.get("stretch") else "")
            entry = measured.get(corner)
            if entry is None:
                lines.append([name, corner, limit_text(row), "not measured", "", ""])
                continue
            if len(entry["netlist"]) != 1:
                raise MeasureError(f"row {row['name']} at {corner}: several netlists {sorted(entry['netlist'])}")
            worst = min(entry["values"], key=lambda value: margin(row, value))
            unit = f" {row['unit']}" if row.get("unit") else ""

            # A margin on a level in dBc/Hz is a ratio, so it is given in dB.
            apart = " dB" if unit.startswith(" dB") else unit
            lines.append([name, corner_label(corner, entry["where"]), limit_text(row),
                          f"{worst:.5g}{unit}", f"{margin(row, worst):+.4g}{apart}",
                          netlist_source(config, row, next(iter(entry["netlist"])))])
    return lines


# =============================================================================
# Generated table
# =============================================================================

def list_table(widths, header, lines):
    text = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for line in [header] + lines:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" for cell in line[1:]]
    return text


def rows_text(config, values, run_name, run, values_path):
    definitions = [[row["name"], limit_text(row), row["origin"], " ".join(row.get("about", "").split())]
                   for row in config["rows"]]
    text = [
        ".. " + "=" * 77,
        ".. datasheet_rows.rst",
        ".. Results table, generated by baftank/datasheet.py",
        ".. " + "=" * 77,
        "",
        f".. Generated by `make datasheet` from {values_path}. Do not edit.",
        "",
        f".. |run| replace:: {run_name}, {run}",
        "",
        "Every row, its limit and the file that sets the limit are listed below.",
        "",
    ]
    text += list_table([18, 14, 12, 56], ["Row", "Limit", "Limit from", "Figure"], definitions)
    text += [
        "",
        f"The results of the {run_name} ({run}) are listed below, one line for each",
        "row at each corner. Where a corner holds several values, such as two codes or",
        "several mismatch samples, the value with the least margin is given. A negative",
        "margin lies outside the limit.",
        "",
    ]
    text += list_table([18, 16, 14, 14, 14, 18], ["Row", "Corner", "Limit", "Value", "Margin", "Netlist"],
                       result_lines(config, values))
    return "\n".join(text) + "\n"


# =============================================================================
# Run data
# =============================================================================

def read_model(path):
    """Codes, frequencies and amplitudes of the model's frequency.csv."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing, so the model bench has not run at this corner")
    with open(path, newline="") as handle:
        table = csv.reader(handle)
        header = next(table, None)
        if header != MODEL_HEADER:
            raise MeasureError(f"{path}: header {header}, expected {MODEL_HEADER}")
        rows = []
        for number, fields in enumerate(table, start=2):
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: unreadable line {','.join(fields)!r}")
            if len(fields) != len(MODEL_HEADER):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields")
    data = np.array(rows).reshape(-1, len(MODEL_HEADER))
    if sorted(data[:, 0].tolist()) != list(range(CODES)):
        raise MeasureError(f"{path}: expected codes 0 to {CODES - 1} once each")
    data = data[np.argsort(data[:, 0])]
    if not np.all(np.isfinite(data)) or np.any(data[:, 1:] <= 0):
        raise MeasureError(f"{path}: frequencies and amplitudes must be positive numbers")
    return data[:, 0].astype(int), data[:, 1], data[:, 2]


def read_curve(path):
    """Offsets and terms of a pn_curve.csv written by the phase-noise bench."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing, so the phase-noise bench predates its curve")
    with open(path, newline="") as handle:
        table = csv.reader(handle)
        header = next(table, None) or []
        if header[:1] != ["offset_hz"] or "total_dbc" not in header or not all(
                name.endswith("_dbc") for name in header[1:]):
            raise MeasureError(f"{path}: header {header} is not offset_hz and terms in dBc")
        rows = []
        for number, fields in enumerate(table, start=2):
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: unreadable line {','.join(fields)!r}")
    data = np.array(rows)
    if len(rows) < 3 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: too few rows or a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0) or data[0, 0] <= 0:
        raise MeasureError(f"{path}: offsets must be positive and increasing")
    terms = {name[:-len("_dbc")]: data[:, index] for index, name in enumerate(header) if index}
    return data[:, 0], terms


def at_offset(offsets, levels, offset=OFFSET):
    index = int(np.argmin(np.abs(offsets - offset)))
    if abs(offsets[index] / offset - 1) > 1e-6:
        raise MeasureError(f"the curve has no point at {offset:.6g} Hz")
    return float(levels[index])


def shares(terms):
    """Share of each term in the sum of the terms, at each offset."""
    power = {name: 10 ** (np.asarray(level) / 10) for name, level in terms.items() if name != "total"}
    whole = sum(power.values())
    return {name: part / whole for name, part in power.items()}


def startup_envelope(time, vd):
    """Envelope of vd, its settled level and the wake-up time, as post.py measures them."""
    wakeup, settled = measure.wakeup_time(time, vd, RELEASE, *SETTLED)
    peak_time, peak = measure.envelope(time, vd)
    return {"time": peak_time, "peak": peak, "settled": settled, "wakeup": wakeup}


def read_startup(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    time, wave = measure.read_wrdata(path, ["vd"])
    return startup_envelope(time, wave["vd"])


def load_run(config, run):
    """Every input of the plots, read and checked before anything is drawn."""
    spec = os.path.join(run, "spec")
    if not os.path.isdir(spec):
        raise MeasureError(f"{spec}: no such folder, so {run} is no sign-off run")
    corners = config["corners"]
    return {
        "values_path": os.path.join(spec, "values.csv"),
        "values": read_values(os.path.join(spec, "values.csv"), config["rows"]),
        "model": {corner: read_model(os.path.join(spec, "model", corner, "frequency.csv")) for corner in corners},
        "startup": {corner: read_startup(os.path.join(spec, "startup", corner, "startup.txt")) for corner in corners},
        "curve": {corner: read_curve(os.path.join(spec, "phase_noise", corner, "pn_curve.csv")) for corner in corners},
    }


# =============================================================================
# Plots
# =============================================================================

def row_named(config, name):
    for row in config["rows"]:
        if row["name"] == name:
            return row
    raise MeasureError(f"no row {name} in the configuration")


def new_figure(title):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(title, fontsize=10)
    axes.grid(True, color="#dddddd", linewidth=0.5)
    axes.tick_params(labelsize=8)
    return figure, axes


def save(figure, axes, path, caption, **legend):
    axes.legend(**{"fontsize": 7, "loc": "best", **legend})
    figure.text(0.01, 0.01, caption, fontsize=7, color="#555555")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_frequency(config, data, path, caption):
    figure, axes = new_figure("Frequency against code, model")
    for corner, (codes, frequency, _) in data["model"].items():
        axes.plot(codes, frequency / 1e9, color=COLOURS.get(corner), linewidth=1.2, label=corner)
    low, high = row_named(config, "tuning_low"), row_named(config, "tuning_high")
    axes.axhline(TARGET / 1e9, color="#555555", linestyle=":", linewidth=0.8, label=f"{TARGET / 1e9:g} GHz")
    axes.plot([0, 4], [high["min"]] * 2, color="black", linewidth=2, label=f"tuning_high, {limit_text(high)}")
    axes.plot([CODES - 5, CODES - 1], [low["max"]] * 2, color="black", linewidth=2, linestyle="--",
              label=f"tuning_low, {limit_text(low)}")
    axes.set_xlabel("code", fontsize=8)
    axes.set_ylabel("frequency (GHz)", fontsize=8)
    save(figure, axes, path, caption)


def plot_amplitude(config, data, path, caption):
    figure, axes = new_figure("Differential tank amplitude against code, model")
    for corner, (codes, _, amplitude) in data["model"].items():
        axes.plot(codes, amplitude, color=COLOURS.get(corner), linewidth=1.2, label=corner)
    row = row_named(config, "amplitude")
    for bound in (row["min"], row["max"]):
        axes.axhline(bound, color="black", linestyle="--", linewidth=0.8)
    axes.set_ylim(0.9 * row["min"] - 0.1, row["max"] + 0.1)
    axes.set_xlabel("code", fontsize=8)
    axes.set_ylabel("amplitude, peak (V)", fontsize=8)
    axes.plot([], [], color="black", linestyle="--", linewidth=0.8, label=f"amplitude, {limit_text(row)}")
    save(figure, axes, path, caption)


def plot_startup(config, data, path, caption):
    figure, axes = new_figure("Start-up envelope of the tank, code 32")
    for corner, found in data["startup"].items():
        colour = COLOURS.get(corner)
        axes.plot(found["time"] * 1e9, found["peak"], color=colour, linewidth=1.0,
                  label=f"{corner}, wake-up {found['wakeup'] * 1e9:.1f} ns")
        axes.axhline(found["settled"], color=colour, linestyle=":", linewidth=0.7)
        axes.plot([(RELEASE + found["wakeup"]) * 1e9], [0.8 * found["settled"]], "o", color=colour, markersize=4)
    row = row_named(config, "wakeup")
    axes.axvline(row["max"], color="black", linestyle="--", linewidth=0.8, label=f"wakeup, {limit_text(row)}")
    axes.axvspan(SETTLED[0] * 1e9, SETTLED[1] * 1e9, color="#eeeeee", label="settled level window")
    axes.plot([], [], "o", color="#555555", markersize=4, label="80% of the settled level")
    axes.set_xlim(0, max(found["time"][-1] for found in data["startup"].values()) * 1e9)
    axes.set_xlabel("time from release (ns)", fontsize=8)
    axes.set_ylabel("envelope of vd, peak (V)", fontsize=8)
    save(figure, axes, path, caption)


def worst_curve(curves):
    """Corner whose total at 1 MHz is highest."""
    return max(curves, key=lambda corner: at_offset(curves[corner][0], curves[corner][1]["total"]))


def plot_phase_noise(config, data, path, caption):
    corner = worst_curve(data["curve"])
    figure, axes = new_figure(f"Phase-noise estimate against offset, worst corner {corner}")
    offsets, terms = data["curve"][corner]
    part = shares(terms)
    for name, level in terms.items():
        if name == "total":
            continue
        label, colour = TERMS.get(name, (name, None))
        axes.semilogx(offsets, level, color=colour, linewidth=1.0, linestyle="--",
                      label=f"{label}, {100 * at_offset(offsets, part[name]):.0f}% at 1 MHz")
    axes.semilogx(offsets, terms["total"], color="black", linewidth=1.6, label=f"total, {corner}")
    for other, (other_offsets, other_terms) in data["curve"].items():
        if other != corner:
            axes.semilogx(other_offsets, other_terms["total"], color=COLOURS.get(other), linewidth=0.7,
                          alpha=0.7, label=f"total, {other}")
    row = row_named(config, "phase_noise")
    axes.plot([OFFSET], [row["max"]], "v", color="red", markersize=7, label=f"phase_noise, {limit_text(row)} at 1 MHz")
    axes.set_ylim(min(terms["total"].min(), row["max"]) - 40, max(terms["total"].max(), row["max"]) + 5)
    axes.set_xlabel("offset (Hz)", fontsize=8)
    axes.set_ylabel("L (dBc/Hz)", fontsize=8)
    save(figure, axes, path, caption, loc="lower left", ncol=2, fontsize=6)


PLOTS = {
    "datasheet_frequency.png":   plot_frequency,
    "datasheet_startup.png":     plot_startup,
    "datasheet_phase_noise.png": plot_phase_noise,
    "datasheet_amplitude.png":   plot_amplitude,
}


# =============================================================================
# Command line
# =============================================================================

def make(run, run_name, out, config_path=CONFIG):
    if not run_name.strip():
        raise MeasureError("the run has no name")
    config = load_config(config_path)
    data = load_run(config, run)
    table = rows_text(config, data["values"], run_name, run, data["values_path"])
    if not os.path.isdir(out):
        raise MeasureError(f"{out}: no such folder")
    caption = f"{run_name}, {run}"
    for name, plot in PLOTS.items():
        plot(config, data, os.path.join(out, name), caption)
    with open(os.path.join(out, "datasheet_rows.rst"), "w") as handle:
        handle.write(table)
    return [os.path.join(out, name) for name in list(PLOTS) + ["datasheet_rows.rst"]]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m baftank.datasheet")
    parser.add_argument("run", help="sign-off run folder, e.g. build/signoff/baftank")
    parser.add_argument("--name", required=True, help="run name for captions, e.g. 'sign-off run of commit abc1234'")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--config", default=CONFIG)
    arguments = parser.parse_args(argv)
    try:
        written = make(arguments.run, arguments.name, arguments.out, arguments.config)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"{path}: {os.path.getsize(path)} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# =============================================================================
# logic_flow.py
# OpenROAD flow of the band-select logic and its figures
# =============================================================================

import hashlib
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

BUILD = Path("build/logic")
SLACK_TCL = Path("logic/flow/slack.tcl")
NETLIST_TCL = Path("logic/flow/netlist.tcl")
PLATFORM = "ihp-sg13g2"
NUM_CORES = 3

# The search block is switched off in power-down and the hold block stays on,
# so each is its own block with its own rails.
DESIGNS = {
    "bandsel_search": Path("logic/flow/search.mk"),
    "bandsel_hold":   Path("logic/flow/hold.mk"),
}

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    """The flow failed, or its results are missing, stale or unreadable."""


def work(design):
    return BUILD / design


def stamp(design):
    return work(design) / "inputs.sha256"


def stage_dir(kind, design):
    return work(design) / kind / PLATFORM / design / "base"


def input_digest():
    """Digest of the RTL and the flow's own files, which the results follow."""
    paths = sorted(Path("logic").glob("*.sv")) + sorted(path for path in Path("logic/flow").iterdir()
                                                         if path.is_file() and path not in (SLACK_TCL, NETLIST_TCL))
    digest = hashlib.sha256()
    for path in paths:
        digest.update(str(path).encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


def flow_home():
    home = os.environ.get("FLOW_HOME", "")
    if not home or not Path(home, "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({home or 'unset'}) holds no ORFS flow")
    return Path(home)


# =============================================================================
# Flow run
# =============================================================================

def run_flow(design):
    """Runs ORFS on one block from a clean working folder; returns the run time in s."""
    digest = input_digest()
    folder = work(design)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    log_path = BUILD / f"{design}.log"
    command = ["make", "-C", str(flow_home()), f"DESIGN_CONFIG={DESIGNS[design].resolve()}",
               f"WORK_HOME={folder.resolve()}", f"NUM_CORES={NUM_CORES}", "finish"]
    start = time.monotonic()
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log_path.read_text().splitlines()[-15:]
        raise FlowError(f"the flow failed on {design} with exit code {result.returncode} (log: {log_path})\n"
                        + "\n".join(tail))
    stamp(design).write_text(digest + "\n")
    return time.monotonic() - start


# =============================================================================
# Figures
# =============================================================================

def parse_figures(text):
    """NAME = NUMBER lines of a tool's output."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise FlowError(f"unreadable figure line {line.strip()!r}")
    return figures


def route_violations(drc_report, route_log):
    """Violations left by the detailed router, from its report and its log."""
    if not drc_report.is_file():
        raise FlowError(f"{drc_report}: no DRC report of the routed design")
    if not route_log.is_file():
        raise FlowError(f"{route_log}: no detailed-routing log")
    reported = sum(1 for line in drc_report.read_text().splitlines() if line.startswith("violation type:"))
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log.read_text())
    if not counts:
        raise FlowError(f"{route_log}: no final violation count")
    if int(counts[-1]) != reported:
        raise FlowError(f"{route_log} counts {counts[-1]} violations, {drc_report} lists {reported}")
    return reported


def worst_slacks(corners):
    """Least setup and hold slack over the corners, and the four of them."""
    figures = {}
    for corner in ("slow", "fast"):
        if corner not in corners:
            raise FlowError(f"no figures at the {corner} corner")
        for check in ("setup", "hold"):
            name = f"{check}_slack_ns"
            if name not in corners[corner]:
                raise FlowError(f"no {check} slack at the {corner} corner")
            value = corners[corner][name]
            if abs(value) > 1e6:
                raise FlowError(f"{check} slack at the {corner} corner is {value:g}: no constrained path")
            figures[f"{check}_slack_{corner}_ns"] = value
    figures["slack_ns"] = min(figures.values())
    return figures


def corner_figures(corner, design):
    results = stage_dir("results", design)
    liberty = flow_home() / "platforms" / PLATFORM / "lib" / LIBERTY[corner]
    environment = dict(os.environ, LOGIC_RESULTS=str(results.resolve()), LOGIC_LIBERTY=str(liberty))
    command = ["openroad", "-no_init", "-no_splash", "-exit", str(SLACK_TCL)]
    try:
        result = subprocess.run(command, env=environment, capture_output=True, text=True)
    except FileNotFoundError:
        raise FlowError("openroad is not installed")
    if result.returncode != 0 or "[ERROR" in result.stdout:
        raise FlowError(f"OpenROAD failed on {design} at the {corner} corner:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    figures = parse_figures(result.stdout)
    missing = {"setup_slack_ns", "hold_slack_ns", "unclocked_registers", "cell_count", "cell_area_um2"} - set(figures)
    if missing:
        raise FlowError(f"OpenROAD printed no {', '.join(sorted(missing))} at the {corner} corner")
    if figures["unclocked_registers"] != 0:
        raise FlowError(f"{figures.get('unclocked_registers')} register clock pins carry no clock at the {corner} corner")
    return figures


def check_results(design):
    results = stage_dir("results", design)
    needed = [results / name for name in ("6_final.odb", "6_final.sdc", "6_final.spef", "6_final.v")]
    missing = [str(path) for path in needed if not path.is_file()]
    if missing:
        raise FlowError(f"no routed result ({', '.join(missing)}): run make logic")
    if not stamp(design).is_file() or stamp(design).read_text().strip() != input_digest():
        raise FlowError(f"the routed {design} was made from other RTL or flow files: run make logic")


def report():
    slacks, violations = [], 0
    for design in DESIGNS:
        check_results(design)
        corners = {corner: corner_figures(corner, design) for corner in LIBERTY}
        figures = worst_slacks(corners)
        block = design.removeprefix("bandsel_")
        for name in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"):
            print(f"{block}_{name} = {figures[name]:.4f}")
        count = route_violations(stage_dir("reports", design) / "5_route_drc.rpt",
                                 stage_dir("logs", design) / "5_2_route.log")
        print(f"{block}_route_violations = {count}")
        print(f"{block}_cell_count = {corners['slow']['cell_count']:.0f}")
        print(f"{block}_cell_area_um2 = {corners['slow']['cell_area_um2']:.1f}")
        slacks.append(figures["slack_ns"])
        violations += count
    print(f"slack_ns = {min(slacks):.4f}")
    print(f"route_violations = {violations}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("run", "report"):
        print("usage: python3 -m baftank.logic_flow {run,report}", file=sys.stderr)
        return 2
    try:
        if argv[1] == "run":
            for design in DESIGNS:
                seconds = run_flow(design)
                print(f"{design}_flow_time_s = {seconds:.0f}")
        else:
            report()
    except FlowError as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

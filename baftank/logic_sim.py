# =============================================================================
# logic_sim.py
# Icarus runs of the band-select logic's testbenches
# =============================================================================

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT         = Path(__file__).resolve().parent.parent
KIT_VERILOG  = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
KIT_FILES    = ["sg13g2_stdcell.v", "sg13g2_udp.v"]
MODEL        = ROOT / "model" / "baftank.sv"
MODEL_PARAMS = ROOT / "tests" / "cases" / "model_tt.params"


class SimError(Exception):
    """A testbench could not be compiled or run, or its log is not as expected."""


@dataclass(frozen=True)
class Bench:
    top: str
    testbench: str
    model: bool


BENCHES = {
    "reset": Bench("logic_reset", "benches/logic_reset.sv", model=False),
    "bench": Bench("logic_bench", "benches/logic_bench.sv", model=True),
}

CASE_LINE = re.compile(r"^case\s+(\S+)\s+(pass|FAIL)\b(.*)$")


# =============================================================================
# Log parsing
# =============================================================================

def single_count(text, name):
    """The integer of the one line "name = N" in a log."""
    lines = [line for line in text.splitlines() if re.match(rf"^{name}\s*=", line)]
    if not lines:
        raise SimError(f"no '{name} =' line in the log")
    if len(lines) > 1:
        raise SimError(f"{len(lines)} '{name} =' lines in the log")
    match = re.fullmatch(rf"{name}\s*=\s*(\d+)\s*", lines[0])
    if not match:
        raise SimError(f"garbled line: {lines[0]!r}")
    return int(match.group(1))


def parse_reset(text):
    """Unknown outputs and the number of checks made, from the reset test's log."""
    checks = single_count(text, "reset_checks")
    unknowns = single_count(text, "unknown_outputs")
    if checks == 0:
        raise SimError("the reset test made no checks")
    if unknowns > checks * 2:
        raise SimError(f"{unknowns} unknown outputs from {checks} checks of two outputs")
    return unknowns, checks


def parse_bench(text):
    """Failed cases and the case lines, from the self-checking bench's log."""
    cases = []
    for line in text.splitlines():
        if line.startswith("model error"):
            raise SimError(line)
        if line.startswith("case "):
            match = CASE_LINE.match(line)
            if not match:
                raise SimError(f"garbled case line: {line!r}")
            cases.append((match.group(1), match.group(2) == "pass", line))
    total = single_count(text, "cases")
    failures = single_count(text, "failures")
    if total == 0:
        raise SimError("the bench ran no cases")
    if len(cases) != total:
        raise SimError(f"{len(cases)} case lines against cases = {total}")
    failed = sum(1 for _, passed, _ in cases if not passed)
    if failed != failures:
        raise SimError(f"{failed} failed case lines against failures = {failures}")
    return failures, cases


# =============================================================================
# Compile and run
# =============================================================================

def logic_files():
    """The logic's SystemVerilog and the kit's cell models for its clock gates."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise SimError("PDK_ROOT is not set, so the kit's clock-gate cell has no model")
    logic = sorted((ROOT / "logic").glob("*.sv"))
    if not logic:
        raise SimError("no logic/*.sv")
    return logic + [Path(kit) / KIT_VERILOG / name for name in KIT_FILES]


def sources(bench):
    files = [ROOT / bench.testbench, *logic_files()]
    if bench.model:
        files.append(MODEL)
    for path in files:
        if not path.is_file():
            raise SimError(f"{path}: no such file")
    return files


def run(command, log, cwd):
    try:
        result = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise SimError(f"{command[0]} is not installed")
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise SimError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def simulate(bench, folder):
    """Compiles and runs one testbench in folder, and returns its log."""
    folder = Path(folder).resolve()
    image = folder / f"{bench.top}.vvp"
    run(["iverilog", "-g2012", "-s", bench.top, "-o", str(image), *map(str, sources(bench))],
        folder / f"{bench.top}_compile.log", folder)
    command = ["vvp", "-n", str(image)]
    if bench.model:
        if not MODEL_PARAMS.is_file():
            raise SimError(f"{MODEL_PARAMS}: no such file")
        command.append(f"+model_params={MODEL_PARAMS}")
    return run(command, folder / f"{bench.top}.log", folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a band-select testbench in Icarus")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", help="work folder when SIGNOFF_DIR is not set")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR") or args.folder
    if not folder:
        print("error: neither SIGNOFF_DIR nor a folder is given", file=sys.stderr)
        return 1
    if not os.environ.get("SIGNOFF_DIR"):
        Path(folder).mkdir(parents=True, exist_ok=True)
    if not Path(folder).is_dir():
        print(f"error: {folder} is not a folder", file=sys.stderr)
        return 1

    bench = BENCHES[args.bench]
    try:
        text = simulate(bench, folder)
        if args.bench == "reset":
            unknowns, checks = parse_reset(text)
            print(f"note: {checks} checks of code and cal_done")
            print(f"unknown_outputs = {unknowns}")
        else:
            failures, cases = parse_bench(text)
            for _, _, line in cases:
                print(line)
            print(f"failures = {failures}")
    except SimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

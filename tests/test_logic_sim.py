# =============================================================================
# test_logic_sim.py
# Log parsing of the band-select testbench runner
# =============================================================================

import pytest

from baftank import logic_sim
from baftank.logic_sim import SimError

BENCH_LOG = """\
case code_28_from_27p65         pass  code 28  expected 28  trials 32,16,24,28,26,27
case tail_31_32_at_31p7         FAIL  code 31  expected 32  trials 32,16,24,28,30,31
case pd_after_finish            pass  code 44  held 44  windows after release 0
cases = 3
failures = 1
benches/logic_bench.sv:422: $finish called at 680140625000 (1fs)
"""

RESET_LOG = """\
unknown code xxxxxx at 10.000 ns
reset_checks = 7792
unknown_outputs = 3
"""


# =============================================================================
# Self-checking bench
# =============================================================================

def test_bench_known_answer():
    failures, cases = logic_sim.parse_bench(BENCH_LOG)
    assert failures == 1
    assert [name for name, _, _ in cases] == ["code_28_from_27p65", "tail_31_32_at_31p7", "pd_after_finish"]
    assert [passed for _, passed, _ in cases] == [True, False, True]


@pytest.mark.parametrize("old, new", [
    ("failures = 1", "failures = one"),
    ("failures = 1", "failures = 0"),
    ("failures = 1", "failures = 2"),
    ("cases = 3", "cases = 4"),
    ("FAIL  code 31", "fail? code 31"),
    ("cases = 3\n", "cases = 3\ncases = 3\n"),
])
def test_bench_garbled(old, new):
    with pytest.raises(SimError):
        logic_sim.parse_bench(BENCH_LOG.replace(old, new))


@pytest.mark.parametrize("line", ["failures = 1\n", "cases = 3\n"])
def test_bench_missing(line):
    with pytest.raises(SimError):
        logic_sim.parse_bench(BENCH_LOG.replace(line, ""))


def test_bench_no_cases():
    with pytest.raises(SimError):
        logic_sim.parse_bench("cases = 0\nfailures = 0\n")


def test_bench_model_error():
    with pytest.raises(SimError):
        logic_sim.parse_bench("model error: parameter file not found\n" + BENCH_LOG)


def test_bench_empty():
    with pytest.raises(SimError):
        logic_sim.parse_bench("")


# =============================================================================
# Reset test
# =============================================================================

def test_reset_known_answer():
    assert logic_sim.parse_reset(RESET_LOG) == (3, 7792)


@pytest.mark.parametrize("old, new", [
    ("unknown_outputs = 3", "unknown_outputs = x"),
    ("unknown_outputs = 3", "unknown_outputs = -3"),
    ("reset_checks = 7792", "reset_checks = 0"),
    ("unknown_outputs = 3", "unknown_outputs = 3\nunknown_outputs = 0"),
])
def test_reset_garbled(old, new):
    with pytest.raises(SimError):
        logic_sim.parse_reset(RESET_LOG.replace(old, new))


@pytest.mark.parametrize("line", ["unknown_outputs = 3\n", "reset_checks = 7792\n"])
def test_reset_missing(line):
    with pytest.raises(SimError):
        logic_sim.parse_reset(RESET_LOG.replace(line, ""))


# =============================================================================
# Command line
# =============================================================================

def test_no_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic_sim.main(["reset"]) != 0


def test_missing_kit(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert logic_sim.main(["reset", str(tmp_path / "run")]) != 0

# =============================================================================
# test_logic_flow.py
# Slack and route figures of the logic's flow
# =============================================================================

import pytest

from baftank import logic_flow
from baftank.logic_flow import FlowError

DRC = """violation type: Metal Spacing
	srcs: net:net3
	bbox = (22.4550, 111.4000) - (22.6600, 111.5750) on Layer Metal2
violation type: Short
	srcs: net:_063_ net:clknet_0_ref_gated
	bbox = (35.6200, 100.2350) - (36.0250, 100.5250) on Layer Metal2
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 27.
[INFO DRT-0195] Start 3rd guides tiles iteration.
[INFO DRT-0199]   Number of violations = {count}.
Total wire length = 3655 um.
"""


def corners(setup_slow, hold_slow, setup_fast, hold_fast):
    return {
        "slow": {"setup_slack_ns": setup_slow, "hold_slack_ns": hold_slow},
        "fast": {"setup_slack_ns": setup_fast, "hold_slack_ns": hold_fast},
    }


# =============================================================================
# Slack
# =============================================================================

def test_figures_are_read():
    text = "OpenROAD 26Q2\nsetup_slack_ns = 0.3743\nhold_slack_ns = -0.0120\ncell_count = 345\n"
    assert logic_flow.parse_figures(text) == {"setup_slack_ns": 0.3743, "hold_slack_ns": -0.012, "cell_count": 345}


def test_garbled_figure_fails():
    with pytest.raises(FlowError):
        logic_flow.parse_figures("setup_slack_ns = 0.37x\n")


@pytest.mark.parametrize("values, worst", [
    ((0.40, 0.30, 0.90, 0.10), 0.10),
    ((0.10, 0.30, 0.90, 0.40), 0.10),
    ((0.90, -0.25, 0.40, 0.30), -0.25),
    ((0.90, 0.30, -0.25, 0.40), -0.25),
])
def test_least_slack_wins(values, worst):
    figures = logic_flow.worst_slacks(corners(*values))
    assert figures["slack_ns"] == worst
    assert figures["setup_slack_slow_ns"] == values[0]
    assert figures["hold_slack_slow_ns"] == values[1]
    assert figures["setup_slack_fast_ns"] == values[2]
    assert figures["hold_slack_fast_ns"] == values[3]


def test_missing_corner_fails():
    found = corners(0.4, 0.3, 0.9, 0.1)
    del found["fast"]
    with pytest.raises(FlowError):
        logic_flow.worst_slacks(found)
    found = corners(0.4, 0.3, 0.9, 0.1)
    del found["slow"]["hold_slack_ns"]
    with pytest.raises(FlowError):
        logic_flow.worst_slacks(found)


def test_unconstrained_design_fails():
    with pytest.raises(FlowError):
        logic_flow.worst_slacks(corners(1e30, 0.3, 0.9, 0.1))


# =============================================================================
# Route violations
# =============================================================================

def write(tmp_path, report, log):
    paths = tmp_path / "5_route_drc.rpt", tmp_path / "5_2_route.log"
    if report is not None:
        paths[0].write_text(report)
    if log is not None:
        paths[1].write_text(log)
    return paths


def test_violations_are_counted(tmp_path):
    assert logic_flow.route_violations(*write(tmp_path, DRC, ROUTE_LOG.format(count=2))) == 2


def test_clean_route(tmp_path):
    assert logic_flow.route_violations(*write(tmp_path, "", ROUTE_LOG.format(count=0))) == 0


@pytest.mark.parametrize("report, log", [
    (None, ROUTE_LOG.format(count=0)),
    ("", None),
    ("", "Total wire length = 3655 um.\n"),
    (DRC, ROUTE_LOG.format(count=0)),
    ("", ROUTE_LOG.format(count=2)),
])
def test_missing_or_disagreeing_reports_fail(tmp_path, report, log):
    with pytest.raises(FlowError):
        logic_flow.route_violations(*write(tmp_path, report, log))


def test_report_without_a_flow_run_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert logic_flow.main(["logic_flow", "report"]) == 1


def test_results_follow_their_sources(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "logic/flow").mkdir(parents=True)
    (tmp_path / "logic/bandsel.sv").write_text("module bandsel; endmodule\n")
    (tmp_path / "logic/flow/search.mk").write_text("export DESIGN_NAME = bandsel_search\n")
    results = logic_flow.stage_dir("results", "bandsel_search")
    results.mkdir(parents=True)
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef", "6_final.v"):
        (results / name).write_text("")
    with pytest.raises(FlowError):
        logic_flow.check_results("bandsel_search")
    logic_flow.stamp("bandsel_search").write_text(logic_flow.input_digest() + "\n")
    logic_flow.check_results("bandsel_search")
    (tmp_path / "logic/bandsel.sv").write_text("module bandsel; wire a; endmodule\n")
    with pytest.raises(FlowError):
        logic_flow.check_results("bandsel_search")

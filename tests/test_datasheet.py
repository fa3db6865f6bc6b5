# =============================================================================
# test_datasheet.py
# Datasheet table, inputs and start-up envelope
# =============================================================================

import math
import os

import numpy as np
import pytest

from baftank import datasheet
from baftank.measure import MeasureError

F0 = 2.44e9
TAU = 10e-9
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]


@pytest.fixture(scope="module")
def config():
    return datasheet.load_config()


def growing(amplitude=0.9, step=10e-12, stop=220e-9):
    time = np.arange(0.0, stop, step)
    envelope = amplitude * (1 - np.exp(-time / TAU)) + 50e-6
    return time, envelope * np.sin(2 * math.pi * F0 * time)


# =============================================================================
# Start-up envelope
# =============================================================================

def test_envelope_of_known_growth():
    time, vd = growing()
    found = datasheet.startup_envelope(time, vd)
    assert found["settled"] == pytest.approx(0.9, rel=1e-3)
    assert found["wakeup"] == pytest.approx(-TAU * math.log(0.2), abs=0.2e-9)
    late = found["time"] > 100e-9
    assert found["peak"][late] == pytest.approx(0.9, rel=5e-3)


def test_flat_signal_has_no_envelope():
    time = np.arange(0.0, 220e-9, 10e-12)
    with pytest.raises(MeasureError):
        datasheet.startup_envelope(time, np.full_like(time, 0.3))


# =============================================================================
# Limits and margins
# =============================================================================

def test_margin_sign_for_a_min_limit():
    row = {"min": 2.52}
    assert datasheet.margin(row, 2.559) == pytest.approx(0.039)
    assert datasheet.margin(row, 2.50) == pytest.approx(-0.02)


def test_margin_sign_for_a_max_limit():
    row = {"max": 100}
    assert datasheet.margin(row, 29.4) == pytest.approx(70.6)
    assert datasheet.margin(row, 120) == pytest.approx(-20)


def test_margin_with_both_limits_takes_the_nearer():
    row = {"min": 0.5, "max": 1.2}
    assert datasheet.margin(row, 1.1) == pytest.approx(0.1)
    assert datasheet.margin(row, 0.6) == pytest.approx(0.1)
    assert datasheet.margin(row, 1.3) == pytest.approx(-0.1)


def test_limit_text():
    assert datasheet.limit_text({"min": 0.5, "max": 1.2, "unit": "V"}) == "0.5 to 1.2 V"
    assert datasheet.limit_text({"max": -108, "unit": "dBc/Hz"}) == "at most -108 dBc/Hz"
    assert datasheet.limit_text({"min": 40}) == "at least 40"


def values_file(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


@pytest.mark.parametrize("order", [(0.766, 1.041), (1.041, 0.766)])
def test_least_margin_is_kept_in_either_order(tmp_path, config, order):
    lines = [f"amplitude,ss_hot,{value},V,schematic" for value in order]
    values = datasheet.read_values(values_file(tmp_path / "values.csv", lines), config["rows"])
    found = [line for line in datasheet.result_lines(config, values) if line[0] == "amplitude" and line[1] == "ss_hot"]
    assert found == [["amplitude", "ss_hot", "0.5 to 1.2 V", "1.041 V", "+0.159 V", "extracted and schematic"]]


def test_every_corner_gets_a_line(tmp_path, config):
    values = datasheet.read_values(values_file(tmp_path / "values.csv", ["wakeup,tt,21.3,ns,schematic"]),
                                   config["rows"])
    found = [line for line in datasheet.result_lines(config, values) if line[0] == "wakeup"]
    assert [line[1] for line in found] == CORNERS
    assert found[0][4] == "+78.7 ns"
    assert all(line[3] == "not measured" for line in found[1:])


def test_level_margin_is_in_db(tmp_path, config):
    lines = ["phase_noise,ff_cold,-118.42,dBc/Hz,schematic"]
    values = datasheet.read_values(values_file(tmp_path / "values.csv", lines), config["rows"])
    found = [line for line in datasheet.result_lines(config, values) if line[:2] == ["phase_noise", "ff_cold"]]
    assert found[0][3:5] == ["-118.42 dBc/Hz", "+10.42 dB"]


def test_samples_are_named_in_the_corner(tmp_path, config):
    lines = [f"divider_mismatch,ss_cold sample {index},{value},,schematic"
             for index, value in enumerate([4.0, 5.0, 4.0], start=1)]
    values = datasheet.read_values(values_file(tmp_path / "values.csv", lines), config["rows"])
    found = [line for line in datasheet.result_lines(config, values) if line[0] == "divider_mismatch"]
    assert found == [["divider_mismatch", "ss_cold, worst of 3 samples", "3.99 to 4.01", "5", "-0.99", "schematic"]]


@pytest.mark.parametrize("row, recorded, source", [
    ("wakeup",          "schematic",  "extracted and schematic"),
    ("buffer_swing",    "schematic",  "schematic"),
    ("bank_q",          "configured", "extracted"),
    ("tail_settle",     "layout",     "extracted"),
    ("tie_distance",    "configured", "drawn GDS"),
    ("calibrated_freq", "configured", "model"),
])
def test_netlist_source(config, row, recorded, source):
    assert datasheet.netlist_source(config, datasheet.row_named(config, row), recorded) == source


# =============================================================================
# Missing and garbled inputs
# =============================================================================

def test_missing_or_garbled_values_fail(tmp_path, config):
    with pytest.raises(MeasureError, match="missing"):
        datasheet.read_values(tmp_path / "values.csv", config["rows"])
    for lines in (["wakeup,tt,fast,ns,schematic"], ["nokit_row,tt,1.0,,schematic"], ["wakeup,tt,21.3"]):
        with pytest.raises(MeasureError):
            datasheet.read_values(values_file(tmp_path / "values.csv", lines), config["rows"])
    (tmp_path / "values.csv").write_text("row,corner,value\nwakeup,tt,21.3\n")
    with pytest.raises(MeasureError, match="header"):
        datasheet.read_values(tmp_path / "values.csv", config["rows"])


def model_file(path, rows):
    path.write_text("code,f_hz,amplitude_v\n" + "".join(f"{row}\n" for row in rows))
    return path


def test_model_file_is_read_in_code_order(tmp_path):
    rows = [f"{code},{2.62e9 - 6.3e6 * code:.6e},0.9" for code in reversed(range(64))]
    codes, frequency, amplitude = datasheet.read_model(model_file(tmp_path / "frequency.csv", rows))
    assert list(codes) == list(range(64))
    assert frequency[0] == pytest.approx(2.62e9)
    assert amplitude[63] == pytest.approx(0.9)


def test_missing_or_garbled_model_fails(tmp_path):
    with pytest.raises(MeasureError, match="model bench"):
        datasheet.read_model(tmp_path / "frequency.csv")
    whole = [f"{code},2.5e9,0.9" for code in range(64)]
    for rows in (whole[:-1], whole[:5] + ["5,2.5e9,x"] + whole[6:], whole[:5] + ["5,-2.5e9,0.9"] + whole[6:]):
        with pytest.raises(MeasureError):
            datasheet.read_model(model_file(tmp_path / "frequency.csv", rows))


def test_garbled_curve_fails(tmp_path):
    path = tmp_path / "pn_curve.csv"
    with pytest.raises(MeasureError, match="missing"):
        datasheet.read_curve(path)
    path.write_text("offset_hz,tank_dbc,total_dbc\n1e4,-80,-79\n1e6,-120,oops\n1e7,-140,-139\n")
    with pytest.raises(MeasureError):
        datasheet.read_curve(path)
    path.write_text("offset_hz,tank_dbc,total_dbc\n1e6,-120,-119\n1e4,-80,-79\n1e7,-140,-139\n")
    with pytest.raises(MeasureError, match="increasing"):
        datasheet.read_curve(path)


def test_shares_and_worst_corner():
    offsets = np.array([1e5, 1e6, 1e7])
    terms = {"tank": np.array([-100.0, -120.0, -140.0]), "tail": np.array([-100.0, -120.0, -140.0])}
    terms["total"] = terms["tank"] + 10 * math.log10(2)
    assert datasheet.at_offset(offsets, datasheet.shares(terms)["tail"]) == pytest.approx(0.5)
    louder = {name: level + 1.5 for name, level in terms.items()}
    for curves in ({"tt": (offsets, terms), "ff_cold": (offsets, louder)},
                   {"ff_cold": (offsets, louder), "tt": (offsets, terms)}):
        assert datasheet.worst_curve(curves) == "ff_cold"


# =============================================================================
# Whole run
# =============================================================================

def fake_run(root, skip=None):
    spec = root / "spec"
    spec.mkdir(parents=True)
    values_file(spec / "values.csv", [f"wakeup,{corner},{20 + index},ns,schematic" for index, corner in enumerate(CORNERS)])
    time, vd = growing()
    for index, corner in enumerate(CORNERS):
        for bench in ("model", "startup", "phase_noise"):
            (spec / bench / corner).mkdir(parents=True)
        rows = [f"{code},{2.62e9 - 6.3e6 * code:.6e},{0.8 + 0.002 * code:.4f}" for code in range(64)]
        model_file(spec / "model" / corner / "frequency.csv", rows)
        with open(spec / "startup" / corner / "startup.txt", "w") as handle:
            handle.write(" time vd\n" + "".join(f" {t:.6e} {v:.6e}\n" for t, v in zip(time[::2], vd[::2])))
        offsets = [1e4, 1e5, 1e6, 1e7]
        lines = [f"{offset:.6e},{-120 - index - 20 * math.log10(offset / 1e6):.2f},"
                 f"{-117 - index - 20 * math.log10(offset / 1e6):.2f}" for offset in offsets]
        (spec / "phase_noise" / corner / "pn_curve.csv").write_text("offset_hz,tank_dbc,total_dbc\n" + "\n".join(lines) + "\n")
    if skip:
        os.remove(spec / skip)
    return root


def test_whole_run_writes_every_file(tmp_path):
    run = fake_run(tmp_path / "run")
    out = tmp_path / "doc"
    out.mkdir()
    written = datasheet.make(str(run), "sign-off run of commit abc1234", str(out))
    assert sorted(os.path.basename(path) for path in written) == sorted(list(datasheet.PLOTS) + ["datasheet_rows.rst"])
    for name in datasheet.PLOTS:
        assert 5_000 < (out / name).stat().st_size < 200_000
    text = (out / "datasheet_rows.rst").read_text()
    assert "Generated by" in text.splitlines()[5]
    assert f"|run| replace:: sign-off run of commit abc1234, {run}" in text


def test_missing_model_writes_nothing(tmp_path):
    run = fake_run(tmp_path / "run", skip="model/ss_cold/frequency.csv")
    out = tmp_path / "doc"
    out.mkdir()
    with pytest.raises(MeasureError, match="ss_cold/frequency.csv: missing"):
        datasheet.make(str(run), "sign-off run of commit abc1234", str(out))
    assert list(out.iterdir()) == []
    assert datasheet.main([str(run), "--name", "sign-off run of commit abc1234", "--out", str(out)]) == 1

# =============================================================================
# test_model.py
# Tests of the model, its parameters and its benches' read-outs
# =============================================================================

import math
import os

import pytest

from baftank import agreement, model_bench, model_params, model_sim
from baftank.measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
PARAMS = os.path.join(CASES, "model_tt.params")


def read_params(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            if line.strip() and not line.startswith("#"):
                name, value = line.split()
                values[name] = float(value)
    return values


# =============================================================================
# Equations
# =============================================================================

def test_tank_frequency_known_answer():
    values = {"l_coil": 1e-9, "c_coil": 0.1e-12, "c_bank": 0.5e-12, "c_load": 0.2e-12}
    values.update({f"c_bit{k}": 1e-15 * 2 ** k for k in range(6)})
    frequency, total = model_params.tank_frequency(values, 0, 0.2e-12)
    assert total == pytest.approx(1e-12)
    assert frequency == pytest.approx(5.0329212e9, rel=1e-6)
    _, with_bits = model_params.tank_frequency(values, 0b100001, 0.2e-12)
    assert with_bits - total == pytest.approx(33e-15)


def test_tank_load_scales_coil_loss():
    values = {"g_coil": 1e-3, "g_bank": 0.0, "g_load": 0.0}
    values.update({f"g_bit{k}": 0.0 for k in range(6)})
    assert model_params.tank_load(values, 0, 2 * model_params.F_REF) == pytest.approx(0.25e-3)


# =============================================================================
# Model in Icarus
# =============================================================================

def test_model_frequency_matches_equation(tmp_path):
    values = read_params(PARAMS)
    rows = model_sim.code_table(str(tmp_path), PARAMS)
    for code in (0, 25, 32, 63):
        expected, _ = model_params.tank_frequency(values, code, values[f"c_pair{code >> 3}"])
        assert rows[code][0] == pytest.approx(expected, rel=2e-5)
    setting = 4
    expected_amplitude = (2 / math.pi * values[f"i_tail{setting}"]
                          / model_params.tank_load(values, 32, rows[32][0]))
    assert rows[32][1] == pytest.approx(expected_amplitude, rel=1e-3)
    assert (tmp_path / "frequency.csv").read_text().startswith("code,f_hz,amplitude_v\n")


def test_model_refuses_garbled_parameters(tmp_path):
    garbled = tmp_path / "garbled.params"
    garbled.write_text(open(PARAMS).read().replace("c_bit3", "c_bit3 oops", 1))
    with pytest.raises(MeasureError):
        model_sim.code_table(str(tmp_path), str(garbled))


def test_model_refuses_missing_parameter(tmp_path):
    short = tmp_path / "short.params"
    short.write_text("".join(line for line in open(PARAMS) if not line.startswith("t_wake")))
    with pytest.raises(MeasureError):
        model_sim.code_table(str(tmp_path), str(short))


# =============================================================================
# Read-outs
# =============================================================================

def test_parse_codes_needs_every_code():
    text = "\n".join(f"code {code} f_hz {2.6e9 - code * 6e6:.6e} amplitude_v 0.9" for code in range(63))
    with pytest.raises(MeasureError):
        model_sim.parse_codes(text)
    with pytest.raises(MeasureError):
        model_sim.parse_codes(text + "\ncode 63 f_hz 2.2e9 amplitude_v nan?")


def test_parse_calibrations():
    text = ("calibration own code 26 f_hz 2.442076e+09 error_mhz 2.0761 cycles 885\n"
            "calibration step15_5 code 15 f_hz 2.442978e+09 error_mhz -2.9785 cycles 885\n"
            "calibrations done\n")
    found = model_sim.parse_calibrations(text, expected=2)
    assert found["own"] == (26, 2.0761)
    assert found["step15_5"] == (15, -2.9785)


def test_parse_calibrations_timeout_fails():
    text = ("calibration own timeout code 32\n"
            "calibration step15_5 code 15 f_hz 2.442978e+09 error_mhz -2.9785 cycles 885\n"
            "calibrations done\n")
    with pytest.raises(MeasureError):
        model_sim.parse_calibrations(text, expected=2)


def test_parse_calibrations_unfinished_fails():
    text = "calibration own code 26 f_hz 2.442076e+09 error_mhz 2.0761 cycles 885\n"
    with pytest.raises(MeasureError):
        model_sim.parse_calibrations(text, expected=1)


def test_worst_calibration_either_order():
    first = {"a": (26, 2.0), "b": (15, -3.5)}
    second = {"b": (15, -3.5), "a": (26, 2.0)}
    assert model_bench.worst(first) == (3.5, "b")
    assert model_bench.worst(second) == (3.5, "b")
    with pytest.raises(MeasureError):
        model_bench.worst({})


def test_disagreement_either_order():
    model = {0: 2.64e9, 32: 2.40e9, 63: 2.22e9}
    macro = {0: 2.63e9, 32: 2.405e9, 63: 2.22e9}
    worst, code = agreement.disagreement(model, macro)
    assert code == 0
    assert worst == pytest.approx(100 * (2.64 / 2.63 - 1))
    worst, code = agreement.disagreement(dict(reversed(list(model.items()))), macro)
    assert code == 0
    with pytest.raises(MeasureError):
        agreement.disagreement(model, {0: 2.63e9})

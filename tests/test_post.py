# =============================================================================
# test_post.py
# Known-answer tests of the bench figures
# =============================================================================

import re
from pathlib import Path

import numpy as np
import pytest

from baftank import measure, post, tuning

ROOT = Path(__file__).resolve().parent.parent

UNITS = {"xb0u0": 0, "xb1u0": 1, "xb2u0": 2, "xb3u0": 3, "xb4u0": 4, "xb5u0": 5,
         "xb3u7": 3, "xb4u15": 4, "xb5u31": 5}


def quiet_nets():
    return {net: np.array([0.0]) for net in post.STRESS_NETS}


def test_device_voltages_signs():
    nets = quiet_nets()
    nets["la"] = np.array([1.5])
    nets["lb"] = np.array([0.9])
    nets["tail"] = np.array([0.4])
    pairs = post.device_voltages(nets, 1.2)
    assert pairs["pair xm1 vgs"][0] == pytest.approx(0.5)
    assert pairs["pair xm1 vgd"][0] == pytest.approx(-0.6)
    assert pairs["pair xm1 vds"][0] == pytest.approx(1.1)
    assert pairs["pair xm2 vgd"][0] == pytest.approx(0.6)
    assert pairs["divider xfp xmp vds"][0] == pytest.approx(-1.2)


# =============================================================================
# Bank switches
# =============================================================================

def test_bank_switches_listed_with_their_bits():
    bank = {device: nets for device, nets in post.STRESSED.items() if device.startswith("bank ")}
    assert bank == {f"bank {unit} xsw": (f"{unit}_na", f"gate{bit}", f"{unit}_nb") for unit, bit in UNITS.items()}


def test_bank_switch_terminal_pairs():
    nets = quiet_nets()
    nets["gate4"] = np.array([1.2])
    nets["xb4u15_na"] = np.array([0.3])
    nets["xb4u15_nb"] = np.array([-0.1])
    pairs = post.device_voltages(nets, 1.2)
    assert pairs["bank xb4u15 xsw vgs"][0] == pytest.approx(1.3)
    assert pairs["bank xb4u15 xsw vgd"][0] == pytest.approx(0.9)
    assert pairs["bank xb4u15 xsw vds"][0] == pytest.approx(0.4)
    assert pairs["bank xb4u0 xsw vgs"][0] == pytest.approx(1.2)
    assert pairs["bank xb5u31 xsw vgs"][0] == pytest.approx(0.0)


@pytest.mark.parametrize("order", ["bank first", "pair first"])
@pytest.mark.parametrize("bank_higher", [True, False])
def test_worst_device_bank_or_pair(order, bank_higher):
    nets = {net: np.array([0.6 if net.startswith("div") else 0.0]) for net in post.STRESS_NETS}
    for net in ("la", "lo_p", "lo_n", "buf_tail"):
        nets[net] = np.array([1.25])
    nets["lb"], nets["tail"] = np.array([1.2]), np.array([0.1])
    nets["gate5"] = np.array([1.2 if bank_higher else 0.0])
    nets["xb5u31_na"] = np.array([-0.13])
    nets["xb5u31_nb"] = np.array([0.4])
    pairs = post.device_voltages(nets, 1.2)
    keys = sorted(pairs, key=lambda name: name.startswith("bank") == (order == "pair first"))
    device, worst = measure.worst_voltage({key: pairs[key] for key in keys})
    if bank_higher:
        assert (device, worst) == ("bank xb5u31 xsw vgd", pytest.approx(1.33))
    else:
        assert device in ("pair xm1 vds", "pair xm2 vgs")
        assert worst == pytest.approx(1.15)


def test_missing_bank_net_fails():
    nets = quiet_nets()
    del nets["xb3u7_nb"]
    with pytest.raises(measure.MeasureError, match="xb3u7_nb"):
        post.device_voltages(nets, 1.2)


# =============================================================================
# Probes of the macro benches
# =============================================================================

def test_every_stress_net_has_a_macro_probe():
    assert sorted(post.PROBES) == post.STRESS_NETS
    for unit in UNITS:
        assert post.PROBES[f"{unit}_na"] == f"v(xvco.xbank.{unit}_na)"
        assert post.PROBES[f"{unit}_nb"] == f"v(xvco.xbank.{unit}_nb)"
    assert post.PROBES["gate3"] == "v(xvco.xbank.gate3)"


def test_tuning_traces_hold_every_probe():
    for net, probe in post.PROBES.items():
        assert tuning.TRACES[net] == probe


def test_startup_deck_writes_and_saves_every_stress_net():
    text = (ROOT / "benches" / "startup.sp").read_text()
    joined = re.sub(r"\n\+", " ", text)
    written = re.search(r"^wrdata stress\.txt (.*)$", joined, re.M).group(1).split()
    assert sorted(written) == post.STRESS_NETS
    lets = dict(re.findall(r"^let (\w+)\s*= (v\([^()]*\))\s*$", joined, re.M))
    saved = re.search(r"^save (.*)$", joined, re.M).group(1).split()
    for net in post.STRESS_NETS:
        assert lets[net] == post.PROBES[net]
        assert post.PROBES[net] in saved


def test_report_format(capsys):
    post.report("wakeup_ns", 12.3456789)
    assert capsys.readouterr().out == "wakeup_ns = 12.346\n"


def test_unknown_bench_is_refused():
    assert post.main(["post", "nonsense"]) == 2


def test_missing_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.main(["post", "startup"]) == 1

# =============================================================================
# test_post.py
# Known-answer tests of the bench figures
# =============================================================================

import numpy as np
import pytest

from baftank import post


def test_device_voltages_signs():
    nets = {net: np.array([0.0]) for net in
            {n for terminals in post.STRESSED.values() for n in terminals} - {"vdd", "vss"}}
    nets["la"] = np.array([1.5])
    nets["lb"] = np.array([0.9])
    nets["tail"] = np.array([0.4])
    pairs = post.device_voltages(nets, 1.2)
    assert pairs["pair xm1 vgs"][0] == pytest.approx(0.5)
    assert pairs["pair xm1 vgd"][0] == pytest.approx(-0.6)
    assert pairs["pair xm1 vds"][0] == pytest.approx(1.1)
    assert pairs["pair xm2 vgd"][0] == pytest.approx(0.6)
    assert pairs["divider xfp xmp vds"][0] == pytest.approx(-1.2)


def test_report_format(capsys):
    post.report("wakeup_ns", 12.3456789)
    assert capsys.readouterr().out == "wakeup_ns = 12.346\n"


def test_unknown_bench_is_refused():
    assert post.main(["post", "nonsense"]) == 2


def test_missing_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.main(["post", "startup"]) == 1

# =============================================================================
# test_post.py
# Known-answer tests of the bench figures
# =============================================================================

import pytest

from baftank import post


def test_report_format(capsys):
    post.report("wakeup_ns", 12.3456789)
    assert capsys.readouterr().out == "wakeup_ns = 12.346\n"


def test_unknown_bench_is_refused():
    assert post.main(["post", "nonsense"]) == 2


def test_missing_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.main(["post", "startup"]) == 1

# ==============================================================================
# test_thd_sweep.py          THD sweep printout, record and figure
# ==============================================================================

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "records"))

import thd_sweep  # noqa: E402


def run_folder(tmp_path, post="thd_sweep_post.log"):
    run = tmp_path / "spec" / "thd_sweep" / "slow_cold_fin_5000.0"
    run.mkdir(parents=True)
    shutil.copy(CASES / "thd_sweep_run.log", run / "run.log")
    shutil.copy(CASES / post, run / "post.log")
    return tmp_path


def clean(thd=-90.0):
    points = {level: (level / 1e3, thd) for level in thd_sweep.LEVELS}
    return {"gain_db": 0.0, "code": 7, "settle": 1, "points": points}


def test_run_gives_points_and_guard(tmp_path):
    figures, guards = thd_sweep.read_run(run_folder(tmp_path))
    run = thd_sweep.result(figures)
    assert run["gain_db"] == pytest.approx(-0.0813821)
    assert run["code"] == 7 and run["settle"] == 2
    assert run["points"][200] == (0.2, -117.61)
    assert run["points"][600] is None and run["points"][1200] is None
    assert guards == ["guard failed: output common mode 412.5 mV, supply current 96.2 uA, no figure"]


def test_missing_points_failed_and_departure_named(tmp_path):
    figures, _ = thd_sweep.read_run(run_folder(tmp_path))
    results = {tone: clean() for tone in thd_sweep.TONES}
    results[5e3] = thd_sweep.result(figures)
    results[100e3] = None
    text, failed = thd_sweep.record(results, [], "signoff sim", "`abc`", 10, 3)
    assert failed
    assert "| 5 | 0.4 | 0.4038 | 0.4000 | -58.40 | above -60 dBc |" in text
    assert "| 5 | 0.6 | 0.6056 | FAILED | FAILED | FAILED |" in text
    assert "| 100 | 1.2 | FAILED | FAILED | FAILED | FAILED |" in text
    assert "| 100 | FAILED | FAILED | FAILED |" in text
    assert "THD rises above -60 dBc at 5 kHz at 0.4 Vppd." in text
    assert "10 of the 30 points failed" in text


def test_clean_sweep_stays_below():
    results = {tone: clean() for tone in thd_sweep.TONES}
    text, failed = thd_sweep.record(results, [], "signoff sim", "`abc`", 10, 3)
    assert not failed
    assert "THD never rises above -60 dBc" in text
    assert text.count("| -90.00 |") == 30


def test_failed_run_note_fails_record():
    results = {tone: clean() for tone in thd_sweep.TONES}
    text, failed = thd_sweep.record(results, ["5 kHz: signoff sim exited 1"], "signoff sim", "`abc`", 10, 3)
    assert failed
    assert "- 5 kHz: signoff sim exited 1" in text


def test_garbled_or_missing_run_fails(tmp_path):
    with pytest.raises(ValueError, match="thd_200_dbc"):
        thd_sweep.read_run(run_folder(tmp_path, "thd_sweep_garbled.log"))
    with pytest.raises(ValueError, match="0 run folders"):
        thd_sweep.read_run(tmp_path / "empty")
    with pytest.raises(ValueError, match="no gain_db"):
        thd_sweep.result({"code": [7.0]})


def test_figure_drawn(tmp_path):
    results = {tone: clean() for tone in thd_sweep.TONES}
    results[50e3] = None
    thd_sweep.draw(results, "test", tmp_path / "thd_sweep.png")
    assert (tmp_path / "thd_sweep.png").stat().st_size > 1000

# ==============================================================================
# test_usage_notes.py        Usage-note printout and tables
# ==============================================================================

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "usage"
sys.path.insert(0, str(ROOT / "records"))

import usage_notes  # noqa: E402

LOGS = {"usage_trimstep": "trimstep_run.log", "usage_short": "short_run.log",
        "usage_ibias": "ibias_run.log"}
CORNERS = [{"name": "typ", "process": "tt", "vdd": 1.2, "temp": 27},
           {"name": "slow_cold", "process": "ss", "vdd": 1.08, "temp": -40, "res": "bcs", "cap": "bcs"},
           {"name": "fast_hot", "process": "ff", "vdd": 1.32, "temp": 85, "res": "wcs", "cap": "wcs"},
           {"name": "fast_cold", "process": "ff", "vdd": 1.32, "temp": -40, "res": "wcs", "cap": "wcs"}]


def run_folder(tmp_path, bench, log):
    run = tmp_path / bench / "spec" / bench / "typ"
    run.mkdir(parents=True)
    shutil.copy(CASES / log, run / "run.log")
    return tmp_path / bench


def read_all(tmp_path):
    results = {}
    for bench, log in LOGS.items():
        figures, _ = usage_notes.read_run(run_folder(tmp_path, bench, log), bench)
        for corner in usage_notes.CORNERS:
            results[(bench, corner)] = figures
    return results


def test_run_gives_figures_and_messages(tmp_path):
    figures, messages = usage_notes.read_run(run_folder(tmp_path, "usage_trimstep", LOGS["usage_trimstep"]),
                                             "usage_trimstep")
    assert usage_notes.value(figures, "dc_07_glitch_mv") == pytest.approx(144.52)
    assert usage_notes.gaps("usage_trimstep", figures) == ["sine_70_settle_us"]
    assert messages == ["trimstep: sine 70 still 1.4 mV off at the end of the run, no settling figure"]

    figures, messages = usage_notes.read_run(run_folder(tmp_path, "usage_ibias", LOGS["usage_ibias"]),
                                             "usage_ibias")
    assert messages == []
    assert usage_notes.gaps("usage_ibias", figures) == [
        "tied_cm_mv", "tied_out_mv", "tied_idd_ua", "tied_drift_mv", "tied_gain_db"]


def test_missing_figures_written_as_such(tmp_path):
    results = read_all(tmp_path)
    results[("usage_short", "fast_cold")] = None
    text, failed = usage_notes.record(results, CORNERS, [], "signoff sim", "`abc`", "usage-notes-abc", 10, 3)
    assert failed
    assert ("| 0 to 7, DC | Glitch (mV) | 144.5 | 144.5 | 144.5 | 144.5 | 144.5 |") in text
    assert ("| 7 to 0, 20 kHz sine | Settling to 1 mV (us) | no figure | no figure | no figure "
            "| no figure | no figure |") in text
    assert ("| outp to ground | Supply current, shorted (mA) | 5.169 | 5.169 | 5.169 | no figure "
            "| 5.169 |") in text
    assert "| tied to vdd | Supply current (uA) | no figure |" in text
    assert "| open | no | no | no | no |" in text
    assert "| fast_hot | ff | 1.32 | 85 | wcs | wcs | 0 |" in text
    assert "The largest glitch is 144.5 mV, for the step from 0 to 7 with the DC input" in text
    assert ("| tied to vdd | Drift over 100 us (mV) | no figure | no figure | no figure | no figure "
            "| no figure |") in text


def test_clean_runs_pass_and_range_spans_corners(tmp_path):
    results = read_all(tmp_path)
    complete = dict(results[("usage_trimstep", "typ")], sine_70_settle_us=[0.97])
    tied = {name.replace("open", "tied"): values for name, values in results[("usage_ibias", "typ")].items()
            if name.startswith("open")}
    for corner in usage_notes.CORNERS:
        results[("usage_trimstep", corner)] = complete
        results[("usage_ibias", corner)] = dict(results[("usage_ibias", corner)], **tied)
    results[("usage_trimstep", "slow_cold")] = dict(complete, dc_34_glitch_mv=[120.04])
    text, failed = usage_notes.record(results, CORNERS, [], "signoff sim", "`abc`", "usage-notes-abc", 10, 3)
    assert not failed
    assert "| 3 to 4, DC | Glitch (mV) | 96.7 | 120.0 | 96.7 | 96.7 | 96.7 to 120.0 |" in text
    assert "no figure" not in text
    assert "Runs without figures" not in text


def test_failed_run_note_fails_record(tmp_path):
    results = read_all(tmp_path)
    text, failed = usage_notes.record(results, CORNERS, ["usage_short at typ: signoff sim exited 1"],
                                      "signoff sim", "`abc`", "usage-notes-abc", 10, 3)
    assert failed
    assert "- usage_short at typ: signoff sim exited 1" in text


def test_garbled_or_missing_run_fails(tmp_path):
    with pytest.raises(ValueError, match="normal_gain_db"):
        usage_notes.read_run(run_folder(tmp_path, "usage_ibias", "ibias_garbled.log"), "usage_ibias")
    with pytest.raises(ValueError, match="0 run folders"):
        usage_notes.read_run(tmp_path / "empty", "usage_short")
    with pytest.raises(ValueError, match="printed 2 times"):
        usage_notes.value({"code": [3.0, 4.0]}, "code")

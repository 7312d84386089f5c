# ==============================================================================
# test_trim_table.py         Trim table printout, residuals and codes
# ==============================================================================

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "records"))

import trim_table  # noqa: E402
from aafmeas import fit  # noqa: E402

ROWS = {"model_fc": {"name": "model_fc", "min": 235, "max": 265},
        "model_cutoff": {"name": "model_cutoff", "min": -3, "max": 3}}
EVERY = (307.0, 287.0, 269.0, 253.0, 239.0, 226.0, 215.0, 243.75)


def run_folder(tmp_path, case):
    """A signoff sim folder holding one bench run with this printout."""
    folder = tmp_path / "spec" / trim_table.BENCH / "typ_temp_-40.0"
    folder.mkdir(parents=True)
    shutil.copy(CASES / case, folder / trim_table.LOG)
    return tmp_path


def test_printout_gives_code_and_residual(tmp_path):
    found = trim_table.read_run(run_folder(tmp_path, "trim_table_run.log"))
    assert found.code == 3
    assert found.model_khz == pytest.approx(253.34)
    assert found.residual_pct == pytest.approx(1.336)
    assert found.every_khz[0] == pytest.approx(307.865)


def test_table_columns(tmp_path):
    results = {("typ", -40): trim_table.read_run(run_folder(tmp_path, "trim_table_run.log"))}
    text, failed = trim_table.trim_table(["typ"], results)
    assert failed
    assert "| typ | -40 | 3 | 253.34 | +1.34 | 255.15 | -0.71 |" in text
    assert "| typ | 27 | FAILED | FAILED | FAILED | FAILED | FAILED |" in text
    codes = trim_table.code_table(["typ"], results)
    assert "| typ | -40 | 307.87 | 287.25 | 269.24 | **253.34** | 239.18 | 226.50 | 215.07 | 204.75 |" in codes
    assert "| typ | 85 | " + " | ".join(["FAILED"] * 8) + " |" in codes


def test_findings_name_largest_residual_and_target():
    low = trim_table.Entry(code=7, model_khz=243.75, transistor_khz=245.0, error_pct=-0.51, every_khz=EVERY)
    close = trim_table.Entry(code=3, model_khz=253.0, transistor_khz=252.0, error_pct=0.4,
                             every_khz=EVERY[:3] + (253.0,) + EVERY[4:])
    results = {("slow_cold", -40): low, ("slow_cold", 27): None, ("typ", 27): close}
    assert low.residual_pct == pytest.approx(-2.5)
    text = trim_table.findings(["typ", "slow_cold"], results, ROWS)
    assert "The largest residual is -2.50 % (243.75 kHz), slow_cold at -40 C (code 7)." in text
    assert "within the 235 to 265 kHz row" in text
    assert "Every run holds the ±2.5 % design target." in text
    assert "(typ 3, slow_cold 7)" in text
    assert "is -0.51 %, slow_cold at -40 C (code 7), against the -3 to 3 % row" in text
    assert "Runs that failed (1 of 3)" in text


def test_missing_run_fails(tmp_path):
    with pytest.raises(ValueError, match="0 files command.log"):
        trim_table.read_run(tmp_path)


def test_garbled_line_fails(tmp_path):
    with pytest.raises(ValueError, match="fc_code5_khz"):
        trim_table.read_run(run_folder(tmp_path, "trim_table_garbled.log"))


def test_short_printout_fails(tmp_path):
    with pytest.raises(fit.FitError, match="figure fc_code5_khz is missing"):
        trim_table.read_run(run_folder(tmp_path, "trim_table_short.log"))


def test_code_run_disagreeing_with_model_run_fails():
    figures = trim_table.read_figures((CASES / "trim_table_run.log").read_text())
    figures["fc_code3_khz"] = [253.5]
    with pytest.raises(fit.FitError, match="differs from fc_khz"):
        trim_table.entry(figures)


def test_corners_apart_in_temperature_alone_are_named():
    hot = {"name": "fast_hot", "process": "ff", "vdd": 1.32, "temp": 85, "res": "wcs", "params": {"rsrc": 1000}}
    cold = dict(hot, name="fast_cold", temp=-40)
    typical = {"name": "typ", "process": "tt", "vdd": 1.2, "temp": 27, "params": {"rsrc": 1000}}
    assert trim_table.alike([typical, hot, cold]) == (
        "fast_hot and fast_cold differ in their temperature alone, so at each temperature of this table "
        "they are run with the same settings.\n")
    assert trim_table.alike([typical, hot]) == ""

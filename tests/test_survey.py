# ==============================================================================
# test_survey.py             Survey printout and table
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "records"))

import survey  # noqa: E402


def device(name, cell):
    return survey.Device(tuple(name.split(".")), cell, "sg13_lv_nmos")


FOUND = [device("xbias.xmni", "bias"), device("xop1.xmt1", "opamp"),
         device("xop1.xm2p", "opamp"), device("xc1p.xs0", "trimcap")]
ROLES = {"xc1p.xs0": "switch"}


def test_printout_gives_margin():
    printout = survey.read_printout((CASES / "survey_run.log").read_text())
    assert sorted(printout) == sorted(d.name for d in FOUND)
    figures = survey.figures(printout["xbias.xmni"])
    assert figures["margin"] == pytest.approx(0.05)
    assert figures["overdrive"] == pytest.approx(0.08)
    assert figures["id"] == pytest.approx(5e-6)


def test_low_device_listed_first_and_switch_not_judged():
    printout = survey.read_printout((CASES / "survey_run.log").read_text())
    text, failed = survey.table(FOUND, ROLES, ["typ"], {"typ": printout})
    low = text.split("## 2.")[0]
    assert not failed
    assert "| xop1.xmt1 | typ | -90.0 |" in low
    assert "xc1p.xs0" not in low and "xbias.xmni" not in low
    assert "| xc1p.xs0 | typ | 1.0 | 50.0 | -49.0 |" in text


def test_missing_device_shows_failed():
    printout = survey.read_printout((CASES / "survey_run.log").read_text())
    del printout["xop1.xm2p"]
    text, failed = survey.table(FOUND, ROLES, ["typ", "fast_hot"], {"typ": printout, "fast_hot": None})
    assert failed
    assert "| xop1.xm2p | typ | FAILED |" in text
    assert "| xbias.xmni | fast_hot | FAILED |" in text


def test_garbled_device_line_fails():
    with pytest.raises(ValueError, match="xop1.xmt1"):
        survey.read_printout((CASES / "survey_garbled.log").read_text())


# ------------------------------------------------------------------------------
# Several sims at once
# ------------------------------------------------------------------------------

def test_every_run_gives_a_value_or_a_note(tmp_path):
    def read(out):
        if out.name == "garbled":
            raise ValueError("no figure")
        return out.name, ["guard withheld a figure"] if out.name == "guarded" else []

    runs = [(name, ["deck.toml", "bench"], tmp_path / name) for name in ("clean", "garbled", "guarded")]
    values, notes = survey.simulate_all("true", runs, 2, read)
    assert values == ["clean", None, "guarded"]
    assert notes == ["garbled: no figure", "guarded: guard withheld a figure"]
    assert (tmp_path / "clean" / "signoff.log").is_file()


def test_failed_sim_is_a_note_and_not_read(tmp_path):
    def read(out):
        raise AssertionError("a failed sim must not be read")

    values, notes = survey.simulate_all("false", [("one", ["deck.toml"], tmp_path / "one")], 1, read)
    assert values == [None]
    assert notes == ["one: signoff sim exited 1: no message"]


# ------------------------------------------------------------------------------
# Runs that exit only because rows missed
# ------------------------------------------------------------------------------

class _Result:
    def __init__(self, returncode, stdout):
        self.returncode, self.stdout = returncode, stdout


def test_a_run_with_only_missed_rows_is_read():
    out = ("cutoff x: shape_db=-0.5\n"
           "row cutoff, met: 250.26 kHz (at least 235, at most 265) at x\n"
           "row butterworth_shape, missed: -0.5073 dB (at least -0.3, at most 0.3) at x\n")
    assert survey.rows_missed(_Result(1, out)) == ["butterworth_shape"]


def test_a_row_without_figure_keeps_the_run_failed():
    out = ("row cutoff, met: 250.26 kHz (at least 235, at most 265) at x\n"
           "row peaking, no figure: the run printed none at x\n")
    assert survey.rows_missed(_Result(1, out)) == []
    assert survey.rows_missed(_Result(2, "row cutoff, missed: 1 kHz at x\n")) == []
    assert survey.rows_missed(_Result(1, "ngspice crashed\n")) == []

# ==============================================================================
# test_crossings.py          Crossing printout and table
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "records"))

import crossings  # noqa: E402

SPECIFICATION = [
    {"name": "pm_dm1", "figure": "stability.pm_dm1_deg", "min": 55, "unit": "deg"},
    {"name": "pm_dm1_open", "figure": "stability.pm_dm1_deg", "min": 60, "at": {"cload": 0}},
    {"name": "sampled", "figure": "stability.ugf_dm1_mhz", "max": 1, "samples": 30},
]
ROWS = crossings.limits(SPECIFICATION)


def test_printout_gives_every_figure():
    figures = crossings.read_figures((CASES / "crossings_run.log").read_text())
    assert figures == {"fc_search": [2.0352e5, 3.0722e5], "code": [7.0],
                       "pm_dm1_deg": [51.4], "ugf_dm1_mhz": [28.2]}


def test_run_labels_follow_rows():
    assert crossings.labels(SPECIFICATION) == {"": "", "cload_0": "cload=0"}
    assert sorted(ROWS) == [("stability.pm_dm1_deg", ""), ("stability.pm_dm1_deg", "cload=0")]


def test_missed_row_marked_and_missing_figure_failed():
    figures = crossings.read_figures((CASES / "crossings_run.log").read_text())
    short = {name: values for name, values in figures.items() if name != "ugf_dm1_mhz"}
    results = {("stability", "cold"): {"": figures, "cload=0": figures},
               ("stability", "hot"): {"": short},
               ("startup", "cold"): None, ("startup", "hot"): None}
    text, failed = crossings.table(["stability", "startup"], ["cold", "hot"], results, ROWS)
    assert failed
    assert "| stability | pm_dm1_deg | at least 55 deg | 51.4 (miss) | 51.4 (miss) |" in text
    assert "| stability | ugf_dm1_mhz |  | 28.2 | FAILED |" in text
    assert "| stability | fc_search |  | 2.0352e+05..3.0722e+05 |" in text
    assert "| stability cload=0 | pm_dm1_deg | at least 60 | 51.4 (miss) | FAILED |" in text
    assert "| startup | (no figure) |  | FAILED | FAILED |" in text


def test_garbled_figure_line_fails():
    with pytest.raises(ValueError, match="pm_dm1_deg"):
        crossings.read_figures((CASES / "crossings_garbled.log").read_text())

# ==============================================================================
# test_rules.py              LU.b and wide-metal spacing on small built cells
# ==============================================================================

import importlib.util
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "rules"
SCRIPT = ROOT / "layout" / "rules.py"

spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

LAYERS = tomllib.loads((CASES / "layers.toml").read_text())
LATCHUP = tomllib.loads((CASES / "latchup.toml").read_text())["case"]
SPACING = tomllib.loads((CASES / "spacing.toml").read_text())["case"]

SPACING_FIGURES = ("m1_wide_space_violations", "mx_wide_space_violations",
                   "huge_space_violations", "tm2_wide_space_violations")
PRINTED = ("lub_worst_um",) + SPACING_FIGURES + ("space_violations",)


# ------------------------------------------------------------------------------
# Cell building
# ------------------------------------------------------------------------------

def draw(layout, cell, table):
    for name, boxes in table.items():
        index = layout.layer(*LAYERS[name])
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))


def build(path, *cases):
    """Write one GDS with the shapes of every case in cell TOP."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for case in cases:
        draw(layout, top, case["shapes"])
        if "child" in case:
            child = layout.create_cell(f"{case['name']}_child")
            draw(layout, child, case["child"])
            top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(*case["child_origin"]))))
    layout.write(str(path))
    return path


def case(table, name):
    return next(entry for entry in table if entry["name"] == name)


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("entry", [entry for entry in LATCHUP if "lub_worst_um" in entry],
                         ids=lambda entry: entry["name"])
def test_latchup_distance(tmp_path, entry):
    layout, cell = rules.load(build(tmp_path / "case.gds", entry), "TOP")
    assert rules.lub_worst_um(layout, cell) == pytest.approx(entry["lub_worst_um"], abs=0.01)


@pytest.mark.parametrize("entry", [entry for entry in LATCHUP if "error" in entry],
                         ids=lambda entry: entry["name"])
def test_latchup_unmeasurable(tmp_path, entry):
    path = build(tmp_path / "case.gds", entry)
    layout, cell = rules.load(path, "TOP")
    with pytest.raises(rules.RuleError, match=re.escape(entry["error"])):
        rules.lub_worst_um(layout, cell)

    result = run_script(path, "--cell", "TOP")
    assert result.returncode != 0
    assert entry["error"] in result.stderr
    assert result.stdout == ""


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("entry", SPACING, ids=lambda entry: entry["name"])
def test_spacing_counts(tmp_path, entry):
    layout, cell = rules.load(build(tmp_path / "case.gds", entry), "TOP")
    expected = {figure: entry["expect"].get(figure, 0) for figure in SPACING_FIGURES}
    assert rules.spacing_counts(layout, cell) == expected


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_script_prints_figures(tmp_path):
    path = build(tmp_path / "cell.gds", case(LATCHUP, "tie_at_19um"), case(SPACING, "metal1_plates_0u21"))
    result = run_script(path, "--cell", "TOP")
    assert result.returncode == 0, result.stderr

    lines = [line.split(" = ") for line in result.stdout.splitlines()]
    assert [name for name, _ in lines] == list(PRINTED)
    printed = dict(lines)
    assert float(printed["lub_worst_um"]) == pytest.approx(19.0, abs=0.01)
    assert [int(printed[name]) for name in PRINTED[1:]] == [1, 0, 1, 0, 2]


def test_missing_file(tmp_path):
    path = tmp_path / "absent.gds"
    with pytest.raises(rules.RuleError, match="no such file"):
        rules.measure(path, "TOP")
    result = run_script(path, "--cell", "TOP")
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert result.stdout == ""


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is no layout stream\n" * 8)
    with pytest.raises(rules.RuleError, match="cannot be read"):
        rules.measure(path, "TOP")
    result = run_script(path, "--cell", "TOP")
    assert result.returncode != 0
    assert "cannot be read" in result.stderr
    assert result.stdout == ""


def test_missing_cell(tmp_path):
    path = build(tmp_path / "cell.gds", case(LATCHUP, "tie_at_19um"))
    with pytest.raises(rules.RuleError, match="no cell named absent_top"):
        rules.measure(path, "absent_top")
    result = run_script(path, "--cell", "absent_top")
    assert result.returncode != 0
    assert "no cell named absent_top" in result.stderr
    assert result.stdout == ""


# ------------------------------------------------------------------------------
# Netlist of the same layout
# ------------------------------------------------------------------------------

def labelled(path, *ports):
    """The 19 um latch-up case with port labels on Metal1 in cell TOP."""
    build(path, case(LATCHUP, "tie_at_19um"))
    layout = db.Layout()
    layout.read(str(path))
    index = layout.layer(*LAYERS["metal1"])
    for number, port in enumerate(ports):
        layout.cell("TOP").shapes(index).insert(db.DText(port, db.DTrans(db.DVector(number, 0))))
    layout.write(str(path))
    return path


def test_netlist_with_the_labelled_ports(tmp_path):
    path = labelled(tmp_path / "cell.gds", "a", "b", "vss")
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* extracted\n.subckt TOP b a vss\nR1 a b 1k\n.ends\n")
    result = run_script(path, "--cell", "TOP", "--netlist", netlist)
    assert result.returncode == 0, result.stderr
    assert "lub_worst_um = 19.0" in result.stdout


@pytest.mark.parametrize("text, message", [
    (".subckt TOP a b\n.ends\n", "differ from the labels"),
    (".subckt TOP a b vss vdd\n.ends\n", "differ from the labels"),
    (".subckt OTHER a b vss\n.ends\n", "no subcircuit TOP"),
])
def test_netlist_of_another_layout_fails(tmp_path, text, message):
    path = labelled(tmp_path / "cell.gds", "a", "b", "vss")
    netlist = tmp_path / "cell.spice"
    netlist.write_text(text)
    with pytest.raises(rules.RuleError, match=message):
        rules.measure(path, "TOP", netlist)
    result = run_script(path, "--cell", "TOP", "--netlist", netlist)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_netlist_fails(tmp_path):
    path = labelled(tmp_path / "cell.gds", "a")
    with pytest.raises(rules.RuleError, match="no such netlist"):
        rules.measure(path, "TOP", tmp_path / "absent.spice")


# ------------------------------------------------------------------------------
# Passive cells
# ------------------------------------------------------------------------------

def test_passive_cell_counts_no_nplus(tmp_path):
    path = build(tmp_path / "cell.gds", case(SPACING, "metal1_plates_0u21"))
    result = run_script(path, "--cell", "TOP", "--passive")
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["nplus_areas"] + list(PRINTED[1:])
    assert dict(line.split(" = ") for line in result.stdout.splitlines())["nplus_areas"] == "0"


def test_passive_cell_counts_each_nplus_area(tmp_path):
    path = build(tmp_path / "cell.gds", case(LATCHUP, "tie_at_19um"))
    layout, cell = rules.load(path, "TOP")
    assert rules.nplus_areas(layout, cell) == 1
    assert rules.measure(path, "TOP", passive=True)["nplus_areas"] == 1

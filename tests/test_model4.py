# ==============================================================================
# test_model4.py             Fourth-order model against the ladder's network
# ==============================================================================

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "sizing"))

import ladder  # noqa: E402
from benches import model  # noqa: E402

MODEL = (ROOT / "model" / "aaf4.va").read_text()
CARD = (ROOT / "benches" / "model4.sp").read_text()

# I(sK) <+ (V(sK) + V(node)) / name for a crossed branch, with - for a straight one
# each string is a tee: the half at the summing node, then the half at its source
HALF = re.compile(r"I\(s(\d), (\w+)\)\s*<\+\s*V\(s(\d), (\w+)\)\s*/\s*\((\w+) / 2\)")
FAR = re.compile(r"I\((\w+)\)\s*<\+\s*\(V\((\w+)\)\s*([+-])\s*V\((\w+)\)\)\s*/\s*\((\w+) / 2\)")


def va_parameters():
    return set(re.findall(r"^\s*parameter\s+(?:real|integer)\s+(\w+)", MODEL, re.MULTILINE))


def header(folder, *lines):
    path = folder / "header.spice"
    path.write_text("\n".join(["* typ", ".param vdd=1.2", *lines]) + "\n")
    return path


# ------------------------------------------------------------------------------
# Order from the header
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("include, order", [("aaf.inc", 2), ("aaf4.inc", 4)])
def test_order_follows_the_included_file(tmp_path, include, order):
    path = header(tmp_path, f'.include "{ROOT / "benches" / include}"')
    assert model.order(path) == order


def test_order_set_in_the_header_itself(tmp_path):
    assert model.order(header(tmp_path, ".param order = 4")) == 4


def test_header_without_order_fails(tmp_path):
    with pytest.raises(model.BenchError, match="nowhere"):
        model.order(header(tmp_path))


def test_two_orders_fail(tmp_path):
    path = header(tmp_path, f'.include "{ROOT / "benches" / "aaf.inc"}"',
                  f'.include "{ROOT / "benches" / "aaf4.inc"}"')
    with pytest.raises(model.BenchError, match=r"\[2, 4\]"):
        model.order(path)


def test_files_outside_the_project_are_not_read(tmp_path):
    outside = tmp_path / "kit.lib"
    outside.write_text(".param order=4\n")
    with pytest.raises(model.BenchError, match="nowhere"):
        model.order(header(tmp_path, f".include {outside}"))


def test_order_without_a_model_fails(tmp_path):
    with pytest.raises(model.BenchError, match="no model for order 3"):
        model.order(header(tmp_path, ".param order=3"))


# ------------------------------------------------------------------------------
# Model against sizing/ladder.py
# ------------------------------------------------------------------------------

def test_every_branch_enters_its_integrator_with_its_sign():
    far = {middle: (same, sign, source, name) for middle, same, sign, source, name in FAR.findall(MODEL)}
    terms = {}
    for node, middle, same, middle_again, name in HALF.findall(MODEL):
        assert middle == middle_again and far[middle][0] == middle and far[middle][3] == name, name
        terms[name] = (int(node), int(same), far[middle][1], far[middle][2])
    assert set(terms) == {"r1"} | {name for name, *_ in ladder.BRANCHES if name != "rin1"}
    for name, source, to, sign, _, _ in ladder.BRANCHES:
        node, same, written, state = terms["r1" if name == "rin1" else name]
        assert node == same == to, name
        assert written == ("+" if sign > 0 else "-"), name
        assert state == ("vi" if source == "in" else source), name


def test_bench_reads_every_branch_of_the_ladder():
    assert model.FILTERS[4].branches == tuple(name for name, *_ in ladder.BRANCHES)


def test_card_sets_only_parameters_of_the_model():
    card = re.findall(r"\b(\w+)=\{(\w+)\}", CARD)
    assert {name for name, _ in card} <= va_parameters()
    assert {name for name, *_ in ladder.BRANCHES} <= {name for name, _ in card}


def test_card_takes_each_branch_from_its_own_figure():
    card = dict(re.findall(r"\b(\w+)=\{(\w+)\}", CARD))
    for name in model.FILTERS[4].branches:
        assert card[name] == name


# ------------------------------------------------------------------------------
# Op-amp of each integrator
# ------------------------------------------------------------------------------

def top(folder, *cards):
    path = folder / "top.spice"
    path.write_text("\n".join([".subckt top a b", *cards, ".ends top"]) + "\n")
    return path


def test_op_amps_are_read_in_integrator_order(tmp_path):
    path = top(tmp_path, "xop2    s2n s2p v2p v2n vcm cm2 cm2 ib2 vdd vss   opamp",
               "xop1    s1n s1p v1p v1n vcm cm1 cm1 ib1 vdd vss   opamp",
               "xc1p    s1p v1p trim0 trim1 trim2 vdd vss          trimcap")
    assert model.opamp_cells(path) == ["opamp", "opamp"]


def test_missing_integrator_fails(tmp_path):
    path = top(tmp_path, "xop1 a b c d e f g h i j opamp", "xop3 a b c d e f g h i j opamp")
    with pytest.raises(model.BenchError, match=r"only \[1, 3\]"):
        model.opamp_cells(path)


def test_unmeasured_cell_fails(tmp_path):
    path = top(tmp_path, "xop1 a b c d e f g h i j opamp_fast")
    with pytest.raises(model.BenchError, match="measures no opamp_fast"):
        model.opamp_cells(path)


@pytest.mark.parametrize("order", sorted(model.FILTERS))
def test_every_op_amp_of_the_tops_is_measured(order):
    cells = model.opamp_cells(model.FILTERS[order].top)
    assert len(cells) == order
    assert model.FILTERS[order].each_opamp or len(set(cells)) == 1

# ==============================================================================
# test_nodesets.py           Node sets fitted to the corner operating points
# ==============================================================================

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("nodesets", ROOT / "benches" / "nodesets.py")
nodesets = importlib.util.module_from_spec(spec)
spec.loader.exec_module(nodesets)

SUPPLIES = {"typ": 1.2, "slow_cold": 1.08, "fast_hot": 1.32, "fast_cold": 1.32}


def dumps(values):
    """Operating points where each net follows its own function of the supply."""
    return {corner: {"vdd": vdd, **{net: rule(vdd, corner) for net, rule in values.items()}}
            for corner, vdd in SUPPLIES.items()}


def evaluated(line, vdd):
    match = re.fullmatch(r"\.nodeset v\((\S+)\)=\{(.+)\}", line)
    assert match, line
    return match.group(1), eval(match.group(2).replace("vdd", repr(vdd)))


def test_dump_is_read():
    values = nodesets.read_dump("vdd = 1.2000e+00\nxdut.xop1.o1p = 8.27e-01\n\n")
    assert values == {"vdd": 1.2, "xdut.xop1.o1p": 0.827}


def test_garbled_dump_fails():
    with pytest.raises(ValueError):
        nodesets.read_dump("vdd = 1.2\nxdut.cm1 = \n")
    with pytest.raises(ValueError):
        nodesets.read_dump("xdut.cm1 = 0.6\n")


def test_only_named_nets_of_the_filter():
    names = ["vdd", "ibias", "outp", "srcp", "xdut.cm1", "xdut.xop1.o1p", "xdut.xbias.pgate",
             "xdut.xnet.net_12_3", "xdut.xnet.r1a", "xdut.xop1.net_49_35", "xdut.xc1p.on0",
             "xdut.xop1.x174.1", "n.xdut.xnet.x782.nr1#i1", "xdut.xop1.x7.nr1"]
    assert nodesets.selected(names) == ["ibias", "outp", "xdut.cm1", "xdut.xbias.pgate", "xdut.xop1.o1p"]


def test_fit_passes_through_slow_typ_and_the_fast_mean():
    rules = {"xdut.xop1.o1p": lambda vdd, corner: {"typ": 0.83, "slow_cold": 0.63,
                                                   "fast_hot": 1.04, "fast_cold": 0.96}[corner]}
    text = nodesets.nodesets_text(4, dumps(rules))
    line = [line for line in text.splitlines() if line.startswith(".nodeset")][0]
    for vdd, expected in ((1.08, 0.63), (1.2, 0.83), (1.32, 1.00)):
        net, value = evaluated(line, vdd)
        assert net == "xdut.xop1.o1p"
        assert value == pytest.approx(expected, abs=1e-3)


def test_two_supplies_are_refused():
    with pytest.raises(ValueError):
        nodesets.fit([(1.2, 0.5), (1.2, 0.6), (1.32, 0.7)])


def test_copies_rename_or_leave_out():
    assert nodesets.renamed("xdut.xop1.o1p", "open") == "xopen.xop1.o1p"
    assert nodesets.renamed("ibias", "open") == "ibiaso"
    assert nodesets.renamed("xdut.xop2.tail", "opamp") == "xb.tail"
    assert nodesets.renamed("xdut.ib1", "opamp") == "ib1"
    assert nodesets.renamed("xdut.ib1", "opamp", 4) is None
    assert nodesets.renamed("xdut.xbias.pgate", "opamp", 4) is None
    assert nodesets.renamed("xdut.s1p", "opamp") is None
    assert nodesets.renamed("xdut.s1p", None) == "xdut.s1p"


@pytest.mark.parametrize("name", ["aaf_nodesets.inc", "aaf_open_nodesets.inc", "aaf_opamp_nodesets.inc",
                                  "aaf4_nodesets.inc", "aaf4_open_nodesets.inc", "aaf4_opamp_nodesets.inc"])
def test_committed_files_hold_node_sets(name):
    lines = [line for line in (ROOT / "benches" / name).read_text().splitlines() if line.startswith(".nodeset")]
    assert len(lines) > 20
    for line in lines:
        net, value = evaluated(line, 1.2)
        assert 0 <= value <= 1.2, f"{name}: {net} starts at {value} V"

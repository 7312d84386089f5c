# ==============================================================================
# test_ground_couplings.py   Small couplings of an extraction moved to ground
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("ground_couplings", ROOT / "layout" / "ground_couplings.py")
ground_couplings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ground_couplings)

NETLIST = """* cell, extracted
.subckt cell a b vss
X0 a b vss rppd l=14u w=2u b=0
Cw0 a b 2e-16
Cw1 a vss 3e-15
Cw2 a b 4e-15
.ends
""".splitlines()


def total(lines, net):
    return sum(float(line.split()[3]) for line in lines
               if line[:1] in "cC" and net in line.split()[1:3])


def test_small_coupling_goes_to_ground_on_both_nets():
    lines, moved = ground_couplings.ground(NETLIST, 1e-15, "vss")
    assert moved == 1
    assert "Cw0a a vss 2e-16" in lines and "Cw0b b vss 2e-16" in lines
    assert "Cw2 a b 4e-15" in lines
    for net in ("a", "b"):
        assert total(lines, net) == pytest.approx(total(NETLIST, net))


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        ground_couplings.ground(["Cw0 a b twofemto"], 1e-15, "vss")


def test_nothing_to_move_fails(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text("Cw1 a vss 3e-15\n")
    assert ground_couplings.main([str(source), str(tmp_path / "out.spice")]) == 1

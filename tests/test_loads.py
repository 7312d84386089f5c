# ==============================================================================
# test_loads.py              Estimated wire loads against the top schematics
# ==============================================================================
# The tops are wiring only, and benches/TOP_loads.inc hangs the estimated loads
# on their nets through the instance xdut. ngspice takes a node name it does not
# know as a new node, so a load on a misspelt net would float without a word.

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOPS = ("aaf", "aaf4")


def top_nets(top):
    """Ports and inner nets of the top's subcircuit."""
    text = (ROOT / "cells" / f"{top}.spice").read_text()
    body = re.search(rf"^\.subckt {top} (.*?)^\.ends", text, re.M | re.S).group(1)
    lines = [line for line in body.splitlines() if line.strip() and not line.startswith("*")]
    ports = lines[0].split()
    nets = set()
    for line in lines[1:]:
        if line.startswith("+"):
            ports += line[1:].split()
            continue
        words = [word for word in line.split() if "=" not in word]
        nets.update(words[1:-1])
    return set(ports), nets - set(ports)


@pytest.mark.parametrize("top", TOPS)
def test_top_is_wiring_only(top):
    assert "cparasitic" not in (ROOT / "cells" / f"{top}.spice").read_text()


@pytest.mark.parametrize("top", TOPS)
def test_every_load_sits_on_a_net_of_the_top(top):
    ports, inner = top_nets(top)
    loads = [line.split() for line in (ROOT / "benches" / f"{top}_loads.inc").read_text().splitlines()
             if line.startswith("xw")]
    assert loads
    for name, node, ground, cell, _ in loads:
        assert cell == "cparasitic" and ground == "0", name
        if node.startswith("xdut."):
            assert node[len("xdut."):] in inner, (name, node)
        else:
            assert node in ports and node not in ("vdd", "vss"), (name, node)


def test_a_misspelt_net_is_caught(tmp_path):
    ports, inner = top_nets("aaf")
    assert "s1p" in inner and "s1q" not in inner and "outp" in ports

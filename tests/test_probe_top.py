# ==============================================================================
# test_probe_top.py          Probed filter tops against cells/aaf.spice and aaf4.spice
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "aaf.spice"
PROBED = ROOT / "benches" / "aaf_probed.spice"
# filter top and its count of op-amps
TOPS = [("aaf", 2), ("aaf4", 4)]

spec = importlib.util.spec_from_file_location("probe_top", ROOT / "benches" / "probe_top.py")
probe_top = importlib.util.module_from_spec(spec)
spec.loader.exec_module(probe_top)


# ------------------------------------------------------------------------------
# Connectivity
# ------------------------------------------------------------------------------

def elements(text, name):
    """Ports and element cards of one subcircuit as (name, nets, rest)."""
    body = probe_top.subckt_body(text, name)
    ports = body[0].split()[2:]
    cards = []
    for line in body[1:-1]:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].lower()
        if kind == "x":
            instance, nets, cell, parameters = probe_top.split_instance(line)
            cards.append((instance, nets, (cell,) + tuple(sorted(parameters))))
        elif kind in "vi":
            cards.append((words[0], words[1:3], tuple(words[3:])))
        else:
            raise AssertionError(f"unexpected card in {name}: {line}")
    return ports, cards


def unprobed(ports, cards):
    """Drop the probe sources, merging the two nets of each voltage probe."""
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            net = parent[net]
        return net

    kept = []
    for name, nets, rest in cards:
        if name[0].lower() == "v":
            assert rest == ("dc", "0", "ac", "0"), f"{name} is not an idle probe"
            parent[find(nets[0])] = find(nets[1])
        elif name[0].lower() != "i":
            kept.append((name, nets, rest))
    return [find(net) for net in ports], [(name, [find(net) for net in nets], rest) for name, nets, rest in kept]


def partition(ports, cards):
    """Every net as the set of pins on it, so net names drop out of the comparison."""
    nets = {}
    for position, net in enumerate(ports):
        nets.setdefault(net, set()).add(("port", position))
    for name, pins, _ in cards:
        for position, net in enumerate(pins):
            nets.setdefault(net, set()).add((name, position))
    return sorted(sorted(pins) for pins in nets.values())


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

def texts(top):
    return ((ROOT / "cells" / f"{top}.spice").read_text(),
            (ROOT / "benches" / f"{top}_probed.spice").read_text())


@pytest.mark.parametrize("top, count", TOPS)
def test_committed_copy_is_current(top, count):
    text, probed = texts(top)
    assert probe_top.probed_netlist(text, top) == probed


@pytest.mark.parametrize("top, count", TOPS)
def test_copy_without_probes_connects_as_the_top(top, count):
    text, probed = texts(top)
    top_ports, top_cards = elements(text, top)
    ports, cards = unprobed(*elements(probed, top + "_probed"))
    assert sorted((name, rest) for name, _, rest in cards) == sorted((name, rest) for name, _, rest in top_cards)
    assert partition(ports, cards) == partition(top_ports, top_cards)


@pytest.mark.parametrize("top, count", TOPS)
def test_every_loop_is_broken(top, count):
    ports, cards = elements(texts(top)[1], top + "_probed")
    opamps = [(name, nets) for name, nets, rest in cards if rest[0] in probe_top.OPAMPS]
    probes = {name: nets for name, nets, _ in cards if name[0] in "vi"}
    assert len(opamps) == count
    for index, (name, nets) in enumerate(opamps, 1):
        outp, outn, sense, join = nets[2], nets[3], nets[5], nets[6]
        assert probes[f"vdm{index}p"][1] == outp and probes[f"idm{index}p"][1] == outp
        assert probes[f"vdm{index}n"][1] == outn and probes[f"idm{index}n"][1] == outn
        assert probes[f"vcm{index}"] == [join, sense] and probes[f"icm{index}"][1] == sense
        for net in (outp, outn, sense):
            users = [card for card, pins, _ in cards if net in pins and card[0] not in "vi"]
            assert users == [name], f"{net} reaches more than the op-amp {name}"


def test_crossed_wire_is_caught():
    text = TOP.read_text().replace("xc1p    s1p v1p", "xc1p    s1n v1p")
    top_ports, top_cards = elements(text, "aaf")
    ports, cards = unprobed(*elements(PROBED.read_text(), "aaf_probed"))
    assert partition(ports, cards) != partition(top_ports, top_cards)


def test_top_without_opamp_is_refused():
    text = TOP.read_text().replace(" opamp\n", " amp\n")
    with pytest.raises(probe_top.NetlistError):
        probe_top.probed_netlist(text)


def test_open_join_is_refused():
    text = TOP.read_text().replace("vcm cm1 cm1 ib1", "vcm cm1 cmx ib1")
    with pytest.raises(probe_top.NetlistError):
        probe_top.probed_netlist(text)


def test_missing_subckt_is_refused():
    with pytest.raises(probe_top.NetlistError):
        probe_top.probed_netlist("* nothing here\n")

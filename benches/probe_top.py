#!/usr/bin/env python3
# ==============================================================================
# probe_top.py               Filter top with Tian loop-gain probes
# ==============================================================================

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# each filter top and its probed copy: aaf and aaf4
TOPS = ("aaf", "aaf4")
SUBCKT = "aaf"
# op-amp cells: the second size serves the inner integrators of aaf4
OPAMPS = ("opamp", "opamp_inner")

# op-amp pins, in port order
OPAMP_PINS = ["vinp", "vinn", "voutp", "voutn", "vcm", "cms", "cmi", "ib", "vdd", "vss"]
VOUTP = OPAMP_PINS.index("voutp")
VOUTN = OPAMP_PINS.index("voutn")
CMS = OPAMP_PINS.index("cms")
CMI = OPAMP_PINS.index("cmi")
VSS = OPAMP_PINS.index("vss")

RULE = "* " + "=" * 78


class NetlistError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def logical_lines(text):
    """Lines with '+' continuations joined, as (text, is_comment)."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+") and lines and not lines[-1][1]:
            lines[-1] = (lines[-1][0] + " " + stripped[1:].strip(), False)
        else:
            lines.append((raw.rstrip(), stripped.startswith("*")))
    return lines


def subckt_body(text, name):
    """The lines of one subcircuit: its .subckt card, its body and its .ends card."""
    lines = logical_lines(text)
    start = end = None
    for index, (line, comment) in enumerate(lines):
        words = line.split()
        if comment or not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            start = index
        elif start is not None and words[0].lower() == ".ends":
            end = index
            break
    if start is None or end is None:
        raise NetlistError(f"no complete .subckt {name} in the netlist")
    return [line for line, _ in lines[start:end + 1]]


def split_instance(line):
    """Name, nets, cell and parameters of an X line."""
    words = line.split("$")[0].split()
    parameters = [word for word in words[1:] if "=" in word]
    positional = [word for word in words[1:] if "=" not in word]
    if not positional:
        raise NetlistError(f"instance without a cell: {line}")
    return words[0], positional[:-1], positional[-1], parameters


# ------------------------------------------------------------------------------
# Probing
# ------------------------------------------------------------------------------

def probe_lines(index, nets, ground):
    """Tian probes for op-amp `index`: each voltage source has its + side on the
    network and each current source injects into the op-amp side."""
    outp, outn, sense = nets[VOUTP], nets[VOUTN], nets[CMS]
    rows = [
        ("vdm%dp" % index, outp, outp + "_amp", "dc 0 ac 0"),
        ("vdm%dn" % index, outn, outn + "_amp", "dc 0 ac 0"),
        ("idm%dp" % index, ground, outp + "_amp", "dc 0 ac 0"),
        ("idm%dn" % index, ground, outn + "_amp", "dc 0 ac 0"),
        ("vcm%d" % index, sense, sense + "_sense", "dc 0 ac 0"),
        ("icm%d" % index, ground, sense + "_sense", "dc 0 ac 0"),
    ]
    return ["%-8s %-12s %-12s %s" % row for row in rows]


def probed_netlist(text, subckt=SUBCKT):
    probed_subckt = subckt + "_probed"
    body = subckt_body(text, subckt)
    while len(body) > 2 and not body[-2].strip():
        del body[-2]
    header = body[0].split()
    output = [
        RULE,
        f"* {probed_subckt + '.spice':<26s} Filter top with loop-gain probes",
        RULE,
        f"* Written by benches/probe_top.py from cells/{subckt}.spice; regenerate, do not edit.",
        "",
        " ".join([".subckt", probed_subckt] + header[2:]),
    ]

    probes = []
    for line in body[1:-1]:
        words = line.split()
        if not words or words[0].startswith("*") or not words[0].lower().startswith("x"):
            output.append(line)
            continue
        name, nets, cell, parameters = split_instance(line)
        if cell not in OPAMPS:
            output.append(line)
            continue
        if len(nets) != len(OPAMP_PINS):
            raise NetlistError(f"{name}: {len(nets)} nets for the {len(OPAMP_PINS)} pins of {cell}")
        if nets[CMS] != nets[CMI]:
            raise NetlistError(f"{name}: cms and cmi are not joined in the top")
        index = len(probes) + 1
        probed = list(nets)
        probed[VOUTP] = nets[VOUTP] + "_amp"
        probed[VOUTN] = nets[VOUTN] + "_amp"
        probed[CMS] = nets[CMS] + "_sense"
        output.append(("%-7s " % name + " ".join(probed)).ljust(60) + " " + " ".join([cell] + parameters))
        probes.append((name, probe_lines(index, nets, nets[VSS])))

    if not probes:
        raise NetlistError(f"no op-amp instance in {subckt}")

    output.append("")
    output.append("* " + "-" * 78)
    output.append("* Probes")
    output.append("* " + "-" * 78)
    for name, lines in probes:
        output.append("")
        output.append("* %s outputs and common-mode join" % name)
        output.extend(lines)
    output.append("")
    output.append(".ends " + probed_subckt)
    return "\n".join(output) + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="write the probed copy of each filter top")
    parser.add_argument("tops", nargs="*", default=list(TOPS), help="filter tops (default: %(default)s)")
    arguments = parser.parse_args(argv)
    for top in arguments.tops:
        try:
            text = probed_netlist((ROOT / "cells" / f"{top}.spice").read_text(), top)
        except (OSError, NetlistError) as error:
            print(f"probe_top: {error}", file=sys.stderr)
            return 1
        (ROOT / "benches" / f"{top}_probed.spice").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

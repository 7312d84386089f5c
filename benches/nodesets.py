#!/usr/bin/env python3
# ==============================================================================
# nodesets.py                Node sets of each filter from its corner operating points
# ==============================================================================
"""Write benches/aaf_nodesets.inc and aaf4_nodesets.inc, and copies for other benches.

From all nodes at zero, Newton's method does not converge on the extracted
filters: the direct steps fail, and dynamic gmin stepping then takes some 550
to 900 iterations for each operating point, and every ac, noise and tran in a
deck solves its own. Started near the answer, it takes tens. This script runs
benches/opdump.sp at the four locked corners, reads every named net of the
filter's op-amps, bias block and summing nodes, and writes each as a node set
that follows the supply: the quadratic in vdd through the operating points at
1.08 V (slow_cold), 1.2 V (typ) and the mean of the two at 1.32 V. Process and
temperature ride along with the supply of each corner.

A node set only starts Newton's method, so every figure is the circuit's own.
One that is off, as at a condition far from the four corners, falls back on
gmin stepping and costs time only. The network's inner nets and the trim
capacitors' switch nets, which follow the code, are left to the solver.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["typ", "slow_cold", "fast_hot", "fast_cold"]
CONFIGS = {2: "benches/aids.toml", 4: "benches/aids4.toml"}
BENCH = "opdump"
DUMP = "nodes.txt"
SUPPLY_NET = "vdd"
SUPPLY_CENTRE = 1.2
TOP_NETS = ("ibias", "outp", "outn")


# Copies of the sets for other benches, by the nets that they rename: the
# trim-pins-open bench's second filter, and the op-amp bench's op-amps A and
# B, which sit as op-amps 1 and 2 of the filter do. At order 2 that bench has
# the filter's bias block; at order 4 it holds the op-amps' ib pins, from
# ib_start, the level of the filter's first op-amp. A net without a name
# there is left out.
COPIES = {
    "open": {2: {"prefixes": {"xdut.": "xopen."}, "nets": {"ibias": "ibiaso", "outp": "outpo", "outn": "outno"}},
             4: {"prefixes": {"xdut.": "xopen."}, "nets": {"ibias": "ibiaso", "outp": "outpo", "outn": "outno"}},
             "about": "the trim-pins-open bench's second filter"},
    "opamp": {2: {"prefixes": {"xdut.xop1.": "xa.", "xdut.xop2.": "xb.", "xdut.xbias.": "xbias."},
                  "nets": {"ibias": "bref", "xdut.ib1": "ib1", "xdut.ib2": "ib2"}},
              4: {"prefixes": {"xdut.xop1.": "xa.", "xdut.xop2.": "xb."}, "nets": {},
                  "params": {"ib_start": "xdut.ib1"}},
              "about": "the op-amp bench's op-amps A and B"},
}

RULE = "* " + "=" * 78
LINE = re.compile(r"^(\S+) = (\S+)$")

# the filter's own nets and those of its op-amps and bias block, by name
KEPT = re.compile(r"^xdut\.((xop\d+|xbias)\.)?[a-z][a-z0-9_]*$")
# names that the extraction or a device model made
MADE = re.compile(r"(^|\.)net_|#")


def read_dump(text):
    """Node voltages of an ngspice `print all` listing, by name."""
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise ValueError(f"unparsed line in the operating point: {line!r}")
        values[match.group(1)] = float(match.group(2))
    if SUPPLY_NET not in values:
        raise ValueError(f"the operating point has no net {SUPPLY_NET}")
    return values


def selected(names):
    """The nets that get a node set, in a stable order."""
    return sorted(name for name in names
                  if name in TOP_NETS or (KEPT.match(name) and not MADE.search(name)))


def fit(points):
    """Coefficients (c0, c1, c2) of c0 + x (c1 + c2 x), x = vdd - 1.2, by least squares over (vdd, value) points."""
    supplies = np.array([vdd for vdd, _ in points]) - SUPPLY_CENTRE
    values = np.array([value for _, value in points])
    if len(set(np.round(supplies, 6))) < 3:
        raise ValueError("a quadratic in the supply needs operating points at three supplies")
    c2, c1, c0 = np.polyfit(supplies, values, 2)
    return c0, c1, c2


def nodeset_line(net, coefficients):
    c0, c1, c2 = coefficients
    return f".nodeset v({net})={{{c0:.4f} + (vdd-{SUPPLY_CENTRE})*({c1:.4f} + {c2:.4f}*(vdd-{SUPPLY_CENTRE}))}}"


def renamed(net, copy, order=2):
    """The net of a copy that matches a net of xdut, or None."""
    if copy is None:
        return net
    rules = COPIES[copy][order]
    if net in rules["nets"]:
        return rules["nets"][net]
    for prefix, replacement in rules["prefixes"].items():
        if net.startswith(prefix):
            return replacement + net.removeprefix(prefix)
    return None


def file_name(order, copy=None):
    return f"aaf{'' if order == 2 else order}{'_' + copy if copy else ''}_nodesets.inc"


def nodesets_text(order, dumps, copy=None):
    """The include file from {corner: {net: volts}}, for xdut or one of its copies."""
    nets = selected(set.intersection(*(set(values) for values in dumps.values())))
    if not nets:
        raise ValueError("no named net of the filter in the operating points")
    name = file_name(order, copy)
    lines = [
        RULE,
        f"* {name:<26s} Operating-point starts of the filter's named nets",
        RULE,
        "* Written by benches/nodesets.py from benches/opdump.sp at the corners",
        "* " + ", ".join(corner for corner in CORNERS if corner in dumps) + "; regenerate with make nodesets, do not edit.",
        "* Each value is the quadratic in the supply through the corners' operating",
        "* points; a node set only starts Newton's method, so the solution stays the",
        "* circuit's own.",
    ]
    if copy:
        lines += [f"* These are the nets of {COPIES[copy]['about']},",
                  "* at the values of the fixture's filter at code 3."]
    lines.append("")
    for net in nets:
        points = [(values[SUPPLY_NET], values[net]) for values in dumps.values()]
        target = renamed(net, copy, order)
        if target is not None:
            lines.append(nodeset_line(target, fit(points)))
    for parameter, net in (COPIES[copy][order].get("params", {}) if copy else {}).items():
        points = [(values[SUPPLY_NET], values[net]) for values in dumps.values()]
        lines.append(nodeset_line(net, fit(points)).replace(f".nodeset v({net})=", f".param {parameter}="))
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_corners(signoff, order, jobs):
    out = ROOT / "build" / "nodesets" / f"order{order}"
    command = [signoff, "sim", CONFIGS[order], BENCH, "--corner", ",".join(CORNERS),
               "--samples", "0", "-j", str(jobs), "--out", str(out)]
    print(" ".join(command), flush=True)
    if subprocess.run(command, cwd=ROOT).returncode != 0:
        raise RuntimeError(f"signoff sim of {BENCH} for order {order} failed; see {out}")
    dumps = {}
    for corner in CORNERS:
        path = out / "spec" / BENCH / corner / DUMP
        if not path.is_file():
            raise RuntimeError(f"no {path}")
        dumps[corner] = read_dump(path.read_text())
    return dumps


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the node sets of each filter")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--order", type=int, choices=sorted(CONFIGS), action="append",
                        help="filter order (default: both)")
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args(argv)
    for order in arguments.order or sorted(CONFIGS):
        try:
            dumps = run_corners(arguments.signoff, order, arguments.jobs)
            copies = [None] + [copy for copy, rules in COPIES.items() if order in rules]
            texts = {file_name(order, copy): nodesets_text(order, dumps, copy) for copy in copies}
        except (RuntimeError, ValueError) as error:
            print(f"nodesets: {error}", file=sys.stderr)
            return 1
        for name, text in texts.items():
            (ROOT / "benches" / name).write_text(text)
            print(f"wrote benches/{name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ==============================================================================
# ground_couplings.py        Small coupling capacitors of an extraction to ground
# ==============================================================================
"""Write an extracted netlist with its small coupling capacitors grounded.

Each coupling capacitor below the threshold becomes one capacitor of the same
value from each of its two nets to the ground net, so every net keeps its own
total capacitance. Those thousands of sub-femtofarad couplings fill the
matrix that ngspice's Sparse solver, the only one with a noise analysis,
factors at every step.
"""

import argparse
import sys
from pathlib import Path


def ground(lines, threshold, ground_net):
    """Netlist lines with each coupling capacitor below threshold split to ground."""
    output = []
    moved = 0
    for line in lines:
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC" and ground_net not in words[1:3]:
            try:
                value = float(words[3])
            except ValueError:
                raise ValueError(f"unparsed capacitor value: {line}") from None
            if value < threshold:
                output.append(f"{words[0]}a {words[1]} {ground_net} {words[3]}")
                output.append(f"{words[0]}b {words[2]} {ground_net} {words[3]}")
                moved += 1
                continue
        output.append(line)
    return output, moved


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    parser.add_argument("--below", type=float, default=1e-15, help="threshold in F")
    parser.add_argument("--ground", default="vss", help="ground net of the cell")
    arguments = parser.parse_args(argv)
    try:
        lines, moved = ground(arguments.source.read_text().splitlines(), arguments.below, arguments.ground)
    except (OSError, ValueError) as error:
        print(f"ground_couplings: {error}", file=sys.stderr)
        return 1
    if moved == 0:
        print(f"ground_couplings: no coupling capacitor below {arguments.below:g} F in {arguments.source}",
              file=sys.stderr)
        return 1
    arguments.target.write_text("\n".join(lines) + "\n")
    print(f"{arguments.target}: {moved} coupling capacitors below {arguments.below:g} F grounded")
    return 0


if __name__ == "__main__":
    sys.exit(main())

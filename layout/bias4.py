#!/usr/bin/env python3
# ==============================================================================
# bias4.py                   Four-output bias block layout of aaf4
# ==============================================================================

import sys

from bias import SIZES, build, pcells
from draw import run

# ------------------------------------------------------------------------------
# Row plan
# ------------------------------------------------------------------------------
# The three turnaround units stand at the ends and in the middle of the mirror
# row, the two units of each output mirrored about its centre. Every output
# then shares the turnaround's centroid, and every output unit has live units
# on both sides. The cascodes are grouped per output, because their mismatch
# reaches the output currents divided by their gain.

BIAS4 = {
    "mirror":    ["ptmid", "p1mid", "p2mid", "p3mid", "p4mid", "ptmid",
                  "p4mid", "p3mid", "p2mid", "p1mid", "ptmid"],
    "tracks":    {"ptmid": 0.1, "p1mid": 0.3, "p2mid": 0.5, "p3mid": 0.7, "p4mid": 0.9},
    "cascodes":  [("ib1", "p1mid", 2), ("ib2", "p2mid", 2), ("pgate", "ptmid", 3), ("pcas", "pbtop", 1),
                  ("ib3", "p3mid", 2), ("ib4", "p4mid", 2)],
    "well_half": 32.0,
    "wires":     {"ngate": -3.2, "ntmid": 4.0, "pcas": -6.0, "pgate": -2.0, "pbtop": 6.0,
                  "ptmid": -1.0, "p1mid": -20.0, "p2mid": -12.5, "p3mid": 12.5, "p4mid": 20.0},
    "outputs":   {"ib1": -22.0, "ib2": -14.5, "ib3": 14.5, "ib4": 22.0},
}


if __name__ == "__main__":
    sys.exit(run("bias4", SIZES, lambda: pcells(BIAS4), lambda: build(BIAS4)))

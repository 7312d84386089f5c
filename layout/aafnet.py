#!/usr/bin/env python3
# ==============================================================================
# aafnet.py                  Filter resistor network layout on kit rppd
# ==============================================================================

import sys

from draw import M1, M2, M3, box, hwire, label, library, pins, place, run, snap, tie, um, via, vwire

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# As in cells/aafnet.spice, in um: a bent rppd has b bends of l each.

SIZES = {
    #  line          kind     w      l        b
    "network_unit":  ("rppd",  2.0,  62.485,   5),    # every 50 kohm unit and the dummies
    "input_unit":    ("rppd",  2.0,  61.195,   5),    # xrin1, xrin2
    "damping_unit":  ("rppd",  2.0,  60.035,   5),    # xrdp1, xrdp2
}

PORTS = "inp inn vcm s1p s1n v1p v1n s2p s2n outp outn vss".split()

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# Two rows face one wiring channel, each with dummies at its ends. The lower
# row holds integrator 1 and R2 as one array, then the last two units of each
# 500 kohm string as a second array. The upper row holds the rest of the
# strings. In the strings p and n units take turns. Each unit is given as its
# instance, its cell and the nets on its left and right contacts.

def sense_units(first, last):
    units = [None]
    for k in range(first, last + 1):
        for side, start in (("p", "inp"), ("n", "inn")):
            left = start if k == 1 else f"cm{side}{k - 1}"
            right = "vcm" if k == 10 else f"cm{side}{k}"
            units.append((f"xrc{side}{k}", "network_unit", left, right))
    return units + [None]


LOWER_ROW = [
    #  instance   cell             left     right
    None,
    ("xrin1",     "input_unit",    "inp",   "s1n"),
    ("xrin2",     "input_unit",    "inn",   "s1p"),
    ("xrdp1",     "damping_unit",  "v1p",   "s1p"),
    ("xrdp2",     "damping_unit",  "v1n",   "s1n"),
    ("xrfb1",     "network_unit",  "s1p",   "outp"),
    ("xrfb2",     "network_unit",  "s1n",   "outn"),
    ("xrin3a",    "network_unit",  "v1p",   "r2pm"),
    ("xrin4a",    "network_unit",  "v1n",   "r2nm"),
    ("xrin3b",    "network_unit",  "r2pm",  "s2n"),
    ("xrin4b",    "network_unit",  "r2nm",  "s2p"),
    None,
] + sense_units(9, 10)

UPPER_ROW = sense_units(1, 8)

PITCH = 14.0            # unit pitch, 0.9 um between EXTBlock edges
STUB = 0.26             # Metal1 from a contact to its track

# Metal2 tracks in the channel, in um above the first. Spare tracks keep
# integrator 1's outputs off its summing nodes and off the sense strings.
TRACKS = [0.0, 0.8, 2.4, 3.2, 4.8, 5.6]

# Track of each net, counted up from the lower row. Nets on one contact, and
# inp and inn, which lie straight across, have none. A contact facing one of
# the other row must reach a lower track than that one.
LEVELS = {
    "s1p": 0, "r2pm": 0, "cmp9": 0, "vcm": 0,
    "s1n": 1, "r2nm": 1, "cmn9": 1,
    "v1p": 2, "cmp8": 2,
    "v1n": 3, "cmn8": 3,
}
LEVELS.update({f"cmn{k}": 4 for k in range(1, 8)})
LEVELS.update({f"cmp{k}": 5 for k in range(1, 8)})


# ------------------------------------------------------------------------------
# Kit PCells
# ------------------------------------------------------------------------------

def pcells():
    return {name: (kind, {"w": um(w), "l": um(l), "b": bends}) for name, (kind, w, l, bends) in SIZES.items()}


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def build():
    assert len(LOWER_ROW) == len(UPPER_ROW)
    width = len(LOWER_ROW) * PITCH

    # ring and rows
    # The lower row is mirrored, so that both rows turn their contacts to the channel.
    ring = 1.0
    clear = 1.0
    (x_low, _), (x_high, y_high) = library["network_unit"].bounding_box()
    y_lower = snap(ring + clear + y_high)
    levels = [snap(y_lower + 1.3 + offset) for offset in TRACKS]
    y_upper = snap(levels[-1] + 1.3)
    top = snap(y_upper + y_high + clear)
    left = snap(x_low - clear - ring)
    right = snap(width - PITCH + x_high + clear)

    # contacts of every net, as (x, y, row)
    contacts = {}
    dummies = []
    for row, units, y, mirror in (("lower", LOWER_ROW, y_lower, True), ("upper", UPPER_ROW, y_upper, False)):
        for index, unit in enumerate(units):
            x = index * PITCH
            cell = "network_unit" if unit is None else unit[1]
            place(cell, x, y, mirror=mirror)
            ends = sorted(pins(cell, x, y, mirror=mirror))
            if unit is None:
                dummies.append((row, ends))
                continue
            for (px, py), net in zip(ends, unit[2:]):
                contacts.setdefault(net, []).append((px, py, row))

    # channel tracks
    spans = {}
    reach = {}
    for net, points in contacts.items():
        if net in LEVELS:
            y = levels[LEVELS[net]]
            for x, py, row in points:
                vwire(M1, x, py, y, STUB)
                via(x, y, 1, 2)
                reach.setdefault(x, {})[row] = y
            xs = [x for x, _, _ in points]
            hwire(M2, min(xs), max(xs), y, 0.38)
            for other, (low, high, level) in spans.items():
                assert level != LEVELS[net] or max(xs) + 1.0 < low or min(xs) - 1.0 > high, (net, other)
            spans[net] = (min(xs), max(xs), LEVELS[net])
        elif len(points) == 2:
            (xa, ya, _), (xb, yb, _) = points
            assert xa == xb, net
            vwire(M1, xa, ya, yb, STUB)
        else:
            assert len(points) == 1, net
    for x, rows in reach.items():
        assert rows.get("lower", 0) < rows.get("upper", top) - 1.0, x

    # dummies shorted, and tied across their own body to the ring
    for row, ((xa, y), (xb, _)) in dummies:
        box(M1, xa, y - 0.15, xb, y + 0.15)
        vwire(M1, (xa + xb) / 2, y, ring / 2 if row == "lower" else top + ring / 2, 0.3)

    # substrate ring
    tie("p", left, 0.0, right + ring, ring)
    tie("p", left, top, right + ring, top + ring)
    for x in (left, right):
        tie("p", x, ring, x + ring, top, metal_ends=-0.5)

    # ports on Metal3 at one contact each
    for net in PORTS[:-1]:
        x, y, _ = min(contacts[net], key=lambda point: (point[2] != "lower", point[0]))
        via(x, y, 1, 3)
        label(net, M3, x, y)
    label("vss", M1, left + ring / 2, top / 2)


if __name__ == "__main__":
    sys.exit(run("aafnet", SIZES, pcells, build))

#!/usr/bin/env python3
# ==============================================================================
# aafnet4.py                 aaf4 resistor network layout on kit rppd
# ==============================================================================

import re
import sys

from draw import M1, M2, M3, ROOT, hwire, label, library, pins, place, run, snap, tie, um, via, vwire

NETLIST = ROOT / "cells/aafnet4.spice"
SENSE = "rc"

# ------------------------------------------------------------------------------
# Units from the schematic
# ------------------------------------------------------------------------------
# Every instance x<branch><side><k> is one unit of a string; k runs from the
# string's source end to its summing node (or from an input pin to vcm).


def read_netlist():
    sizes, strings = {}, {}
    text = NETLIST.read_text().replace("\n+", " ")
    for line in text.splitlines():
        if line.startswith(".subckt"):
            ports = [pin for pin in line.split()[2:] if pin != "vss"]
        if not line.startswith("x"):
            continue
        name, left, right, bulk, model, *parameters = line.split()
        branch, side, index = re.fullmatch(r"x(\w+)([pn])(\d+)", name).groups()
        values = dict(parameter.split("=") for parameter in parameters)
        geometry = (model, float(values["w"][:-1]), float(values["l"][:-1]), int(values["b"]))
        cell = "sense_unit" if branch == SENSE else "unit"
        assert sizes.setdefault(cell, geometry) == geometry and bulk == "vss", name
        strings.setdefault(branch, {}).setdefault(side, []).append((int(index), left, right))

    for branch, sides in strings.items():
        for units in sides.values():
            units.sort()
            assert [k for k, _, _ in units] == list(range(1, len(units) + 1)), branch
        assert len(sides["p"]) == len(sides["n"]), branch
    return ports, sizes, strings


PORTS, SIZES, STRINGS = read_netlist()

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# The CM sense row lies at the bottom and faces its own channel at the edge.
# Above it each integrator has two rows of filter units that face one channel
# with its summing nodes, so that no op-amp output runs there; their source
# ends face the channels between integrators. The branches of an integrator
# run as one string of p and n units taking turns, folded at the right end
# from the lower row into the upper one. The fold lies where a string links
# on its summing side, near the middle. Each row has a dummy at both ends.
# A reversed branch starts its string at the fold side, so that its summing
# end lies at the left edge, where the last branch of the fold ends too.

INTEGRATORS = [
    # branches along the fold, forward (1) or reversed (-1)
    (("rin1", -1), ("rf12", 1), ("rd1", 1)),
    (("r21", -1), ("r23", 1)),
    (("r34", -1), ("r32", 1)),
    (("rd4", -1), ("r43", 1)),
]

PITCH = 3.0             # unit pitch, 0.6 um between EXTBlock edges
SENSE_PITCH = 14.0      # as in aafnet
STUB = 0.26             # Metal1 from a contact to its track
TRACK_PITCH = 0.8       # Metal2 tracks in a channel
EDGE = 0.6              # row edge to the nearest track
COLUMN_PITCH = 1.0      # Metal3 columns beside the rows
RING = 1.0
CLEAR = 1.0

SUMS = re.compile(r"s\d[pn]")


def pcells():
    return {name: (kind, {"w": um(w), "l": um(l), "b": bends}) for name, (kind, w, l, bends) in SIZES.items()}


def fold(branches):
    """Slots of an integrator's lower and upper rows, left to right.

    A unit is (side, net on its source side, net on its summing side), a
    dummy None. Odd units have the source end of their string on the source
    side, so link k of a string lies on the summing side when k is odd.
    """
    string = []
    for branch, direction in branches:
        pairs = []
        for k, (unit_p, unit_n) in enumerate(zip(STRINGS[branch]["p"], STRINGS[branch]["n"]), 1):
            units = [(side, left, right) if k % 2 else (side, right, left)
                     for side, (_, left, right) in (("p", unit_p), ("n", unit_n))]
            pairs.append((branch, k, units))
        string += pairs[::direction]
    folds = [i for i in range(1, len(string))
             if string[i - 1][0] != string[i][0] or min(string[i - 1][1], string[i][1]) % 2]
    middle = min(folds, key=lambda i: abs(2 * i - len(string)))
    lower = [unit for _, _, units in string[:middle] for unit in units]
    upper = [unit for _, _, units in string[middle:] for unit in units]
    return [None] + lower + [None], [None] + upper[::-1] + [None]


def sense_slots():
    """CM sense units as (side, left net, right net), dummies as None."""
    slots = [None]
    for pair in zip(STRINGS[SENSE]["p"], STRINGS[SENSE]["n"]):
        slots += [(side, left, right) for side, (_, left, right) in zip("pn", pair)]
    return slots + [None]


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def build():
    placed = sorted(branch for branches in INTEGRATORS for branch, _ in branches)
    assert placed == sorted(set(STRINGS) - {SENSE}), placed

    # rows, right-aligned at the folds, and the channels between them:
    # channel i lies below row i
    rows = [{"cell": "sense_unit", "mirror": False, "pitch": SENSE_PITCH, "slots": sense_slots()}]
    for branches in INTEGRATORS:
        for mirror, slots in zip((False, True), fold(branches)):
            rows.append({"cell": "unit", "mirror": mirror, "pitch": PITCH, "slots": slots})
    rows[0]["xs"] = [i * SENSE_PITCH for i in range(len(rows[0]["slots"]))]
    end = max(len(row["slots"]) for row in rows[1:]) * PITCH
    for index, row in enumerate(rows[1:], 1):
        count = len(row["slots"])
        row["xs"] = [snap(end - (count - i) * PITCH + PITCH / 2 * (index % 2)) for i in range(count)]
    channels = [{} for _ in range(len(rows) + 1)]

    # contacts of every unit, as (net, x, facing, channel, side). A string of
    # even count ends on its row's source side, so that contact is strapped
    # over its unit on Metal3 to the summing-side channel.
    homes = {}
    for index, row in enumerate(rows):
        row["contacts"], row["dummies"] = [], []
        for x, slot in zip(row["xs"], row["slots"]):
            if slot is None:
                row["dummies"].append(x)
                continue
            side, first, second = slot
            if row["cell"] == "sense_unit":
                (xa, _), (xb, _) = pins("sense_unit", x, 0)
                ends = [(first, xa, "down", "down"), (second, xb, "down", "down")]
            else:
                source, summing = ("up", "down") if row["mirror"] else ("down", "up")
                xa = pins("unit", x, 0)[0][0]
                reach = summing if SUMS.fullmatch(first) else source
                ends = [(first, xa, source, reach), (second, xa, summing, summing)]
            for net, px, facing, reach in ends:
                number = index if reach == "down" else index + 1
                row["contacts"].append([net, px, facing, number, side])
                homes.setdefault(net, set()).add((index, number, side))

    # Each port, and each link from one row to the next or from one half to
    # the other, has a track of its own. The other links of a row share one
    # track for each half.
    for index, row in enumerate(rows):
        for contact in row["contacts"]:
            net, px, _, number, side = contact
            assert net in PORTS or len({home[1] for home in homes[net]}) == 1, net
            contact[4] = ("link", index, side) if net not in PORTS and len(homes[net]) == 1 else ("net", net)
            channels[number].setdefault(contact[4], []).append((net, px))

    # levels: the lower row's links, the nets of their own, the upper row's links
    for number, channel in enumerate(channels):
        below = sorted(group for group in channel if group[0] == "link" and group[1] < number)
        own = sorted((group for group in channel if group[0] == "net"),
                     key=lambda group: (group[1] not in PORTS, group[1]))
        above = sorted((group for group in channel if group[0] == "link" and group[1] >= number), reverse=True)
        channel["order"] = below + own + above

    # heights, bottom up
    cursor = RING + CLEAR
    for number, channel in enumerate(channels):
        levels = channel["order"]
        channel["y"] = {group: snap(cursor + EDGE + i * TRACK_PITCH) for i, group in enumerate(levels)}
        cursor = snap(cursor + 2 * EDGE + max(len(levels) - 1, 0) * TRACK_PITCH)
        if number == len(rows):
            break
        row = rows[number]
        (_, y_low), (_, y_high) = library[row["cell"]].bounding_box()
        row["y"] = snap(cursor + y_high) if row["mirror"] else snap(cursor - y_low)
        cursor = snap(cursor + y_high - y_low)
    top = snap(cursor + CLEAR)

    # units, stubs and straps
    for index, row in enumerate(rows):
        for x in row["xs"]:
            place(row["cell"], x, row["y"], mirror=row["mirror"])
        heights = sorted(y for _, y in pins(row["cell"], 0, row["y"], mirror=row["mirror"]))
        for net, px, facing, number, group in row["contacts"]:
            py = heights[0] if facing == "down" else heights[-1]
            level = channels[number]["y"][group]
            if (number == index) == (facing == "down"):
                vwire(M1, px, py, level, STUB)
                via(px, level, 1, 2)
            else:
                via(px, py, 1, 3)
                vwire(M3, px, py, level)
                via(px, level, 2, 3)

    # columns for nets in more than one channel, on the side nearer their contacts
    left = min(row["xs"][0] + library[row["cell"]].bounding_box()[0][0] for row in rows) - CLEAR
    right = max(row["xs"][-1] + library[row["cell"]].bounding_box()[1][0] for row in rows) + CLEAR
    middle = (left + right) / 2
    spread = {}
    for channel in channels:
        for group in channel["order"]:
            if group[1] in PORTS:
                spread.setdefault(group[1], []).append(channel)
    # The p and n nets of a pair take neighbouring columns on the same side,
    # chosen by the contacts of both, so that both halves see the same wiring.
    columns = {}
    pairs = {}
    for net in PORTS:
        if len(spread.get(net, ())) < 2:
            continue
        partner = net[:-1] + {"p": "n", "n": "p"}.get(net[-1], "")
        key = net[:-1] if partner in PORTS and partner != net else net
        pairs.setdefault(key, []).append(net)
    for key, nets in pairs.items():
        xs = [x for net in nets for channel in spread[net] for _, x in channel[("net", net)]]
        on_left = sum(xs) / len(xs) < middle
        for net in sorted(nets, key=lambda name: name[-1] != "p"):
            if on_left:
                left = snap(left - COLUMN_PITCH)
                columns[net] = left
            else:
                right = snap(right + COLUMN_PITCH)
                columns[net] = right
    left, right = snap(left - CLEAR), snap(right + CLEAR)

    # channel tracks, each net on its own level; links of one side share one
    for channel in channels:
        for group in channel["order"]:
            y = channel["y"][group]
            spans = {}
            for net, x in channel[group]:
                spans.setdefault(net, []).append(x)
            if group[1] in columns:
                x = columns[group[1]]
                spans[group[1]].append(x)
                via(x, y, 2, 3)
            ends = sorted((min(xs), max(xs), net) for net, xs in spans.items())
            for (_, high, net), (low, _, other) in zip(ends, ends[1:]):
                assert high + 1.0 < low, (net, other)
            for low, high, _ in ends:
                hwire(M2, low, high, y, 0.38)

    # column wires and ports on Metal3
    for net, x in columns.items():
        ys = [channel["y"][("net", net)] for channel in spread[net]]
        vwire(M3, x, min(ys), max(ys))
        label(net, M3, x, min(ys))
    for net in PORTS:
        if net in columns:
            continue
        channel = spread[net][0]
        x = min(x for _, x in channel[("net", net)])
        via(x, channel["y"][("net", net)], 2, 3)
        label(net, M3, x, channel["y"][("net", net)])

    # dummies shorted, and tied to the ring at their own end of the row
    for row in rows:
        for x, ring in zip(row["dummies"], (left + RING / 2, right + RING / 2)):
            (xa, ya), (xb, yb) = sorted(pins(row["cell"], x, row["y"], mirror=row["mirror"]))
            if row["cell"] == "sense_unit":
                hwire(M1, xa, xb, ya, 0.3)
                vwire(M1, (xa + xb) / 2, ya, RING / 2, 0.3)
            else:
                vwire(M1, xa, ya, yb, 0.3)
                hwire(M1, xa, ring, ya, 0.3)

    # substrate ring
    tie("p", left, 0.0, right + RING, RING)
    tie("p", left, top, right + RING, top + RING)
    for x in (left, right):
        tie("p", x, RING, x + RING, top, metal_ends=-0.5)
    label("vss", M1, left + RING / 2, top / 2)


if __name__ == "__main__":
    sys.exit(run("aafnet4", SIZES, pcells, build))

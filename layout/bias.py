#!/usr/bin/env python3
# ==============================================================================
# bias.py                    Bias block layout on kit devices
# ==============================================================================

import math
import sys

from draw import (M1, M2, M3, M4, NWELL, PSD, STRIP, V1, Row, box, dummy, finger, hwire, label, pins, place,
                  run, segment, snap, square, tie, um, unit_strips, via, vwire, width)

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# As in cells/bias.spice, in um: MOS w is the total width over ng fingers, and
# a bent rppd has b bends of l each. bias4 is built from the same units.

SIZES = {
    #  line        kind      w        l      ng / b
    "xmni":     ("nmos",    8.0,     2.0,    2),    # xmni, xmnt, xmnb
    "xmnic":    ("nmos",    8.0,     1.0,    2),    # xmnic, xmntc
    "xmpt":     ("pmos",    8.0,     2.0,    2),    # xmpt, xmp1, xmp2
    "xmptc":    ("pmos",   16.0,     0.5,    4),    # xmptc, xmpb, xmp1c, xmp2c
    "xmpu0":    ("pmos",    0.5,    25.0,    1),    # xmpu0, xmpu1
    "xmpd2":    ("nmos",    0.5,    40.0,    1),
    "xrpb":     ("rppd",    0.5,    36.7,    1),
}

# ------------------------------------------------------------------------------
# Row plan
# ------------------------------------------------------------------------------
# The PMOS mirror units are listed by drain in row order, and each drain net
# has its Metal2 track at a fraction of the row height (nets whose units
# interleave need tracks of their own). Each cascode is one PCell of (drain,
# source, units). The vertical Metal3 wires and the output labels stand at
# the x given.

BIAS = {
    "mirror":    ["p1mid", "ptmid", "p2mid"],
    "tracks":    {"p1mid": 1 / 2, "ptmid": 1 / 2, "p2mid": 1 / 2},
    "cascodes":  [("ib1", "p1mid", 1), ("pgate", "ptmid", 1), ("pcas", "pbtop", 1), ("ib2", "p2mid", 1)],
    "well_half": 15.0,
    "wires":     {"ngate": -3.2, "ntmid": 4.0, "pcas": -6.0, "pgate": -2.0, "pbtop": 3.0,
                  "p1mid": -5.3, "ptmid": -1.0, "p2mid": 5.3},
    "outputs":   {"ib1": -7.0, "ib2": 7.0},
}

CASCODES = {1: "pcascode", 2: "pcascode_pair", 3: "pcascode_triple"}


# ------------------------------------------------------------------------------
# Kit PCells
# ------------------------------------------------------------------------------

def pcells(block=BIAS):
    cells = {}

    def mos(name, line, fingers):
        kind, w, l, _ = finger(line)
        cells[name] = (kind, {"w": um(w * fingers), "l": um(l), "ng": fingers})

    mos("nmirror", "xmni", 3 * SIZES["xmni"][3])
    mos("nmirror_dummy", "xmni", 1)
    mos("ncascode", "xmnic", SIZES["xmnic"][3])
    mos("ncascode_dummy", "xmnic", 1)
    mos("pmirror", "xmpt", len(block["mirror"]) * SIZES["xmpt"][3])
    mos("pmirror_dummy", "xmpt", 1)
    for units in sorted({units for _, _, units in block["cascodes"]}):
        mos(CASCODES[units], "xmptc", units * SIZES["xmptc"][3])
    mos("pcascode_dummy", "xmptc", 1)
    mos("pullup", "xmpu0", 1)
    mos("pulldown", "xmpd2", 1)
    _, w, l, bends = SIZES["xrpb"]
    cells["rpb"] = ("rppd", {"w": um(w), "l": um(l), "b": bends})
    return cells


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def build(block=BIAS):
    gap = 0.5                                       # dummy to its row
    ring = 21.0                                     # inner edge of the substrate ring
    outer = ring + 1.0
    well_half = block["well_half"]                  # outer edge of the well ties
    wires = block["wires"]
    rows = {}

    # ------------------------------------------------------------------
    # Floor plan, bottom to top
    # ------------------------------------------------------------------
    ties = [(0.0, 1.0)]

    def row(name, height, slots, below):
        rows[name] = Row(snap(below), height, slots)
        return rows[name]

    def tie_above(r):
        return (snap(r.top + 0.65), snap(r.top + 1.65))

    _, fw_pull, _, _ = finger("xmpd2")
    _, fw_unit, _, _ = finger("xmni")
    h = fw_unit
    pulldown = row("pulldown", fw_pull, {}, ties[-1][1] + 1.0)
    ties.append(tie_above(pulldown))
    nmirror = row("nmirror", h, {"pcas": h / 3, "ntmid": 2 * h / 3}, ties[-1][1] + 1.0)
    ties.append(tie_above(nmirror))
    ncascode = row("ncascode", h, {"ngate": h / 3, "ntmid": h / 3, "pgate": 2 * h / 3}, ties[-1][1] + 1.0)
    ties.append(tie_above(ncascode))

    well_bottom = snap(ties[-1][1] + 0.6)
    ntaps = [(snap(well_bottom + 0.24), snap(well_bottom + 1.24))]
    tracks = {net: h * share for net, share in block["tracks"].items()}
    pmirror = row("pmirror", h, tracks, ntaps[-1][1] + 1.0)
    ntaps.append(tie_above(pmirror))
    tracks = {source: h / 3 for _, source, _ in block["cascodes"]}
    tracks.update({drain: 2 * h / 3 for drain, _, _ in block["cascodes"] if drain != "pcas"})
    pcascode = row("pcascode", h, tracks, ntaps[-1][1] + 1.0)
    ntaps.append(tie_above(pcascode))
    pullup0 = row("pullup0", fw_pull, {}, ntaps[-1][1] + 1.0)
    pullup1 = row("pullup1", fw_pull, {}, pullup0.y0 + fw_pull + 1.8)
    ntaps.append((snap(pullup1.y0 + fw_pull + 0.65), snap(pullup1.y0 + fw_pull + 1.65)))
    well_top = snap(ntaps[-1][1] + 0.24)

    # ------------------------------------------------------------------
    # NMOS rows
    # ------------------------------------------------------------------
    x0 = -width("xmpd2", 1) / 2
    segment(pulldown, "pulldown", x0, "xmpd2", ["vss", "trim2"], ["ngate"], "ngate",
            down=(ties[0][1] - 0.1, ("vss",)))
    x_trim2 = x0 + SIZES["xmpd2"][2] + STRIP + 0.15

    # xmnb, xmni, xmnt
    ng = SIZES["xmni"][3]
    x0 = -width("xmni", 3 * ng) / 2
    to_tie = ties[1][1] - 0.1
    segment(nmirror, "nmirror", x0, "xmni", unit_strips(["pcas", "ngate", "ntmid"], ng, "vss"),
            ["ngate"] * 3 * ng, "ngate", tied=("ngate",), down=(to_tie, ("vss",)))
    dummy(nmirror, "nmirror_dummy", "xmni", x0 - gap - width("xmni", 1), "vss", down=to_tie)
    dummy(nmirror, "nmirror_dummy", "xmni", -x0 + gap, "vss", down=to_tie)

    # xmnic, xmntc
    ngc = SIZES["xmnic"][3]
    x_left = -1.0 - width("xmnic", ngc)
    to_tie = ties[2][1] - 0.1
    segment(ncascode, "ncascode", x_left, "xmnic", unit_strips(["ibias"], ngc, "ngate"),
            ["ibias"] * ngc, "ibias", tied=("ibias",))
    segment(ncascode, "ncascode", 1.0, "xmnic", unit_strips(["pgate"], ngc, "ntmid"), ["ibias"] * ngc, "ibias")
    dummy(ncascode, "ncascode_dummy", "xmnic", x_left - gap - width("xmnic", 1), "vss", down=to_tie)
    dummy(ncascode, "ncascode_dummy", "xmnic", -x_left + gap, "vss", down=to_tie)

    # ------------------------------------------------------------------
    # PMOS rows
    # ------------------------------------------------------------------
    # turnaround and output units
    ng = SIZES["xmpt"][3]
    count = len(block["mirror"])
    x0 = -width("xmpt", count * ng) / 2
    to_tie = ntaps[0][1] - 0.1
    segment(pmirror, "pmirror", x0, "xmpt", unit_strips(block["mirror"], ng, "vdd"),
            ["pgate"] * count * ng, "pgate", down=(to_tie, ("vdd",)))
    dummy(pmirror, "pmirror_dummy", "xmpt", x0 - gap - width("xmpt", 1), "vdd", down=to_tie)
    dummy(pmirror, "pmirror_dummy", "xmpt", -x0 + gap, "vdd", down=to_tie)
    row_edges = {"pmirror": -x0 + gap + width("xmpt", 1)}

    # cascodes of the outputs, the turnaround and the cascode bias diode
    ngc = SIZES["xmptc"][3]
    widths = [width("xmptc", units * ngc) for _, _, units in block["cascodes"]]
    x0 = -(sum(widths) + 1.0 * (len(widths) - 1)) / 2
    to_tie = ntaps[1][1] - 0.1
    x = x0
    for (drain, source, units), size in zip(block["cascodes"], widths):
        segment(pcascode, CASCODES[units], x, "xmptc", unit_strips([drain] * units, ngc, source),
                ["pcas"] * units * ngc, "pcas", tied=("pcas",) if drain == "pcas" else ())
        x += size + 1.0
    dummy(pcascode, "pcascode_dummy", "xmptc", x0 - gap - width("xmptc", 1), "vdd", down=to_tie)
    dummy(pcascode, "pcascode_dummy", "xmptc", -x0 + gap, "vdd", down=to_tie)
    row_edges["pcascode"] = -x0 + gap + width("xmptc", 1)

    # pulls of trim0 and trim1
    x0 = -width("xmpu0", 1) / 2
    x_trim = x0 + SIZES["xmpu0"][2] + STRIP + 0.15
    segment(pullup0, "pullup", x0, "xmpu0", ["vdd", "trim0"], ["pgate"], "pgate",
            down=(ntaps[2][1] - 0.1, ("vdd",)))
    segment(pullup1, "pullup", x0, "xmpu0", ["vdd", "trim1"], ["pgate"], "none")
    box(M1, x0 + 0.07, pullup1.y0 + fw_pull, x0 + 0.23, ntaps[3][0] + 0.1)
    row_edges["pullup0"] = row_edges["pullup1"] = -x0

    # One pSD over each row closes the notches between devices.
    for name, edge in row_edges.items():
        r = rows[name]
        box(PSD, -edge - 0.18, r.y0 - 0.3, edge + 0.18, r.y0 + r.height + 0.3)

    # ------------------------------------------------------------------
    # Ties and well
    # ------------------------------------------------------------------
    for y0, y1 in ties:
        tie("p", -outer, y0, outer, y1)
    for (_, y0), (y1, _) in zip(ties[:-1], ties[1:]):
        for x in (-outer, ring):
            tie("p", x, y0, x + 1.0, y1, metal_ends=-0.5)
    for y0, y1 in ntaps:
        tie("n", -well_half, y0, well_half, y1)
    for (_, y0), (y1, _) in zip(ntaps[:-1], ntaps[1:]):
        for x in (-well_half, well_half - 1.0):
            tie("n", x, y0, x + 1.0, y1, metal_ends=-0.5)
    box(NWELL, -well_half - 0.31, well_bottom, well_half + 0.31, well_top)

    # ------------------------------------------------------------------
    # Cascode bias resistor, standing beside the ring and well
    # ------------------------------------------------------------------
    x_res = max(outer, well_half + 0.31) + 2.6
    y_res = pullup1.y0 - 0.5
    place("rpb", x_res, y_res, rotation=math.pi)
    (x_pbtop, y_end), (x_supply, _) = pins("rpb", x_res, y_res, rotation=math.pi)

    # supply rails
    box(M2, -outer, -0.4, outer, 1.4)
    for x in range(-int(outer) + 1, int(outer), 2):
        square(V1, x, 0.5, 0.19)
    y_vdd = (ntaps[-1][0] + ntaps[-1][1]) / 2
    box(M2, -well_half, ntaps[-1][0] - 0.3, x_supply + 0.19, ntaps[-1][1] + 0.3)
    for x in range(-int(well_half) + 1, int(well_half), 2):
        square(V1, x, y_vdd, 0.19)
    via(x_supply, y_end, 1, 2)
    vwire(M2, x_supply, y_end, y_vdd)
    label("vss", M2, 0.0, 0.5)
    label("vdd", M2, 0.0, y_vdd)

    # ------------------------------------------------------------------
    # Wiring
    # ------------------------------------------------------------------
    # ngate: pull-down, mirror gates, cascode diode source
    x = wires["ngate"]
    pulldown.gate("top", "ngate", x)
    nmirror.gate("top", "ngate", x)
    vwire(M3, x, pulldown.top, ncascode.tap("ngate", x))

    # ntmid
    x = wires["ntmid"]
    vwire(M3, x, nmirror.tap("ntmid", x), ncascode.tap("ntmid", x))

    # pcas: bias sink to the PMOS cascode gates
    x = wires["pcas"]
    vwire(M3, x, nmirror.tap("pcas", x), pcascode.gate("top", "pcas", x))

    # pgate: turnaround, PMOS gates, pulls
    x = wires["pgate"]
    y = ncascode.tap("pgate", x)
    pmirror.gate("top", "pgate", x)
    pcascode.tap("pgate", x)
    pullup0.gate("top", "pgate", x)
    vwire(M3, x, y, pullup1.gate("bottom", "pgate", x))

    # PMOS unit drains to their cascodes
    for net in dict.fromkeys(block["mirror"]):
        x = wires[net]
        vwire(M3, x, pmirror.tap(net, x), pcascode.tap(net, x))

    # pbtop to the resistor
    x = wires["pbtop"]
    via(x, y_end, 3, 4)
    vwire(M3, x, pcascode.tap("pbtop", x), y_end)
    hwire(M4, x, x_pbtop, y_end)
    via(x_pbtop, y_end, 1, 4)

    # ports
    label("ibias", M3, 0.0, ncascode.gate("top", "ibias", 0.0))
    for net, x in block["outputs"].items():
        label(net, M3, x, pcascode.tap(net, x))
    for r, net in ((pulldown, "trim2"), (pullup0, "trim0"), (pullup1, "trim1")):
        x = x_trim2 if net == "trim2" else x_trim
        via(x, r.y0 + fw_pull / 2, 1, 3)
        label(net, M3, x, r.y0 + fw_pull / 2)

    for r in rows.values():
        r.finish()


if __name__ == "__main__":
    sys.exit(run("bias", SIZES, pcells, build))

#!/usr/bin/env python3
# ==============================================================================
# opamp.py                   Op-amp layout on kit devices
# ==============================================================================

import math
import sys

from draw import (M1, M2, M3, M4, M5, PSD, NWELL, STRIP, TM1, TRACK, TV1, V1, LINE, Row, box,
                  dummy, extent, finger, hwire, interleaved, abba, label, library, pins, place, run, segment,
                  snap, square, tie, um, unit_strips, via, vwire, width)

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# As in cells/opamp.spice, in um: MOS w is the total width over ng fingers, and
# a bent rppd has b bends of l each. Each line stands for the instances named
# beside it.

SIZES = {
    #  line        kind      w        l      ng / b
    "xmip":     ("nmos",   12.0,     4.0,    3),    # xmip1..12, xmin1..12
    "xmt":      ("nmos",    8.0,     4.0,    2),    # xmt1..4, xmref, xmbp/xmbn1..7, xmct1..2
    "xmcp":     ("nmos",    8.0,     1.0,    2),    # xmcp1..7, xmcn1..7
    "xmc1":     ("nmos",   16.0,     0.5,    4),
    "xmc2":     ("nmos",   16.0,     0.5,    4),
    "xmlp":     ("pmos",    8.0,     2.0,    2),    # xmlp1..2, xmln1..2
    "xmd1":     ("pmos",    8.0,     2.0,    2),
    "xmd2":     ("pmos",    8.0,     2.0,    2),
    "xm2p":     ("pmos",   96.0,     0.5,   24),    # xm2p, xm2n
    "xmsu":     ("pmos",    0.5,    20.0,    1),
    "xmss":     ("nmos",    1.0,     2.0,    1),
    "xmsp":     ("nmos",    1.0,     1.0,    1),    # xmsp, xmsn
    "xrref":    ("rppd",    0.5,    69.0,    0),
    "xrzp":     ("rppd",    1.0,    13.0,    0),    # xrzp, xrzn
    "xrsp":     ("rppd",    0.5,    19.555, 37),    # xrsp, xrsn
    "xccp":     ("cmim",   39.0,    39.0),          # xccp, xccn
    "xcsp":     ("cmim",   14.1,    14.1),          # xcsp, xcsn
}

PAIR_ROWS = 4           # input pair rows, each of 2-finger units

# ------------------------------------------------------------------------------
# Op-amp devices
# ------------------------------------------------------------------------------

def pair_units():
    """Units of two fingers in each input pair row."""
    return 2 * 12 * SIZES["xmip"][3] // 2 // PAIR_ROWS


# ------------------------------------------------------------------------------
# Kit PCells
# ------------------------------------------------------------------------------

def pcells():
    cells = {}

    def mos(name, line, fingers):
        kind, width, length, _ = finger(line)
        cells[name] = (kind, {"w": um(width * fingers), "l": um(length), "ng": fingers})

    mos("pair", "xmip", 2 * pair_units())
    mos("pair_dummy", "xmip", 1)
    mos("mirror8", "xmt", 8 * SIZES["xmt"][3])
    mos("mirror5", "xmt", 5 * SIZES["xmt"][3])
    mos("mirror_dummy", "xmt", 1)
    mos("cascode", "xmcp", 7 * SIZES["xmcp"][3])
    mos("cascode_dummy", "xmcp", 1)
    if SIZES["xmc1"] == SIZES["xmc2"]:
        mos("cmfb", "xmc1", 2 * SIZES["xmc1"][3])
    else:
        mos("cmfb1", "xmc1", SIZES["xmc1"][3])
        mos("cmfb2", "xmc2", SIZES["xmc2"][3])
    mos("cmfb_dummy", "xmc1", 1)
    mos("stage2", "xm2p", SIZES["xm2p"][3])
    mos("stage2_dummy", "xm2p", 1)
    mos("load", "xmlp", SIZES["xmlp"][3])
    mos("load_dummy", "xmlp", 1)
    mos("diode1", "xmd1", SIZES["xmd1"][3])
    mos("diode2", "xmd2", SIZES["xmd2"][3])
    mos("pullup", "xmsu", 1)
    mos("sense", "xmss", 1)
    mos("pulldown", "xmsp", 1)

    for name, line in (("rref", "xrref"), ("rz", "xrzp"), ("rs", "xrsp")):
        _, w, l, bends = SIZES[line]
        cells[name] = ("rppd", {"w": um(w), "l": um(l), "b": bends})
    cells["cc"] = ("cmim", {"w": um(SIZES["xccp"][1]), "l": um(SIZES["xccp"][2])})
    cells["cs"] = ("cmim", {"w": um(SIZES["xcsp"][1]), "l": um(SIZES["xcsp"][2])})
    return cells


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def build():
    assert SIZES["xmt"][3] % 2 == 0 and SIZES["xmcp"][3] % 2 == 0

    # row heights and floor plan
    _, fw_pair, _, _ = finger("xmip")
    _, fw_mirror, _, _ = finger("xmt")
    _, fw_cascode, _, _ = finger("xmcp")
    _, fw_cmfb, _, _ = finger("xmc1")
    _, fw_stage2, _, _ = finger("xm2p")
    _, fw_load, _, _ = finger("xmlp")
    fw_diode = max(finger("xmd1")[1], finger("xmd2")[1])
    _, fw_pullup, _, _ = finger("xmsu")
    _, fw_start, _, _ = finger("xmss")

    pair_width = width("xmip", 2 * pair_units())
    dummy_gap = 0.5
    pair_half = pair_width / 2 + dummy_gap + width("xmip", 1)
    ring = snap(pair_half + 0.6)                    # inner edge of the substrate ring
    gap = 1.8                                       # between rows with gate lines on both sides

    ties = [(0.0, 1.0)]
    y = ties[0][1]
    rows = {}

    def row(name, height, slots, below=1.0):
        nonlocal y
        rows[name] = Row(y + below, height, slots)
        y = rows[name].y0 + height
        return rows[name]

    def tie_row():
        nonlocal y
        ties.append((snap(y + 0.65 + LINE), snap(y + 1.65 + LINE)))
        y = ties[-1][1]

    h = fw_mirror
    row("sink1", h, {"vss": h / 4, "casp": h / 2, "casn": h / 2})
    row("sink2", h, {"vss": h / 4, "casp": h / 2, "casn": h / 2, "cmtail": 3 * h / 4}, below=LINE + 0.63)
    row("tail", h, {"vss": h / 3, "tail": 2 * h / 3}, below=LINE + 0.63)
    tie_row()
    h = fw_cascode
    row("cascode", h, {"casp": h / 3, "casn": h / 3, "voutp": 2 * h / 3, "voutn": 2 * h / 3})
    tie_row()
    for r in range(PAIR_ROWS):
        row(f"pair{r}", fw_pair, {"o1p": fw_pair / 4, "tail": fw_pair / 2, "o1n": 3 * fw_pair / 4},
            below=1.0 if r == 0 else gap)
    tie_row()
    row("cmfb", fw_cmfb, {"cmtail": fw_cmfb / 4, "pload": fw_cmfb / 2, "pcm": 3 * fw_cmfb / 4}, below=1.0)
    tie_row()
    row("start", fw_start, {}, below=1.0)
    tie_row()

    # well
    well_bottom = snap(y + 0.6)
    ntap_low = (snap(well_bottom + 0.24), snap(well_bottom + 1.24))
    y = ntap_low[1]
    h = max(fw_stage2, fw_load, fw_diode)
    row("load", h, {"pload": h / 6, "o1p": 2 * h / 6, "voutp": 2 * h / 6, "voutn": 2 * h / 6,
                    "vdd": 3 * h / 6, "o1n": 4 * h / 6, "pcm": 5 * h / 6})
    row("pullup", fw_pullup, {}, below=2 * LINE + 0.66)
    ntap_high = (snap(y + 1.0), snap(y + 2.0))
    well_top = snap(ntap_high[1] + 0.24)

    # ------------------------------------------------------------------
    # Mirror rows
    # ------------------------------------------------------------------
    ng = SIZES["xmt"][3]
    sink1 = rows["sink1"]
    x0 = -width("xmt", 8 * ng) / 2
    for r, drains in ((sink1, ["casp"] * 4 + ["casn"] * 4),
                      (rows["sink2"], ["cmtail"] + ["casp"] * 3 + ["casn"] * 3 + ["cmtail"])):
        segment(r, "mirror8", x0, "xmt", unit_strips(drains, ng, "vss"), ["nbias"] * 8 * ng, "nbias")
        dummy(r, "mirror_dummy", "xmt", x0 - dummy_gap - width("xmt", 1), "vss", ring=-ring - 0.5)
        dummy(r, "mirror_dummy", "xmt", -x0 + dummy_gap, "vss", ring=ring + 0.5)

    tail = rows["tail"]
    x0 = -width("xmt", 5 * ng) / 2
    segment(tail, "mirror5", x0, "xmt", unit_strips(["tail", "tail", "nbias", "tail", "tail"], ng, "vss"),
            ["nbias"] * 5 * ng, "nbias", tied=("nbias",))
    dummy(tail, "mirror_dummy", "xmt", x0 - dummy_gap - width("xmt", 1), "vss", ring=-ring - 0.5)
    dummy(tail, "mirror_dummy", "xmt", -x0 + dummy_gap, "vss", ring=ring + 0.5)

    # cascodes
    cascode = rows["cascode"]
    ngc = SIZES["xmcp"][3]
    x_cn = 1.0
    x_cp = -x_cn - width("xmcp", 7 * ngc)
    segment(cascode, "cascode", x_cp, "xmcp", unit_strips(["voutp"] * 7, ngc, "casp"), ["ib"] * 7 * ngc, "ib")
    segment(cascode, "cascode", x_cn, "xmcp", unit_strips(["voutn"] * 7, ngc, "casn"), ["ib"] * 7 * ngc, "ib")
    dummy(cascode, "cascode_dummy", "xmcp", x_cp - dummy_gap - width("xmcp", 1), "vss", ring=-ring - 0.5)
    dummy(cascode, "cascode_dummy", "xmcp", -x_cp + dummy_gap, "vss", ring=ring + 0.5)

    # ------------------------------------------------------------------
    # Input pair, common centroid
    # ------------------------------------------------------------------
    # Rows alternate a pattern and its complement (P, not P, not P, P), so that
    # every unit column holds as many A as B units and the row counts balance.
    x0 = -pair_width / 2
    for r in range(PAIR_ROWS):
        pair = rows[f"pair{r}"]
        first = "A" if r in (0, PAIR_ROWS - 1) else "B"
        pattern = abba(pair_units(), first)
        drains = ["o1p" if unit == "A" else "o1n" for unit in pattern]
        gates = [("vinp" if unit == "A" else "vinn") for unit in pattern for _ in range(2)]
        segment(pair, "pair", x0, "xmip", unit_strips(drains, 2, "tail"), gates, "vinp")
        dummy(pair, "pair_dummy", "xmip", x0 - dummy_gap - width("xmip", 1), "vss", ring=-ring - 0.5)
        dummy(pair, "pair_dummy", "xmip", -x0 + dummy_gap, "vss", ring=ring + 0.5)

    # ------------------------------------------------------------------
    # CMFB pair and start-up
    # ------------------------------------------------------------------
    cmfb = rows["cmfb"]
    ng1, ng2 = SIZES["xmc1"][3], SIZES["xmc2"][3]
    if SIZES["xmc1"] == SIZES["xmc2"]:
        pattern = interleaved(ng1)
        drains = ["pload" if unit == "A" else "pcm" for unit in pattern]
        strips = [drains[0]]
        for k in range(1, ng1 + 1):
            strips += ["cmtail", drains[2 * k - 1]]
        x0 = -width("xmc1", 2 * ng1) / 2
        gates = ["cmi" if unit == "A" else "vcm" for unit in pattern]
        end = segment(cmfb, "cmfb", x0, "xmc1", strips, gates, "cmi")
    else:
        x0 = -(width("xmc1", ng1) + width("xmc2", ng2) + 1.0) / 2
        segment(cmfb, "cmfb1", x0, "xmc1", unit_strips(["pload"], ng1, "cmtail"), ["cmi"] * ng1, "cmi")
        end = segment(cmfb, "cmfb2", x0 + width("xmc1", ng1) + 1.0, "xmc2",
                      unit_strips(["pcm"], ng2, "cmtail"), ["vcm"] * ng2, "cmi")
    dummy(cmfb, "cmfb_dummy", "xmc1", x0 - dummy_gap - width("xmc1", 1), "vss", ring=-ring - 0.5)
    dummy(cmfb, "cmfb_dummy", "xmc1", end + dummy_gap, "vss", ring=ring + 0.5)

    start = rows["start"]
    tie_below = ties[-2][1] - 0.1
    l_pull = SIZES["xmsp"][2]
    to_tie = (tie_below, ("vss",))
    segment(start, "pulldown", -6.0 - 0.15, "xmsp", ["o1p", "vss"], ["su"], "su", down=to_tie)
    segment(start, "pulldown", 6.0 - 0.15 - l_pull - STRIP, "xmsp", ["vss", "o1n"], ["su"], "su", down=to_tie)
    x_su = 1.19                                     # su wire, between pcm and the sense gate
    l_sense = SIZES["xmss"][2]
    segment(start, "sense", x_su - 0.15 - l_sense - STRIP, "xmss", ["vss", "su"], ["cms"], "cms", down=to_tie)

    # ------------------------------------------------------------------
    # Well rows: second stage, loads, CMFB diodes, pull-up
    # ------------------------------------------------------------------
    load = rows["load"]
    well_tie = ntap_low[1] - 0.1
    spacing = 0.6
    loads = [("load_dummy", "xmlp", "vdd", "vdd"),
             ("diode1", "xmd1", "pload", "pload"),
             ("load", "xmlp", "o1p", "pload"),
             ("load", "xmlp", "o1n", "pload"),
             ("load", "xmlp", "o1n", "pload"),
             ("load", "xmlp", "o1p", "pload"),
             ("diode2", "xmd2", "pcm", "pcm"),
             ("load_dummy", "xmlp", "vdd", "vdd")]
    total = sum(width(line, SIZES[line][3] if name != "load_dummy" else 1) for name, line, _, _ in loads)
    x = -(total + spacing * (len(loads) - 1)) / 2
    load_half = -x
    for name, line, drain, gate in loads:
        fingers = 1 if name == "load_dummy" else SIZES[line][3]

        # Sources take the outer strips, and the right half is drawn as the
        # mirror image of the left at any finger count.
        strips = unit_strips([drain], fingers, "vdd")
        if x + width(line, fingers) / 2 > 0:
            strips.reverse()
        tied = ("vdd",) if name == "load_dummy" else (gate,) if name.startswith("diode") else ()
        segment(load, name, x, line, strips, [gate] * fingers, gate, tied=tied,
                down=(well_tie, ("vdd",)) if name == "load_dummy" else None)
        x += width(line, fingers) + spacing

    ng2s = SIZES["xm2p"][3]
    stage_width = width("xm2p", ng2s)
    stage_inner = snap(load_half + 3.0)
    for sign, out, inp in ((-1, "voutp", "o1p"), (1, "voutn", "o1n")):
        inner = stage_inner + width("xm2p", 1) + dummy_gap
        x0 = inner if sign > 0 else -inner - stage_width
        segment(load, "stage2", x0, "xm2p", [("vdd" if i % 2 == 0 else out) for i in range(ng2s + 1)],
                [inp] * ng2s, inp)
        for xd in (x0 - dummy_gap - width("xm2p", 1), x0 + stage_width + dummy_gap):
            dummy(load, "stage2_dummy", "xm2p", xd, "vdd", down=well_tie)
    stage_outer = stage_inner + 2 * (width("xm2p", 1) + dummy_gap) + stage_width

    # One pSD over the row closes the notches between devices.
    box(PSD, -stage_outer - 0.18, load.y0 - 0.3, stage_outer + 0.18, load.y0 + load.height + 0.3)

    pullup = rows["pullup"]
    l_up = SIZES["xmsu"][2]
    x_up = x_su - 0.15 - l_up - STRIP
    segment(pullup, "pullup", x_up, "xmsu", ["vdd", "su"], ["vss"], "none")
    box(M1, x_up + 0.07, pullup.y0 + fw_pullup, x_up + 0.23, ntap_high[0] + 0.1)

    # ------------------------------------------------------------------
    # Ties and wells
    # ------------------------------------------------------------------
    outer = ring + 1.0
    for y0, y1 in ties:
        tie("p", -outer, y0, outer, y1)
    for (_, y0), (y1, _) in zip(ties[:-1], ties[1:]):
        for x in (-outer, ring):
            tie("p", x, y0, x + 1.0, y1, metal_ends=-0.5)

    well_half = snap(stage_outer + 0.6)
    tie("n", -well_half, ntap_low[0], well_half, ntap_low[1])
    tie("n", -well_half, ntap_high[0], well_half, ntap_high[1])
    box(NWELL, -well_half - 0.31, well_bottom, well_half + 0.31, well_top)

    # supply rails
    box(M2, -outer, -0.4, outer, 1.4)
    for x in range(-int(outer) + 1, int(outer), 2):
        square(V1, x, 0.5, 0.19)
    box(M2, -well_half, ntap_high[0] - 0.3, well_half, ntap_high[1] + 0.3)
    for x in range(-int(well_half) + 1, int(well_half), 2):
        square(V1, x, (ntap_high[0] + ntap_high[1]) / 2, 0.19)
    label("vss", M2, 0.0, 0.5)
    label("vdd", M2, 0.0, (ntap_high[0] + ntap_high[1]) / 2)

    # ------------------------------------------------------------------
    # Bias wiring
    # ------------------------------------------------------------------
    sink2 = rows["sink2"]
    rref_l = SIZES["xrref"][2]
    rref_y = -1.0
    place("rref", -rref_l / 2, rref_y, rotation=-math.pi / 2)
    left_end, right_end = pins("rref", -rref_l / 2, rref_y, rotation=-math.pi / 2)
    y_bias = left_end[1]
    for x_end, x_wire, net in ((left_end[0], 1.0, "nbias"), (right_end[0], 5.0, "ib")):
        via(x_end, y_bias, 1, 2)
        hwire(M2, x_end, x_wire, y_bias, TRACK)
        via(x_wire, y_bias, 2, 3)

    # nbias: mirror gates and the reference diode
    x = 1.0
    for r in (sink1, sink2):
        r.gate("top", "nbias", x)
    vwire(M3, x, y_bias, tail.gate("top", "nbias", x))

    # ib: cascode gates, reference resistor
    x = 5.0
    vwire(M3, x, y_bias, cascode.gate("top", "ib", x))
    label("ib", M3, x, y_bias)

    # vss taps of the mirror rows
    for x in (-30.0, -20.0, 20.0, 30.0):
        via(x, 0.5, 2, 3)
        rows_up = (sink1, sink2) if abs(x) > 25 else (sink1, sink2, tail)
        for r in rows_up:
            r.tap("vss", x)
        vwire(M3, x, 0.5, rows_up[-1].slots["vss"])

    # cascode sources
    for x, net in ((-15.0, "casp"), (15.0, "casn")):
        vwire(M3, x, sink1.tap(net, x), cascode.tap(net, x))
        sink2.tap(net, x)

    # tail
    pairs = [rows[f"pair{r}"] for r in range(PAIR_ROWS)]
    for x in (-10.0, 10.0):
        for r in pairs:
            r.tap("tail", x)
        vwire(M3, x, tail.tap("tail", x), pairs[-1].slots["tail"])

    # cmtail
    for x in (-38.0, 38.0):
        vwire(M3, x, sink2.tap("cmtail", x), cmfb.tap("cmtail", x))

    # ------------------------------------------------------------------
    # Signal wiring in the core
    # ------------------------------------------------------------------
    # inputs
    for x, net, side in ((-2.0, "vinp", "top"), (2.0, "vinn", "bottom")):
        ys = [r.gate(side, net, x) for r in pairs]
        vwire(M3, x, ys[0], ys[-1])
        label(net, M3, x, (ys[0] + ys[-1]) / 2)

    # CMFB inputs
    for side, net in (("top", "cmi"), ("bottom", "vcm")):
        x = cmfb.centre(side, net)
        label(net, M3, x, cmfb.gate(side, net, x))

    # pload, pcm
    for x, net in ((-3.0, "pload"), (3.0, "pcm")):
        vwire(M3, x, cmfb.tap(net, x), load.tap(net, x))

    # first-stage outputs: pair, loads, pull-down, second-stage gate
    x_gate = -(stage_inner + width("xm2p", 1) + dummy_gap + stage_width / 2)
    for sign, net in ((-1, "o1p"), (1, "o1n")):
        x = 6.0 * sign
        for r in pairs:
            r.tap(net, x)
        load.tap(net, x)
        via(x, start.y0 + fw_start / 2, 1, 3)
        via(x, load.top, 3, 4)
        vwire(M3, x, pairs[0].slots[net], load.top)
        load.gate("top", net, x_gate * -sign, high=4)
        hwire(M4, x, x_gate * -sign, load.top)

    # start-up: su to the pull-downs and the pull-up, cms to the sense gate
    y_su = start.top + 0.8
    for x in (-5.3, 5.3):
        start.gate("top", "su", x, high=2)
        vwire(M2, x, start.top, y_su)
    hwire(M2, -5.3, 5.3, y_su)
    via(x_su, start.y0 + fw_start / 2, 1, 3)
    via(x_su, y_su, 2, 3)
    via(x_su, pullup.y0 + fw_pullup / 2, 1, 3)
    vwire(M3, x_su, start.y0 + fw_start / 2, pullup.y0 + fw_pullup / 2)
    y_cms = start.gate("top", "cms", -0.5, high=4)

    # pull-up gate to vss, with a mirror strap so that o1p and o1n see the same wiring
    y_tie = (ties[-1][0] + ties[-1][1]) / 2
    for x in (-12.0, 12.0):
        via(x, y_tie, 1, 3)
        vwire(M3, x, y_tie, pullup.bottom)
    pullup.gate("bottom", "vss", -12.0)

    # vdd
    x_supply = (load_half + stage_inner) / 2
    x_stage = -x_gate + stage_width / 4
    for x in (-x_stage, -x_supply, x_supply, x_stage):
        via(x, (ntap_low[0] + ntap_low[1]) / 2, 1, 3)
        load.tap("vdd", x)
        via(x, (ntap_high[0] + ntap_high[1]) / 2, 2, 3)
        vwire(M3, x, (ntap_low[0] + ntap_low[1]) / 2, (ntap_high[0] + ntap_high[1]) / 2)

    # second-stage outputs
    x_drain = -x_gate - stage_width / 4
    for x, net in ((-x_drain, "voutp"), (x_drain, "voutn")):
        vwire(M3, x, cascode.tap(net, x), load.tap(net, x, high=4))

    for r in rows.values():
        r.finish()

    # ------------------------------------------------------------------
    # Capacitor and resistor columns, mirrored about the axis
    # ------------------------------------------------------------------
    cc_w, cc_l = SIZES["xccp"][1], SIZES["xccp"][2]
    cs_w, cs_l = SIZES["xcsp"][1], SIZES["xcsp"][2]
    rz_w, rz_l = SIZES["xrzp"][1], SIZES["xrzp"][2]
    # The columns stand beside the substrate ring or the well, whichever reaches
    # farther out, so that a wider well row pushes them out.
    edge = snap(max(outer, well_half + 0.31))
    x_rz = edge + 1.2
    x_plate = edge + 2.9
    x_out = edge + 2.65                            # output wire, beside the plates
    rs_pins = pins("rs", 0, 0)
    rs_y = 3.0
    cc_top = well_top - 0.6
    y_out = load.slots["voutp"]
    for sign, out in ((-1, "voutp"), (1, "voutn")):

        # Miller capacitor, bottom plate on the output
        mim_x0 = x_plate + 0.6 if sign > 0 else -(x_plate + 0.6 + cc_w)
        mim_y0 = cc_top - 0.6 - cc_l
        place("cc", mim_x0, mim_y0)

        # nulling resistor, its top end level with the o1 wire
        rz_y0 = load.top - rz_l - 0.28
        x_rz0 = sign * x_rz - rz_w / 2
        place("rz", x_rz0, rz_y0)
        (_, ya), (_, yb) = sorted(pins("rz", x_rz0, rz_y0), key=lambda pin: pin[1])
        via(sign * x_rz, yb, 1, 4)
        hwire(M4, 6.0 * sign, sign * x_rz, load.top)

        # top plate to the resistor: TopMetal1 strap, TopVia1 on a Metal5 island
        plate = extent("cc", TM1)
        inner = mim_x0 + (plate[0] + 0.1 if sign > 0 else plate[2] - 0.1)
        strap = min(max(ya, mim_y0 + plate[1] + 1.0), mim_y0 + plate[3] - 1.0)
        box(TM1, inner, strap - 1.0, sign * (x_rz - 0.63), strap + 1.0)
        square(TV1, sign * x_rz, strap, 0.42)
        square(M5, sign * x_rz, strap, 0.82)
        via(sign * x_rz, strap, 3, 5)
        via(sign * x_rz, ya, 1, 3)
        vwire(M3, sign * x_rz, ya, strap)

        # output wire: second stage, both plates, sense resistor
        x = sign * x_out
        hwire(M4, sign * x_drain, x, y_out)
        via(x, y_out, 3, 5)
        box(M5, x - sign * 0.3, y_out - 0.45, sign * (x_plate + 0.2), y_out + 0.45)

        rs_x0 = x - rs_pins[-1][0] if sign < 0 else x + rs_pins[-1][0]
        rs_mirror = sign > 0
        rs_rotation = math.pi if sign > 0 else 0
        place("rs", rs_x0, rs_y, rotation=rs_rotation, mirror=rs_mirror)
        ends = sorted(pins("rs", rs_x0, rs_y, rotation=rs_rotation, mirror=rs_mirror), key=lambda pin: abs(pin[0]))
        (x_in, y_in), (x_cm, y_cm) = ends
        via(x_in, y_in, 1, 3)
        vwire(M3, x, y_in, y_out)

        # bypass capacitor over the sense resistor, plates strapped on short tabs
        (_, low), (_, high) = library["rs"].bounding_box()
        cs_x0 = x - 1.2 - cs_w if sign < 0 else x + 1.2
        cs_y0 = snap(rs_y + (low + high) / 2 - cs_l / 2)
        place("cs", cs_x0, cs_y0)
        y_cs = cs_y0 + cs_l / 2
        box(M5, x - sign * 0.3, y_cs - 0.45, x + sign * 0.7, y_cs + 0.45)
        via(x, y_cs, 3, 5)
        x_cs = cs_x0 + cs_w / 2
        y_top = cs_y0 + cs_l + 1.61
        box(TM1, x_cs - 1.0, cs_y0 + extent("cs", TM1)[3] - 0.1, x_cs + 1.0, y_top + 0.63)
        square(TV1, x_cs, y_top, 0.42)
        square(M5, x_cs, y_top, 0.82)
        via(x_cs, y_top, 4, 5)
        hwire(M4, x_cs, x_cm, y_top)
        via(x_cm, y_top, 3, 4)
        via(x_cm, y_cm, 1, 3)
        vwire(M3, x_cm, y_cm, y_cms)
        via(x_cm, y_cms, 3, 4)

        label(out, M3, x, (y_in + y_out) / 2)

    hwire(M4, -abs(x_cm), abs(x_cm), y_cms)
    label("cms", M4, -abs(x_cm) + 1.0, y_cms)


if __name__ == "__main__":
    sys.exit(run("opamp", SIZES, pcells, build))

#!/usr/bin/env python3
# ==============================================================================
# trimcap.py                 Trim capacitor layout on kit devices
# ==============================================================================

import sys

from draw import (M1, M2, M3, M4, M5, NWELL, POLY, TM1, TV1, V1, Row, box, finger, hwire, label, place,
                  run, segment, snap, square, tie, um, via, vwire)

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# As in cells/trimcap.spice, in um: MOS w is the total width over ng fingers.
# Each line stands for the instances named beside it.

SIZES = {
    #  line     kind       w        l       ng
    "xc":    ("cmim",   18.735,  18.73),           # xcf1..14, xc0, xc1a..b, xc2a..d
    "xs":    ("pmos",   44.0,     0.13,    8),     # xs0, xs1a..b, xs2a..d
    "xsn":   ("nmos",    4.0,     0.13,    1),     # xsn0, xsn1a..b, xsn2a..d
    "xtn":   ("nmos",    0.5,     0.13,    1),     # xtn0, xtn1a..b, xtn2a..d
    "xtp":   ("pmos",    0.5,     0.13,    1),     # xtp0, xtp1a..b, xtp2a..d
    "xdn":   ("nmos",    0.5,     0.13,    1),     # xdn0a..xdn2b
    "xdp":   ("pmos",    1.0,     0.13,    1),     # xdp0a..xdp2b
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# Three rows of seven units. The outer rows hold the 14 fixed units, the
# middle row the switched ones, by bit, about the centre column. Narrow dummy
# plates on vss close the array, at the same gaps as the units. Each switched
# unit has its switch and tie in the column gap on its left, so every middle
# row gap but the last holds one switch cell.

PATTERN = [2, 2, 1, 0, 1, 2, 2]

GAP_X = 7.6             # unit to unit, holds a switch cell
GAP_Y = 3.0             # row to row
DUMMY = 3.0             # width of the dummy plates around the array
RING = 2.4              # vss Metal5 ring beyond the dummy plates

UNIT_W, UNIT_H = SIZES["xc"][1], SIZES["xc"][2]
PITCH_X = UNIT_W + GAP_X
PITCH_Y = UNIT_H + GAP_Y
COLUMNS, ROWS = len(PATTERN), 3
ARRAY_W = 2 * DUMMY + COLUMNS * PITCH_X + GAP_X
ARRAY_H = 2 * DUMMY + ROWS * PITCH_Y + GAP_Y

# Heights in the switch band, from the bottom of the middle row
PTAP = (0.3, 1.3)
NMOS_Y0 = 2.3
WELL_BOTTOM = 7.6
PMOS_Y0 = 8.8
NTAP = (15.6, 16.6)
GATE_TRACKS = 17.5      # off0 on0 off1 on1 off2 on2, 0.8 um apart
JOIN_TRACKS = {2: -3.2, 1: -4.0, 0: -4.8}

# Switch cell, across the gap from its left edge
X_SWITCH_N, X_TIE_N = 0.5, 3.5
X_SWITCH_P, X_TIE_P = 0.3, 5.6
X_A, X_X, X_B = 2.45, 5.8, 7.4
Y_ISLAND, Y_B = 7.5, 9.5
STRAP = (1.45, 3.45)    # plate a, TopMetal1
TAB = 5.1               # left end of a switched plate's tab

DRIVER_PITCH = 5.0


def unit_x(column):
    return DUMMY + GAP_X + column * PITCH_X


def unit_y(row):
    return DUMMY + GAP_Y + row * PITCH_Y


def gap_x(column):
    return DUMMY + column * PITCH_X


# ------------------------------------------------------------------------------
# Kit PCells
# ------------------------------------------------------------------------------

def pcells():
    cells = {}

    def mos(name, line):
        kind, width, length, fingers = SIZES[line]
        cells[name] = (kind, {"w": um(width), "l": um(length), "ng": fingers})

    mos("switch", "xs")
    mos("switch_n", "xsn")
    mos("tie_n", "xtn")
    mos("tie_p", "xtp")
    mos("driver_n", "xdn")
    mos("driver_p", "xdp")
    cells["unit"] = ("cmim", {"w": um(UNIT_W), "l": um(UNIT_H)})
    cells["dummy_side"] = ("cmim", {"w": um(DUMMY), "l": um(UNIT_H)})
    cells["dummy_end"] = ("cmim", {"w": um(UNIT_W), "l": um(DUMMY)})
    cells["dummy_corner"] = ("cmim", {"w": um(DUMMY), "l": um(DUMMY)})
    return cells


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def gate_head(line, x0, fingers, y):
    """Poly and Metal1 head over the gate contacts of fingers at x0.

    The PCell's 0.13 um fingers are too narrow to enclose a contact, so the
    fingers are joined by a poly bar at the gate line.
    """
    _, _, l, _ = finger(line)
    left = x0 + 0.34
    right = left + (fingers - 1) * (l + 0.38) + l
    box(POLY, left - 0.1, y - 0.17, right + 0.1, y + 0.17)
    box(M1, left - 0.1, y - 0.13, right + 0.1, y + 0.13)
    return snap(left + l / 2)


def gate_track(net):
    bit, kind = int(net[-1]), net[:-1]
    return GATE_TRACKS + 0.8 * (2 * bit + (kind == "on"))


def build():
    y1 = unit_y(1)
    riser_ends = {}

    def riser(net, x, y):
        """Metal4 from a via at y up to the net's gate track."""
        y_track = y1 + gate_track(net)
        vwire(M4, x, y, y_track)
        via(x, y_track, 3, 4)
        low, high = riser_ends.get(net, (x, x))
        riser_ends[net] = (min(low, x), max(high, x))

    # ------------------------------------------------------------------
    # Units and dummy plates
    # ------------------------------------------------------------------
    for row in range(ROWS):
        for column in range(COLUMNS):
            place("unit", unit_x(column), unit_y(row))
        place("dummy_side", 0.0, unit_y(row))
        place("dummy_side", ARRAY_W - DUMMY, unit_y(row))
    for column in range(COLUMNS):
        place("dummy_end", unit_x(column), 0.0)
        place("dummy_end", unit_x(column), ARRAY_H - DUMMY)
    for x in (0.0, ARRAY_W - DUMMY):
        for y in (0.0, ARRAY_H - DUMMY):
            place("dummy_corner", x, y)

    # Dummy plates are shorted to the vss ring: a TopMetal1 tab from each top
    # plate to a TopVia1 on the ring, beyond the MIM edge.
    box(M5, -RING, -RING, ARRAY_W + RING, 0.0)
    box(M5, -RING, ARRAY_H, ARRAY_W + RING, ARRAY_H + RING)
    box(M5, -RING, 0.0, 0.0, ARRAY_H)
    box(M5, ARRAY_W, 0.0, ARRAY_W + RING, ARRAY_H)
    sides = [(0.0, unit_y(row) + UNIT_H / 2, -1) for row in range(ROWS)]
    sides += [(ARRAY_W, unit_y(row) + UNIT_H / 2, 1) for row in range(ROWS)]
    sides += [(0.0, DUMMY / 2, -1), (0.0, ARRAY_H - DUMMY / 2, -1),
              (ARRAY_W, DUMMY / 2, 1), (ARRAY_W, ARRAY_H - DUMMY / 2, 1)]
    for edge, y, sign in sides:
        square(TV1, edge + sign * 1.2, y, 0.42)
        box(TM1, edge + sign * 1.85, y - 1.0, edge - sign * (DUMMY - 1.0), y + 1.0)
    for column in range(COLUMNS):
        x = snap(unit_x(column) + UNIT_W / 2)
        for edge, sign in ((0.0, -1), (ARRAY_H, 1)):
            square(TV1, x, edge + sign * 1.2, 0.42)
            box(TM1, x - 1.0, edge + sign * 1.85, x + 1.0, edge - sign * (DUMMY - 1.0))

    # ------------------------------------------------------------------
    # Plate b: Metal5 bars between the bottom plates
    # ------------------------------------------------------------------
    for column in range(COLUMNS):
        x = unit_x(column) + UNIT_W / 2
        for row in range(ROWS - 1):
            box(M5, x - 1.0, unit_y(row) + UNIT_H, x + 1.0, unit_y(row + 1))
    for row in (0, ROWS - 1):
        y = unit_y(row) + UNIT_H / 2
        for column in range(1, COLUMNS):
            box(M5, unit_x(column - 1) + UNIT_W, y - 1.0, unit_x(column), y + 1.0)
    label("b", M5, unit_x(3) + UNIT_W / 2, unit_y(0) + UNIT_H + GAP_Y / 2)

    # ------------------------------------------------------------------
    # Plate a: TopMetal1 straps in every gap, bars across the outer rows
    # ------------------------------------------------------------------
    # The middle row gaps all carry the same strap, the last one included, so
    # every switched unit sees the same TopMetal1 on both sides.
    y_low = unit_y(0) + UNIT_H / 2
    y_high = unit_y(ROWS - 1) + UNIT_H / 2
    for column in range(COLUMNS + 1):
        x = gap_x(column)
        box(TM1, x + STRAP[0], y_low - 1.0, x + STRAP[1], y_high + 1.0)
        left = unit_x(column - 1) + UNIT_W - 1.0 if column > 0 else x + STRAP[0]
        right = unit_x(column) + 1.0 if column < COLUMNS else x + STRAP[1]
        for y in (y_low, y_high):
            box(TM1, left, y - 1.0, right, y + 1.0)

    # ------------------------------------------------------------------
    # Ties, rails and well of the switch band
    # ------------------------------------------------------------------
    band_left = -RING
    # Tie ends on a 0.1 um grid keep the contact rows on the 5 nm grid.
    band_right = round(ARRAY_W + RING + 2.0 + 3 * DRIVER_PITCH, 1)
    tie("p", band_left, y1 + PTAP[0], band_right, y1 + PTAP[1])
    tie("n", band_left, y1 + NTAP[0], band_right, y1 + NTAP[1])
    box(NWELL, band_left - 0.31, y1 + WELL_BOTTOM, band_right + 0.31, y1 + NTAP[1] + 0.24)
    y_vss = y1 + (PTAP[0] + PTAP[1]) / 2
    y_vdd = y1 + (NTAP[0] + NTAP[1]) / 2
    stacks = (-RING / 2, ARRAY_W + RING / 2)
    for y in (y_vss, y_vdd):
        box(M2, band_left + 0.3, y - 0.4, band_right - 0.3, y + 0.4)
        for k in range(int((band_right - band_left - 2.0) / 2.0) + 1):
            x = band_left + 1.0 + 2.0 * k
            if min(abs(x - stack) for stack in stacks) > 1.0:
                square(V1, x, y, 0.19)
    label("vss", M2, band_left + 1.5, y_vss)
    label("vdd", M2, band_left + 1.5, y_vdd)

    # vss ring to the substrate tie
    for x in stacks:
        via(x, y_vss, 1, 5)

    # ------------------------------------------------------------------
    # Switch cells
    # ------------------------------------------------------------------
    joins = {}
    for column, bit in enumerate(PATTERN):
        x = gap_x(column)
        off, on = f"off{bit}", f"on{bit}"
        nrow = Row(y1 + NMOS_Y0, finger("xsn")[1], {"a": 1.0, "x": 2.0, "b": 3.0})
        prow = Row(y1 + PMOS_Y0, finger("xs")[1], {"x": 1.4, "a": 2.75, "b": 4.1})

        # series switch and tie, drains of the PMOS on a
        segment(nrow, "switch_n", x + X_SWITCH_N, "xsn", ["a", "x"], [on], off)
        segment(nrow, "tie_n", x + X_TIE_N, "xtn", ["x", "b"], [off], off)
        strips = ["x" if i % 2 == 0 else "a" for i in range(SIZES["xs"][3] + 1)]
        segment(prow, "switch", x + X_SWITCH_P, "xs", strips, [off] * SIZES["xs"][3], on)
        segment(prow, "tie_p", x + X_TIE_P, "xtp", ["x", "b"], [on], on)

        # gates to their tracks
        gx = gate_head("xsn", x + X_SWITCH_N, 1, nrow.bottom)
        via(gx, nrow.bottom, 1, 4)
        riser(on, gx, nrow.bottom)
        gx = gate_head("xtn", x + X_TIE_N, 1, nrow.top)
        via(gx, nrow.top, 1, 4)
        riser(off, gx, nrow.top)
        gate_head("xs", x + X_SWITCH_P, SIZES["xs"][3], prow.bottom)
        via(gx, prow.bottom, 1, 4)                  # on the off riser
        gx = gate_head("xtp", x + X_TIE_P, 1, prow.top)
        via(gx, prow.top, 1, 4)
        riser(on, gx, prow.top)

        # a, x and b up from the rows
        for net, xn in (("a", X_A), ("x", X_X), ("b", X_B)):
            vwire(M3, x + xn, nrow.tap(net, x + xn), prow.tap(net, x + xn))
        nrow.finish()
        prow.finish()

        # a and x to TopMetal1 on Metal5 islands, b onto the unit's bottom plate
        for xn in (X_A, X_X):
            via(x + xn, y1 + Y_ISLAND, 3, 5)
            square(M5, x + xn, y1 + Y_ISLAND, 0.82)
            square(TV1, x + xn, y1 + Y_ISLAND, 0.42)
        box(TM1, x + TAB, y1 + Y_ISLAND - 1.0, unit_x(column) + 1.0, y1 + Y_ISLAND + 1.0)
        via(x + X_B, y1 + Y_B, 3, 5)

        # top plate down to its group's join track
        y_join = y1 + JOIN_TRACKS[bit]
        via(x + X_X, nrow.slots["x"], 3, 4)
        vwire(M4, x + X_X, nrow.slots["x"], y_join)
        via(x + X_X, y_join, 3, 4)
        joins.setdefault(bit, []).append(x + X_X)

    label("a", M5, gap_x(3) + X_A, y1 + Y_ISLAND)

    # Each join track is 1.5 pitches long per unit of its group, so that the
    # groups carry wiring in proportion to their weight.
    for bit, xs in joins.items():
        centre = (min(xs) + max(xs)) / 2
        half = 1.5 * PITCH_X * 2 ** bit / 2
        hwire(M3, centre - half, centre + half, y1 + JOIN_TRACKS[bit])

    # ------------------------------------------------------------------
    # Drivers, beside the array on the switch band
    # ------------------------------------------------------------------
    nrow = Row(y1 + NMOS_Y0, 1.0, {})
    prow = Row(y1 + 12.0, finger("xdp")[1], {})
    for bit in range(3):
        bx = ARRAY_W + RING + 2.0 + bit * DRIVER_PITCH
        trim, off, on = f"trim{bit}", f"off{bit}", f"on{bit}"
        nrow.slots.update({off: nrow.y0 + 0.8, on: nrow.y0 + 0.8})
        prow.slots.update({off: prow.y0 + 0.5, on: prow.y0 + 0.5})
        ptap_top = y1 + PTAP[1] - 0.08
        ntap_bottom = y1 + NTAP[0] + 0.08
        for x0, gate, out in ((bx, trim, off), (bx + 2.5, off, on)):
            segment(nrow, "driver_n", x0, "xdn", ["vss", out], [gate], gate, down=(ptap_top, ("vss",)))
            segment(prow, "driver_p", x0, "xdp", ["vdd", out], [gate], "")
            box(M1, x0 + 0.07, prow.y0 + finger("xdp")[1], x0 + 0.23, ntap_bottom + 0.1)
            gx = gate_head("xdn", x0, 1, nrow.top)
            gate_head("xdp", x0, 1, prow.bottom)
            via(gx, nrow.top, 1, 3)
            via(gx, prow.bottom, 1, 4 if gate == off else 3)
            vwire(M3, gx, nrow.top, prow.bottom)
            xt = x0 + 1.2
            vwire(M3, xt, nrow.tap(out, xt), prow.tap(out, xt))
            if gate == trim:
                label(trim, M3, gx, y1 + 7.5)
                x_off = xt
            else:
                via(x_off, y1 + 7.0, 2, 3)
                via(gx, y1 + 7.0, 2, 3)
                hwire(M2, x_off, gx, y1 + 7.0)
                riser(off, gx, prow.bottom)
                via(xt, prow.slots[on], 3, 4)
                riser(on, xt, prow.slots[on])
    nrow.finish()
    prow.finish()

    # gate tracks from the first switch to the driver
    for net, (low, high) in riser_ends.items():
        hwire(M3, low, high, y1 + gate_track(net))


if __name__ == "__main__":
    sys.exit(run("trimcap", SIZES, pcells, build))

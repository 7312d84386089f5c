#!/usr/bin/env python3
# ==============================================================================
# draw.py                    Drawing steps shared by the block layouts
# ==============================================================================

import argparse
import json
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Kit layers and rules
# ------------------------------------------------------------------------------

ACTIV, POLY, CONT, M1, PSD = (1, 0), (5, 0), (6, 0), (8, 0), (14, 0)
M2, V1, V2, M3, NWELL, NBL = (10, 0), (19, 0), (29, 0), (30, 0), (31, 0), (32, 0)
SUBSTRATE, V3, M4, V4, M5 = (40, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TV1, TM1 = (125, 0), (126, 0)
METALS = {1: M1, 2: M2, 3: M3, 4: M4, 5: M5}
VIAS = {1: V1, 2: V2, 3: V3, 4: V4}

STRIP = 0.38            # MOS pitch beyond l: source/drain Activ and gate spacing
PAD = 0.38              # square via landing, above the 0.144 um2 metal area
TRACK = 0.38            # Metal2 track over a device row, as wide as a via pad
WIRE = 0.38             # Metal3 and Metal4 wire
LINE = 0.5              # gate contact line centre beyond the row's Activ


def snap(value):
    return round(value / 0.005) * 0.005


def um(value):
    return f"{round(value, 4):g}u"


def finger(line):
    kind, w, l, ng = SIZES[line]
    return kind, w / ng, l, ng


# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------

top = None
library = {}
SIZES = {}


def start(name, sizes):
    """Begin the top cell of a block drawn from the device lines in sizes."""
    global top
    top = gdstk.Cell(name)
    SIZES.clear()
    SIZES.update(sizes)
    return top


def box(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                            (snap(max(x0, x1)), snap(max(y0, y1))), layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def hwire(layer, x0, x1, y, width=WIRE):
    box(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def vwire(layer, x, y0, y1, width=WIRE):
    box(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def via(x, y, low, high):
    """Stacked vias from metal low to metal high, each metal with a landing pad."""
    for level in range(low, high):
        square(VIAS[level], x, y, 0.19)
    for level in range(low, high + 1):
        square(METALS[level], x, y, PAD)


def label(net, layer, x, y):
    top.add(gdstk.Label(net, (snap(x), snap(y)), layer=layer[0], texttype=25))


def place(name, x, y, rotation=0, mirror=False):
    top.add(gdstk.Reference(name, (snap(x), snap(y)), rotation=rotation, x_reflection=mirror))


def pins(name, x, y, rotation=0, mirror=False):
    """Centres of a device's Metal1 pins in the top cell."""
    centres = []
    for polygon in library[name].polygons:
        if (polygon.layer, polygon.datatype) != (8, 2):
            continue
        shape = polygon.copy()
        if mirror:
            shape.mirror((0, 0), (1, 0))
        shape.rotate(rotation)
        shape.translate(x, y)
        (x0, y0), (x1, y1) = shape.bounding_box()
        centres.append((snap((x0 + x1) / 2), snap((y0 + y1) / 2)))
    return sorted(set(centres))


def extent(name, layer):
    """Bounding box of one layer of a device cell."""
    boxes = [polygon.bounding_box() for polygon in library[name].polygons
             if (polygon.layer, polygon.datatype) == layer]
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
            max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


def tie(kind, x0, y0, x1, y1, metal_ends=0.16):
    """Substrate (ptap) or well (ntap) tie strip, as the kit's ptap1 and ntap1 draw it."""
    box(ACTIV, x0, y0, x1, y1)
    wide = (x1 - x0) >= (y1 - y0)
    if wide:
        box(M1, x0 + metal_ends, y0 + 0.08, x1 - metal_ends, y1 - 0.08)
    else:
        box(M1, x0 + 0.08, y0 + metal_ends, x1 - 0.08, y1 - metal_ends)
    if kind == "p":
        box(PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
        box(SUBSTRATE, x0, y0, x1, y1)
    else:
        box(NBL, x0 - 0.24, y0 - 0.24, x1 + 0.24, y1 + 0.24)
    across = (y0, y1) if wide else (x0, x1)
    along = (x0, x1) if wide else (y0, y1)
    count = int((along[1] - along[0] - 0.46 + 0.18) / 0.34)
    start = (along[0] + along[1]) / 2 - (count * 0.34 - 0.18) / 2
    for i in range(count):
        for j in range(int((across[1] - across[0] - 0.32) / 0.34 + 1e-6) + 1):
            a = start + i * 0.34
            b = across[0] + 0.08 + j * 0.34
            if wide:
                box(CONT, a, b, a + 0.16, b + 0.16)
            else:
                box(CONT, b, a, b + 0.16, a + 0.16)


# ------------------------------------------------------------------------------
# Device rows
# ------------------------------------------------------------------------------
# A row holds MOS segments on one Activ baseline. Every strip lands on the
# Metal2 track of its net over the Activ. Gates are contacted on a Metal1 line
# above (top net) or below the row.

class Row:
    def __init__(self, y0, height, slots):
        self.y0, self.height = y0, height
        self.slots = {net: snap(y0 + offset) for net, offset in slots.items()}
        self.spans = {}
        self.lines = []                     # (side, net, x0, x1)

    @property
    def top(self):
        return snap(self.y0 + self.height + LINE)

    @property
    def bottom(self):
        return snap(self.y0 - LINE)

    def span(self, net, x0, x1):
        low, high = self.spans.get(net, (x0, x1))
        self.spans[net] = (min(low, x0), max(high, x1))

    def tap(self, net, x, high=3):
        """Via from the net's track up to metal high at x."""
        self.span(net, x - 0.3, x + 0.3)
        via(x, self.slots[net], 2, high)
        return self.slots[net]

    def gate(self, side, net, x, high=3):
        """Via stack from the gate line up to metal high at x."""
        y = self.top if side == "top" else self.bottom
        assert any(s == side and n == net and a - 0.01 <= x <= b + 0.01
                   for s, n, a, b in merged(self.lines)), (net, x)
        via(x, y, 1, high)
        return y

    def centre(self, side, net):
        """Middle of the gate line of net on side."""
        for s, n, x0, x1 in merged(self.lines):
            if (s, n) == (side, net):
                return snap((x0 + x1) / 2)
        raise KeyError(net)

    def finish(self):
        for net, (x0, x1) in self.spans.items():
            box(M2, x0, self.slots[net] - TRACK / 2, x1, self.slots[net] + TRACK / 2)
        for side, net, x0, x1 in merged(self.lines):
            y = self.top if side == "top" else self.bottom
            box(M1, x0, y - 0.13, x1, y + 0.13)


def merged(lines):
    """Gate line pieces joined where nothing else lies between them on that side."""
    result = []
    for side in ("top", "bottom"):
        pieces = sorted((x0, x1, net) for s, net, x0, x1 in lines if s == side)
        for x0, x1, net in pieces:
            if result and result[-1][0] == side and result[-1][1] == net:
                result[-1] = (side, net, result[-1][2], max(x1, result[-1][3]))
            else:
                result.append((side, net, x0, x1))
    return result


def width(line, fingers):
    return snap(fingers * (finger(line)[2] + STRIP) + 0.30)


def segment(row, name, x0, line, strips, gates, top_net, tied=(), down=None):
    """One PCell of len(gates) fingers at x0.

    Strips whose net is in tied join the top gate line. down = (y, nets) runs the
    strips of those nets down to a tie at y.
    """
    _, fw, l, _ = finger(line)
    pitch = l + STRIP
    place(name, x0, row.y0)

    count = max(1, int((l - 0.14 + 0.18) / 0.34))
    for f, net in enumerate(gates):
        left = x0 + 0.34 + f * pitch
        side = "top" if net == top_net else "bottom"
        if side == "top":
            box(POLY, left, row.y0 + fw, left + l, row.top + 0.16)
            y = row.top
        else:
            box(POLY, left, row.bottom - 0.16, left + l, row.y0)
            y = row.bottom
        start = left + l / 2 - (count * 0.34 - 0.18) / 2
        for i in range(count):
            box(CONT, start + i * 0.34, y - 0.08, start + i * 0.34 + 0.16, y + 0.08)
        row.lines.append((side, net, left, left + l))

    for i, net in enumerate(strips):
        x = x0 + i * pitch + 0.15
        if net in row.slots:
            if row.slots[net] > row.y0 + fw - 0.2:
                box(M1, x - 0.08, row.y0 + fw - 0.1, x + 0.08, row.slots[net])
            row.span(net, x - 0.3, x + 0.3)
            square(M1, x, row.slots[net], PAD)
            square(V1, x, row.slots[net], 0.19)
            square(M2, x, row.slots[net], PAD)
        if net in tied:
            box(M1, x - 0.08, row.y0 + fw, x + 0.08, row.top)
            row.lines.append(("top", top_net, x - 0.08, x + 0.08))
        if down is not None and net in down[1]:
            box(M1, x - 0.08, down[0], x + 0.08, row.y0)
    return x0 + (len(gates)) * pitch + 0.30


def dummy(row, name, line, x0, net, ring=None, down=None):
    """Dummy finger with gate, source and drain on net, tied out to the ring or down."""
    end = segment(row, name, x0, line, [net, net], [net], net, tied=(net,),
                  down=None if down is None else (down, (net,)))
    if ring is not None:
        box(M1, ring, row.top - 0.13, x0 if ring > x0 else end, row.top + 0.13)
    return end


def unit_strips(drains, ng, source):
    """Strip nets of units of ng fingers in one Activ, sources shared between units."""
    strips = [source]
    for drain in drains:
        for f in range(ng):
            strips.append(drain if f % 2 == 0 else source)
    return strips


def abba(count, start="A"):
    other = "B" if start == "A" else "A"
    return [(start if i % 4 in (0, 3) else other) for i in range(count)]


def interleaved(count):
    """Two devices of count single fingers in one Activ, A BB AA .. A, drains shared in pairs."""
    fingers = ["A"]
    while len(fingers) < 2 * count - 1:
        unit = "B" if fingers[-1] == "A" else "A"
        fingers += [unit, unit]
    return fingers + ["B" if fingers[-1] == "A" else "A"]


# ------------------------------------------------------------------------------
# Block script entry
# ------------------------------------------------------------------------------
# layout/devices.py asks each script for its PCells with --pcells and writes
# them to build/layout/NAME_devices.gds; the script then places them.

def run(name, sizes, pcells, build):
    parser = argparse.ArgumentParser(description=f"write the {name} GDS")
    parser.add_argument("--pcells", action="store_true", help="print the kit PCells needed, as JSON")
    arguments = parser.parse_args()
    SIZES.clear()
    SIZES.update(sizes)
    if arguments.pcells:
        print(json.dumps(pcells(), indent=1))
        return 0

    devices_path = ROOT / f"build/layout/{name}_devices.gds"
    output_path = ROOT / f"build/gds/{name}.gds"
    if not devices_path.is_file():
        sys.exit(f"{name}: {devices_path.relative_to(ROOT)} is missing, run layout/devices.py {name} first")
    devices = gdstk.read_gds(str(devices_path), unit=1e-6)
    library.clear()
    library.update({cell.name: cell for cell in devices.cells})
    missing = set(pcells()) - set(library)
    if missing:
        sys.exit(f"{name}: {devices_path.name} lacks {sorted(missing)}, run layout/devices.py {name} again")

    start(name, sizes)
    build()
    for reference in top.references:
        reference.cell = library[reference.cell]

    output = gdstk.Library(name, unit=1e-6, precision=1e-9)
    output.add(top, *[library[device] for device in pcells()])
    output_path.parent.mkdir(parents=True, exist_ok=True)
    output.write_gds(str(output_path))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{name}: {output_path.relative_to(ROOT)}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    return 0

#!/usr/bin/env python3
# ==============================================================================
# rules.py                   Substrate tie distance and wide-metal spacing
# ==============================================================================

import argparse
import math
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db


class RuleError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit layers and rules
# ------------------------------------------------------------------------------

# Drawing layers as in sg13g2.lyp and the DRC deck's layers_def.drc
LAYERS = {
    "activ":       (1, 0),
    "nsd_block":   (7, 21),
    "metal1":      (8, 0),
    "metal2":      (10, 0),
    "psd":         (14, 0),
    "ind":         (27, 0),
    "metal3":      (30, 0),
    "nwell":       (31, 0),
    "pwell_block": (46, 21),
    "metal4":      (50, 0),
    "digisub":     (60, 0),
    "metal5":      (67, 0),
    "topmetal2":   (134, 0),
}

# sizing mode that cuts no corner below a bend of 179 degrees
SHARP_CORNERS = 5

LOWER_METALS = ("metal2", "metal3", "metal4", "metal5")

SpacingRule = namedtuple("SpacingRule", "figure layers space_um width_um run_um exclude")

# M1.e, Mn.e, M1.f with Mn.f, and TM2.bR
SPACING_RULES = (
    #           figure                       layers                        space  width   run   not wide in
    SpacingRule("m1_wide_space_violations",  ("metal1",),                  0.22,  0.30,   1.0,  None),
    SpacingRule("mx_wide_space_violations",  LOWER_METALS,                 0.24,  0.39,   1.0,  None),
    SpacingRule("huge_space_violations",     ("metal1",) + LOWER_METALS,   0.60, 10.00,  10.0,  None),
    SpacingRule("tm2_wide_space_violations", ("topmetal2",),               5.00,  5.00,  50.0,  "ind"),
)

FIGURES = ("lub_worst_um",) + tuple(rule.figure for rule in SPACING_RULES) + ("space_violations",)


# ------------------------------------------------------------------------------
# Layout access
# ------------------------------------------------------------------------------

def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot be read as a layout ({error})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise RuleError(f"{path}: no cell named {cell_name}")
    return layout, cell


def shapes(layout, cell, name):
    """Flattened, merged shapes of one kit layer below cell."""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def to_dbu(layout, value_um):
    return round(value_um / layout.dbu)


# ------------------------------------------------------------------------------
# LU.b, N+ active to the nearest substrate tie
# ------------------------------------------------------------------------------

def latchup_areas(layout, cell):
    """N+ active outside NWell and the substrate ties, derived as in the kit's deck."""
    activ = shapes(layout, cell, "activ")
    psd = shapes(layout, cell, "psd")

    # substrate
    digisub = shapes(layout, cell, "digisub")
    digisub_rim = digisub - digisub.sized(-max(1, to_dbu(layout, 0.001)))
    pwell = (db.Region(cell.bbox()) - shapes(layout, cell, "pwell_block")
             - shapes(layout, cell, "nwell") - digisub_rim)

    nplus = (activ - (psd + shapes(layout, cell, "nsd_block"))) & pwell
    ties = activ & psd & pwell
    return nplus, ties


def grown(ties, radius):
    """Ties grown by a disc of radius, within a database unit of the exact growth."""
    # A convex piece grown by a disc is the piece sized with sharp corners and its outer
    # corners then rounded with the same radius. The arcs carry enough points for their
    # polygon to stay within one database unit of the circle.
    points = 16
    if radius > 1:
        points = max(points, math.ceil(math.pi / math.acos(1 - 1 / radius)))
    points = 8 * math.ceil(points / 8)

    result = db.Region()
    for polygon in ties.each():
        for piece in polygon.decompose_convex():
            result.insert(db.Polygon(piece).sized(radius, SHARP_CORNERS).round_corners(0, radius, points))
    return result


def bisect(low, high, covers):
    """Smallest radius above low for which covers holds, covers(high) being true."""
    while high - low > 1:
        middle = (low + high) // 2
        if covers(middle):
            high = middle
        else:
            low = middle
    return low, high


def worst_distance(area, ties):
    """Largest distance from any point of area to the nearest tie, in database units."""
    # The answer is the smallest radius at which the grown ties cover the whole area.
    # Bisection on that radius finds the farthest point of every area, where a check of
    # each area against its nearest tie would stop at the closest point.

    # square growth
    # Sizing contains the disc growth and lies inside the disc growth of 1.42 times the
    # radius, so it brackets the answer before the costly large discs are drawn.
    box = (area + ties).bbox()
    reach = math.ceil(math.hypot(box.width(), box.height())) + 1
    low, high = bisect(0, reach, lambda radius: (area - ties.sized(radius)).is_empty())
    high = min(reach, math.ceil(high * math.sqrt(2)) + 1)

    # disc growth
    def covers(radius):
        return (area - grown(ties, radius)).is_empty()

    if not covers(high):
        high = reach
    return bisect(low, high, covers)[1]


def lub_worst_um(layout, cell):
    nplus, ties = latchup_areas(layout, cell)
    if nplus.is_empty():
        raise RuleError(f"cell {cell.name}: no N+ active outside NWell, LU.b has nothing to measure")
    if ties.is_empty():
        raise RuleError(f"cell {cell.name}: N+ active outside NWell but no substrate tie "
                        "(P+ active outside NWell)")
    return worst_distance(nplus, ties) * layout.dbu


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def projected_length(edge, onto):
    """Length of edge projected on the line of onto, within onto."""
    length = onto.length()
    if length == 0:
        return 0.0
    ends = [((point.x - onto.p1.x) * onto.dx() + (point.y - onto.p1.y) * onto.dy()) / length
            for point in (edge.p1, edge.p2)]
    return max(0.0, min(max(ends), length) - max(min(ends), 0.0))


def supporting_line(edge):
    """Key of the line through edge and the span of edge along that line."""
    step = math.gcd(edge.dx(), edge.dy())
    x, y = edge.dx() // step, edge.dy() // step
    if x < 0 or (x == 0 and y < 0):
        x, y = -x, -y
    span = sorted(x * point.x + y * point.y for point in (edge.p1, edge.p2))
    return (x, y, x * edge.p1.y - y * edge.p1.x), span


def common_parts(edge, lines):
    """Parts of edge that lie on the edges collected in lines."""
    if edge.is_degenerate():
        return
    key, (start, end) = supporting_line(edge)
    first = edge.p1.x * key[0] + edge.p1.y * key[1]
    last = edge.p2.x * key[0] + edge.p2.y * key[1]
    for low, high in lines.get(key, ()):
        low, high = max(low, start), min(high, end)
        if high > low:
            ends = [edge.p1 + (edge.p2 - edge.p1) * ((value - first) / (last - first))
                    for value in (low, high)]
            yield db.DEdge(ends[0].x, ends[0].y, ends[1].x, ends[1].y)


def wide_space_violations(metal, space, width, run, exclude=None):
    """Gaps narrower than space beside metal wider than width over a run above run (dbu)."""
    # Wide is what survives shrinking and regrowing by half the width, as in the kit's deck,
    # so a line of exactly the limit width is not wide. Gaps come from one space check of the
    # whole layer, not from the deck's check of the layer against its own wide part. There
    # the edges of a wide neighbour lie on both inputs and shield each other, so the deck,
    # run in KLayout 0.30.12, reports no gap between two wide lines.
    source = metal if exclude is None else metal - exclude
    wide = source.sized(-(width // 2)).sized(width // 2)
    if wide.is_empty():
        return 0

    # sides of the wide parts, by supporting line
    sides = {}
    for edge in (wide.edges() & metal.edges()).each():
        if edge.is_degenerate():
            continue
        key, span = supporting_line(edge)
        sides.setdefault(key, []).append(span)

    failing = db.EdgePairs()
    for pair in metal.space_check(space, False, db.Region.Projection).interacting(wide).each():
        for near, far in ((pair.first, pair.second), (pair.second, pair.first)):
            if any(max(projected_length(part, far), projected_length(far, part)) > run
                   for part in common_parts(near, sides)):
                failing.insert(pair)
                break

    # one violation per merged marker, a marker being the gap between the edges of a failing pair
    return failing.polygons().merged().count()


def spacing_counts(layout, cell):
    counts = {}
    for rule in SPACING_RULES:
        exclude = None if rule.exclude is None else shapes(layout, cell, rule.exclude)
        counts[rule.figure] = sum(
            wide_space_violations(shapes(layout, cell, layer), to_dbu(layout, rule.space_um),
                                  to_dbu(layout, rule.width_um), to_dbu(layout, rule.run_um),
                                  exclude)
            for layer in rule.layers)
    return counts


# ------------------------------------------------------------------------------
# Netlist of the same layout
# ------------------------------------------------------------------------------

def port_labels(layout, cell):
    """Text labels placed in the top cell itself, which name its ports."""
    labels = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                labels.add(shape.text_string)
    return labels


def check_netlist(layout, cell, path):
    """The extracted netlist must hold this cell with exactly the ports labelled in the GDS."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such netlist")
    ports = None
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell.name:
            ports = set(words[2:])
            break
    if ports is None:
        raise RuleError(f"{path}: no subcircuit {cell.name}")
    labels = port_labels(layout, cell)
    if ports != labels:
        raise RuleError(f"{path}: ports of {cell.name} {sorted(ports)} differ from the labels of the GDS "
                        f"{sorted(labels)}, so the netlist is not of this layout")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def nplus_areas(layout, cell):
    """Number of separate N+ active areas outside NWell, each of which LU.b measures."""
    nplus, _ = latchup_areas(layout, cell)
    return nplus.merged().count()


def measure(path, cell_name, netlist=None, passive=False):
    layout, cell = load(path, cell_name)
    if netlist is not None:
        check_netlist(layout, cell, netlist)
    # A passive cell (resistors only) has no N+ active for LU.b to measure. Its row
    # counts those areas instead, so an N+ area drawn into it fails the row.
    if passive:
        figures = {"nplus_areas": nplus_areas(layout, cell)}
    else:
        figures = {"lub_worst_um": lub_worst_um(layout, cell)}
    figures.update(spacing_counts(layout, cell))
    figures["space_violations"] = sum(figures[rule.figure] for rule in SPACING_RULES)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b tie distance and wide-metal spacing of a GDS cell")
    parser.add_argument("gds", help="layout file")
    parser.add_argument("--cell", required=True, help="cell to flatten and measure")
    parser.add_argument("--netlist", help="netlist extracted from the same layout, whose ports must match")
    parser.add_argument("--passive", action="store_true",
                        help="a cell without transistors: print the count of N+ areas outside NWell "
                             "(nplus_areas) in place of the LU.b distance")
    arguments = parser.parse_args(argv)

    try:
        figures = measure(arguments.gds, arguments.cell, arguments.netlist, arguments.passive)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    if arguments.passive:
        print(f"nplus_areas = {figures['nplus_areas']}")
    else:
        print(f"lub_worst_um = {figures['lub_worst_um']:.3f}")
    for name in FIGURES[1:]:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

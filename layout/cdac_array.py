#!/usr/bin/env python3
"""Draw cdac_array as GDS: common-centroid MIM units, a dummy ring and a bottom-plate track per bit."""
import argparse
import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
from gen_cdac_array import BITS, FIX_UNITS, UNIT_SIDE_UM  # noqa: E402

CELL = "cdac_array"
NETS = ["vss"] + [f"b{bit}" for bit in range(BITS)]

# kit layers
MIM = (36, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
METAL4_TEXT = (50, 25)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPMETAL1_PIN = (126, 2)
TOPMETAL1_TEXT = (126, 25)
VMIM = (129, 0)

# The pitch leaves 1.8 um between the top-plate sheet and a dummy's TopMetal1, for TM1.b.
PITCH = 5.5
# Metal5 plates reach 0.8 um past the MIM, which leaves 0.25 um between neighbours (Metal5 space is
# 0.21 um). The narrow gap lets the top-plate sheet see little of the Metal4 under it: at the kit's
# 0.6 um the gap was 0.65 um and the array had 178 fF on its top plate that does not follow the
# MIM's cap corner, against 111 fF at 0.8 um (array_weights, extracted).
PLATE_MARGIN = 0.8
# The top-plate sheet ends 0.6 um past the outer units' MIM, which keeps TM1.b to the dummies.
SHEET_GAP = (PITCH - UNIT_SIDE_UM) / 2 - 0.6
VMIM_SIZE = 0.42
VMIM_SPACE = 0.84
VMIM_INSET = 0.36
TOPMETAL_OVER_VMIM = 0.42
TOPVIA_SIZE = 0.42

# bottom-plate routing
TRACK_WIDTH = 0.24
# The outer track keeps far enough in for the column skirt to cover the whole gap between plates.
TRACK_PITCH = 0.45
TRACK_END = 0.3
VIA_SIZE = 0.19
PAD_SIDE = 0.39
# A unit's row skirt reaches 0.75 um either side of the gap above it, past the tracks' reach.
SKIRT_HALF = 0.75
SKIRT_SPACE = 0.21
BUS_WIDTH = 1.0
BUS_PITCH = 1.6
BUS_CLEARANCE = 1.5
PORT_SIDE = 1.0


def snap(value):
    return round(value / 0.005) * 0.005


def square(x, y, side, layer):
    half = side / 2
    return gdstk.rectangle((snap(x - half), snap(y - half)), (snap(x + half), snap(y + half)),
                           layer=layer[0], datatype=layer[1])


def box(x0, y0, x1, y1, layer):
    return gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1])


def grid_side(fix_units):
    if isinstance(fix_units, bool) or not isinstance(fix_units, int) or fix_units < 0:
        raise ValueError(f"FIX_UNITS must be a whole number of units, got {fix_units!r}")
    total = 2 ** BITS - 1 + fix_units
    side = 1
    while side * side < total:
        side += 2
    return side


def placement(fix_units=FIX_UNITS):
    """Net of every active cell, keyed by (row, column) of an odd square grid."""
    side = grid_side(fix_units)
    middle = side // 2
    spares = side * side - (2 ** BITS - 1 + fix_units)

    def radius(cell):
        row, column = cell
        return math.hypot(row - middle, column - middle)

    def angle(cell):
        row, column = cell
        return math.atan2(row - middle, column - middle)

    # point-symmetric pairs, each named by its cell before the centre
    halves = [(row, column) for row in range(side) for column in range(side)
              if row * side + column < middle * side + middle]
    outermost = sorted(halves, key=lambda cell: (-radius(cell), angle(cell)))

    def mirror(cell):
        return (side - 1 - cell[0], side - 1 - cell[1])

    # spare cells at the corners, bit 0 in the middle
    nets = {(middle, middle): "b0"}
    remaining = outermost[spares // 2:]

    # An odd Cfix leaves one unit without a partner. It goes on the outermost pair in use, whose
    # other cell stays empty, which moves the Cfix centroid by well under a pitch.
    if spares % 2:
        nets[remaining.pop(0)] = "vss"

    # Interleave the pairs from the centre outwards in proportion to each net's need, so every bit
    # spans the same radii.
    needs = {"vss": fix_units // 2}
    needs.update({f"b{bit}": 2 ** (bit - 1) for bit in range(1, BITS)})
    given = dict.fromkeys(needs, 0)
    remaining.sort(key=lambda cell: (radius(cell), angle(cell)))
    count = len(remaining)
    for index, cell in enumerate(remaining):
        net = max(needs, key=lambda name: (needs[name] * (index + 1) / count - given[name], needs[name]))
        given[net] += 1
        nets[cell] = net
        nets[mirror(cell)] = net
    assert given == needs
    return side, nets


def dummies(side, nets):
    """Cells of the grid grown by one on every side that touch an active cell and hold none."""
    ring = set()
    for row in range(-1, side + 1):
        for column in range(-1, side + 1):
            if (row, column) in nets:
                continue
            if any((row + dr, column + dc) in nets for dr in (-1, 0, 1) for dc in (-1, 0, 1)):
                ring.add((row, column))
    return ring


def centre(side, cell):
    row, column = cell
    return (column - side // 2) * PITCH, (row - side // 2) * PITCH


def vmim_count():
    return int((UNIT_SIDE_UM - 2 * VMIM_INSET + VMIM_SPACE) / (VMIM_SIZE + VMIM_SPACE) + 1e-6)


def topmetal_reach():
    return ((vmim_count() - 1) * (VMIM_SIZE + VMIM_SPACE) + VMIM_SIZE) / 2 + TOPMETAL_OVER_VMIM


def unit_cell():
    unit = gdstk.Cell("cdac_unit")
    unit.add(square(0, 0, UNIT_SIDE_UM, MIM))
    unit.add(square(0, 0, UNIT_SIDE_UM + 2 * PLATE_MARGIN, METAL5))

    # Vmim array centred as the kit's cmim cell draws it
    count = vmim_count()
    step = VMIM_SIZE + VMIM_SPACE
    first = -(count - 1) * step / 2
    for i in range(count):
        for j in range(count):
            unit.add(square(first + i * step, first + j * step, VMIM_SIZE, VMIM))
    unit.add(square(0, 0, 2 * topmetal_reach(), TOPMETAL1))
    return unit


def merged(side, cells, shrink, layer):
    """Pitch squares of the cells, joined and pulled in by shrink on the outline."""
    # Offset the squares in one call: shrinking a joined ring would open its keyhole seam into a gap.
    squares = [square(*centre(side, cell), PITCH, layer) for cell in cells]
    return gdstk.offset(squares, -shrink, join="miter", use_union=True, layer=layer[0], datatype=layer[1])


def slot(net):
    return (NETS.index(net) - (len(NETS) - 1) / 2) * TRACK_PITCH


def via_stack(top, x, y):
    top.add(square(x, y, VIA_SIZE, VIA4))
    top.add(square(x, y, PAD_SIDE, METAL4))
    top.add(square(x, y, VIA_SIZE, VIA3))


def port(top, name, x, y, shape, text):
    top.add(square(x, y, PORT_SIDE, shape))
    top.add(gdstk.Label(name, (snap(x), snap(y)), layer=text[0], texttype=text[1]))


def draw(fix_units=FIX_UNITS):
    side, nets = placement(fix_units)
    ring = dummies(side, nets)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    unit = unit_cell()
    top = gdstk.Cell(CELL)
    library.add(unit, top)

    # units and dummies
    for cell in sorted(nets) + sorted(ring):
        top.add(gdstk.Reference(unit, centre(side, cell)))

    # One TopMetal1 sheet joins the top plates over the whole array.
    plate_gap = (PITCH - UNIT_SIDE_UM) / 2 - PLATE_MARGIN
    top.add(*merged(side, nets, SHEET_GAP, TOPMETAL1))

    # Dummy ring. Its TopMetal1 is pulled in to the dummies' vias to keep TM1.b from the sheet,
    # and TopVia1 between neighbours shorts each dummy's plates.
    top.add(*merged(side, ring, PITCH / 2 - topmetal_reach(), TOPMETAL1))
    for row, column in sorted(ring):
        for neighbour in ((row, column + 1), (row + 1, column)):
            if neighbour in ring:
                x0, y0 = centre(side, (row, column))
                x1, y1 = centre(side, neighbour)
                top.add(square((x0 + x1) / 2, (y0 + y1) / 2, TOPVIA_SIZE, TOPVIA1))

    top.add(*merged(side, ring, plate_gap, METAL5))

    # bottom plates: a via stack under each unit onto its net's track
    rows_of = {}
    for (row, column), net in nets.items():
        x, y = centre(side, (row, column))
        via_stack(top, x + slot(net), y)
        rows_of.setdefault((column, net), []).append(row)

    # the ring goes to vss under the lowest active cell of every column with Cfix units
    for (column, net) in rows_of:
        if net == "vss":
            lowest_row = min(row for row, other in nets if other == column)
            x, y = centre(side, (lowest_row - 1, column))
            via_stack(top, x + slot(net), y)

    # Each unit's bottom plate carries a Metal4 skirt under the gap above it and the gap to its
    # right, joined at the corner and tied to the plate by one Via4. The sheet's coupling through
    # the gaps then lands on the units' own nets and scales with the array, and the skirts hide the
    # tracks from the sheet. Grounded shields in their place had put 46 fF more on the top plate
    # that does not follow the MIM's cap corner; without any, the weights were off by up to 0.13 LSB.
    # The gaps to the dummies below and to the left have no skirt: the tracks cross the lower one on
    # their way to the buses, and array_weights reads the array with them.
    reach = slot(NETS[-1]) + PAD_SIDE / 2
    column_in = reach + SKIRT_SPACE
    column_out = PITCH - column_in
    plate = UNIT_SIDE_UM / 2 + PLATE_MARGIN
    for row, column in sorted(nets):
        x, y = centre(side, (row, column))
        gap_y = y + PITCH / 2
        pieces = [box(x - reach, gap_y - SKIRT_HALF, x + reach, gap_y + SKIRT_HALF, METAL4),
                  box(x + column_in, y - PITCH / 2 + SKIRT_SPACE / 2,
                      x + column_out, y + PITCH / 2 - SKIRT_SPACE / 2, METAL4),
                  box(x + reach, gap_y - SKIRT_HALF, x + column_in, gap_y - SKIRT_HALF + 0.4, METAL4)]
        top.add(*gdstk.boolean(pieces, [], "or", layer=METAL4[0], datatype=METAL4[1]))
        top.add(square(x, round((gap_y - SKIRT_HALF + y + plate) / 2 / 0.01) * 0.01, VIA_SIZE, VIA4))

    # buses below the ring, one per net, vss nearest the array
    lowest = centre(side, (-1, 0))[1] - PITCH / 2 - BUS_CLEARANCE
    left = centre(side, (0, -1))[0] - PITCH / 2
    bus_y = {net: lowest - BUS_WIDTH / 2 - index * BUS_PITCH for index, net in enumerate(NETS)}
    right = dict.fromkeys(NETS, left)
    for (column, net), rows in sorted(rows_of.items()):
        x = centre(side, (0, column))[0] + slot(net)
        y_top = centre(side, (max(rows), 0))[1] + TRACK_END
        top.add(box(x - TRACK_WIDTH / 2, bus_y[net] - TRACK_END, x + TRACK_WIDTH / 2, y_top, METAL3))
        top.add(square(x, bus_y[net], VIA_SIZE, VIA3))
        right[net] = max(right[net], x + TRACK_END)
    for net in NETS:
        top.add(box(left - PORT_SIDE, bus_y[net] - BUS_WIDTH / 2, right[net], bus_y[net] + BUS_WIDTH / 2, METAL4))
        port(top, net, left - PORT_SIDE / 2, bus_y[net], METAL4_PIN, METAL4_TEXT)

    port(top, "top", 0, 0, TOPMETAL1_PIN, TOPMETAL1_TEXT)
    return library


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", default="build/gds/cdac_array.gds")
    args = parser.parse_args()

    folder = os.path.dirname(args.output) or "."
    if not os.path.isdir(folder):
        sys.exit(f"no folder {folder} for {args.output}")
    try:
        library = draw()
    except ValueError as error:
        sys.exit(str(error))
    library.write_gds(args.output)


if __name__ == "__main__":
    main()

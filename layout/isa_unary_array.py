#!/usr/bin/env python3
"""Draws isa_unary_array: klayout -zz -r layout/isa_unary_array.py -rd output=FILE.gds"""

import itertools
import os
import re

import numpy
import pya

CELLS = 63
GRID = 8
SLOTS = GRID + 2
CELL_CURRENT = 1e-3 / 64
FINGERS = 16

# GDS user property of each live device's instance: the merged netlist's device of each finger
FINGER_PROPERTY = 1

# Devices, sized as in cells/isa_unary_array.sp and cells/isa_binary.sp
SOURCE = {"w": "22.4u", "l": "4.65u", "ng": str(FINGERS)}
CASCODE = {"w": "20u", "l": "1u", "ng": "4"}
REPLICA_CASCODE = {"w": "10u", "l": "1u", "ng": "2"}
BINARY_CASCODES = [{"w": "1.25u", "l": "1u", "ng": "1"}, {"w": "2.5u", "l": "1u", "ng": "1"},
                   {"w": "5u", "l": "1u", "ng": "1"}, {"w": "10u", "l": "1u", "ng": "2"}]
SOURCE_COLUMN_PITCH = 5.03
CASCODE_COLUMN_PITCH = 1.38
COLUMN_X = 0.07
COLUMN_WIDTH = 0.16
SOURCE_LENGTH = 80.78
CASCODE_LENGTH = 5.82
SOURCE_HEIGHT = 1.4
CASCODE_HEIGHT = 5.0
POLY_START = 0.34

# Slot, um from its lower left corner
ROW_PITCH = 8.4
DEVICE_Y = 1.6
CASCODE_X = 82.0
CHANNEL_X = 88.6
TRACK_PITCH = 0.7
TRACK_WIDTH = 0.3
# Tracks of a channel from the left: the vbc tie beside its own slot's cascodes, a vdd shield,
# one track for each grid row, three that carry the binary outputs, a second shield, the upper
# replica half's iref and the vbp tie beside the next slot. The gate lines thus reach their ties
# without crossing an output track, and the shields part the output tracks from the ties. The
# array's left channel holds a vbc tie, a shield and a vbp tie for the pins.
TRACKS = GRID + 8
VBC_TRACK = 0
SHIELD_TRACKS = (1, GRID + 5)
REPLICA_TRACK = GRID + 6
VBP_TRACK = GRID + 7
LEFT_TRACKS = {VBC_TRACK: 0, SHIELD_TRACKS[0]: 1, VBP_TRACK: 2}
SLOT_WIDTH = CHANNEL_X + TRACKS * TRACK_PITCH + 0.4
LEFT_CHANNEL = len(LEFT_TRACKS) * TRACK_PITCH + 0.7
ARRAY_WIDTH = LEFT_CHANNEL + SLOTS * SLOT_WIDTH
ARRAY_HEIGHT = SLOTS * ROW_PITCH

# Rows of straps within a slot
TIE = (0.3, 0.7)
VDD_STRAP = (DEVICE_Y, DEVICE_Y + 0.48)
SOURCE_NODE = (DEVICE_Y + 0.82, DEVICE_Y + 1.3)
OUTPUT = (DEVICE_Y + 3.4, DEVICE_Y + 3.88)
SOURCE_GATE_Y = DEVICE_Y + SOURCE_HEIGHT + 0.38
CASCODE_GATE_Y = DEVICE_Y + CASCODE_HEIGHT + 0.38
GATE_LINE_WIDTH = 0.5
VDD_METAL3 = (0.2, DEVICE_Y + 1.3)
VDD_TOP = (0.2, 5.0)
STACK_Y = 1.55
VDD_STACKS = (10.0, 30.0, 50.0, 70.0)
VIA2_OFFSET = 1.0
VIA2_GROUP = (1.0, 0.29)
GATE_STACKS = (2.5, 78.0)

# The top row of the ring carries no output track, so the gate lines run the whole width there
# as spines that join every channel's ties. Below it each slot's vbp line comes from the tie on
# its left and its vbc line from the tie on its right.
VBP_SPINE = (2.6, 4.6)
VBC_SPINE = (6.0, 8.0)
SHIELD_PAD = 0.62

# Binary slot: one unary source's diffusion with drains on the even columns. Each drain column
# serves the two fingers beside it, the end columns one finger each. Fingers by drain column,
# centroid-symmetric about the slot's centre for b1, b2 and b3; b0 and the dummy take the ends.
BINARY_DRAINS = {0: 0, 2: 3, 4: 2, 6: 3, 8: 1, 10: 3, 12: 2, 14: 3, 16: None}
BINARY_GATE_STACKS = (2.5, 73.0)

# The binary cascodes have no room in a unary cell's cascode place, so they stand in a line from
# there into the slot's channel, under its tracks: b3, b2, b1, b0 from the left, tops level with
# the unary cascodes so that one poly bar takes their gates. x in the slot and length, by bit.
BINARY_CASCODE_X = (90.22, 87.94, 85.66, 82.0)
BINARY_CASCODE_LENGTHS = (1.68, 1.68, 1.68, 3.06)

# Metal2 rows above the binary source, um in the slot: a source strap to each binary cascode
# (b3 lowest), and the row of each cascode's drain pad, which Metal3 takes on to its track.
# A strap crosses the drains of the cascodes left of its own, so those drains take other rows.
BINARY_ROW_BOTTOM = 3.82
BINARY_ROW_PITCH = 0.49
BINARY_ROW_WIDTH = 0.27
BINARY_SOURCE_ROW = {3: 0, 2: 1, 1: 2, 0: 3}
BINARY_DRAIN_ROW = {3: 4, 2: 1, 1: 2, 0: 3}
BINARY_TRACKS = {3: None, 2: GRID + 2, 1: GRID + 3, 0: GRID + 4}

# Replica halves in the ring, point-symmetric about the centre: slot (row, column), the fingers
# that carry iref (the other eight are dummies), and where the live and the dummy gates are
# contacted. The lower half drops iref to the bottom edge inside its slot, and the upper half
# takes a track of the channel beside it.
REPLICA_SLOTS = {1: (0, 5), 2: (SLOTS - 1, 4)}
REPLICA_FINGERS = {1: range(0, 8), 2: range(8, 16)}
REPLICA_GATES = {1: (7, 12), 2: (15, 2)}
REPLICA_DROP_X = 45.0

# vdd mesh on TopMetal2
BUS_WIDTH = 20.0
BUS_GAP = 6.0
BAR_WIDTH = 4.0

# Rings
RING_WIDTH = 0.6
WELL_MARGIN = 0.8
SUBSTRATE_GAP = 1.6
CONTACT_STEP = 1.0

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "TEXT": (63, 0),
    "Metal1.pin": (8, 2), "Metal5.pin": (67, 2), "TopMetal2.pin": (134, 2),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal5.text": (67, 25), "TopMetal2.text": (134, 25),
}

# Cut size and spacing. Arrays of 3 by 3 thin vias or more take the wider spacing.
CUTS = {
    "Cont": (0.16, 0.18), "Via1": (0.19, 0.22), "Via2": (0.19, 0.22), "Via3": (0.19, 0.22),
    "Via4": (0.19, 0.22), "TopVia1": (0.42, 0.42), "TopVia2": (0.9, 1.06),
}
ARRAY_SPACE = 0.29
STACK = (("Via3", 1.46), ("Via4", 1.46), ("TopVia1", 1.26), ("TopVia2", 0.9))


def cut_array(layer, width, height):
    """Columns, rows and spacing of the cuts that fit in a width by height box."""
    size, space = CUTS[layer]

    def fit(span, space):
        return max(1, int((span + space) / (size + space) + 1e-6))

    across, up = fit(width, space), fit(height, space)
    if across >= 3 and up >= 3 and layer.startswith("Via"):
        space = ARRAY_SPACE
        across, up = fit(width, space), fit(height, space)
    return across, up, space


def cut_count(layer, width, height):
    across, up, _ = cut_array(layer, width, height)
    return across * up


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("isa_unary_array")
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(pya.DBox(x1, y1, x2, y2))

    def pin(self, layer, text, x1, y1, x2, y2):
        self.box(layer, x1, y1, x2, y2)
        self.box(layer + ".pin", x1, y1, x2, y2)
        self.top.shapes(self.index[layer + ".text"]).insert(pya.DText(text, (x1 + x2) / 2, (y1 + y2) / 2))

    def cuts(self, layer, x, y, width, height):
        """Centres as many cuts as fit in a width by height box at (x, y)."""
        size, _ = CUTS[layer]
        across, up, space = cut_array(layer, width, height)
        x0 = x - (across * size + (across - 1) * space) / 2
        y0 = y - (up * size + (up - 1) * space) / 2
        for i in range(across):
            for j in range(up):
                left, bottom = round(x0 + i * (size + space), 3), round(y0 + j * (size + space), 3)
                self.box(layer, left, bottom, left + size, bottom + size)

    def label(self, layer, text, x, y):
        self.top.shapes(self.index[layer + ".text"]).insert(pya.DText(text, x, y))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def device(self, params, name, length, height):
        proxy = self.layout.create_cell("pmosHV", "SG13_dev", params)
        if proxy is None:
            raise RuntimeError("no SG13_dev pmosHV PCell: set KLAYOUT_PATH to the kit's klayout folder")
        cell = self.layout.cell(self.layout.convert_cell_to_static(proxy.cell_index()))
        cell.name = name

        # The straps are placed for this diffusion outline
        active = cell.dbbox_per_layer(self.index["Activ"])
        if abs(active.width() - length) > 1e-3 or abs(active.height() - height) > 1e-3 or active.left != 0 or active.bottom != 0:
            raise RuntimeError(f"{name}: the PCell drew its diffusion as {active}, not {length} by {height} um")

        # Magic would read the PCell's TEXT marks as labels
        cell.shapes(self.index["TEXT"]).clear()
        return cell

    def place(self, cell, x, y, fingers=None):
        """Instance of a device; fingers names the merged netlist's device of each finger, by increasing x."""
        instance = self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
        if fingers is not None:
            instance.set_property(FINGER_PROPERTY, " ".join(fingers))


# Slots as switching_order fills them, top row first (row 0, nearest the outputs, at the bottom):
# unary cell numbers, B the binary cells, R1 and R2 the replica halves, dots the ring's dummies.
#     .   .   .   .  R2   .   .   .   .   .
#     .  14  10  12  16  32  28  26  30   .
#     .  46  42  44  48  56  60  58  62   .
#     .  54  50  52  40  24  36  34  38   .
#     .  22  18  20   8   B   4   2   6   .
#     .   5   1   3  63   7  19  17  21   .
#     .  37  33  35  23  39  51  49  53   .
#     .  61  57  59  55  47  43  41  45   .
#     .  29  25  27  31  15  11   9  13   .
#     .   .   .   .   .  R1   .   .   .   .
def switching_order():
    """Grid slot (row, column) of cells 1 .. 63 and then of the binary cells, row 0 nearest the outputs.

    Cells 2k-1 and 2k sit point-symmetric about the array center, so a linear gradient
    cancels pair by pair. Cell 63 and the binary slot make the innermost pair, so the binary
    cells sit next to the centre, where a linear gradient moves them least against any unary
    cell. A slot is about twelve times wider than it is tall, so a bowl-shaped gradient is
    a function of the column alone. The other pairs are therefore taken one from each column
    distance in turn, in the sequence of distances that keeps the running sum of a bowl's
    error nearest the endpoint line, and each distance's slots alternately from the middle
    and the outer rows.
    """
    center = (GRID - 1) / 2
    lower = [(row, column) for row in range(GRID // 2) for column in range(GRID)]
    lower.sort(key=lambda p: ((p[1] - center) ** 2, (p[0] - center) ** 2, p[1]))
    innermost = lower.pop(0)

    by_distance = {}
    for slot in lower:
        by_distance.setdefault(abs(slot[1] - center), []).append(slot)
    for distance, slots in by_distance.items():
        by_distance[distance] = [slots.pop(0) if k % 2 == 0 else slots.pop() for k in range(len(slots))]

    def order_of(sequence):
        queues = {distance: list(slots) for distance, slots in by_distance.items()}
        pairs = []
        while len(pairs) < len(lower):
            for distance in sequence:
                if queues[distance]:
                    pairs.append(queues[distance].pop(0))
        order = []
        for row, column in pairs + [innermost]:
            order += [(row, column), (GRID - 1 - row, GRID - 1 - column)]
        return order

    return min((order_of(sequence) for sequence in itertools.permutations(sorted(by_distance))), key=bowl_excursion)


def bowl_excursion(order):
    """Largest departure of the unary cells' summed column distance squared from its endpoint line."""
    errors = [(column - (GRID - 1) / 2) ** 2 for _, column in order[:CELLS]]
    running = numpy.concatenate(([0.0], numpy.cumsum(errors)))
    line = running[-1] * numpy.arange(len(running)) / CELLS
    return float(numpy.max(numpy.abs(running - line)))


def cell_slots():
    """Cell number of each unary slot (row, column), counting the ring of dummies."""
    return {(row + 1, column + 1): number for number, (row, column) in enumerate(switching_order()[:CELLS], start=1)}


def binary_slot():
    row, column = switching_order()[CELLS]
    return row + 1, column + 1


def slot_kinds():
    """Kind of each slot that carries current: "unary", "binary", or the replica half 1 or 2."""
    kinds = {slot: "unary" for slot in cell_slots()}
    kinds[binary_slot()] = "binary"
    kinds.update({slot: half for half, slot in REPLICA_SLOTS.items()})
    return kinds


def slot_origin(row, column):
    return LEFT_CHANNEL + column * SLOT_WIDTH, row * ROW_PITCH


def track_x(channel_left, track):
    return channel_left + (track + 0.5) * TRACK_PITCH


def channel_left(column):
    """Left edge of the channel to the right of slot column; -1 is the array's left channel."""
    if column < 0:
        return 0.3
    return LEFT_CHANNEL + column * SLOT_WIDTH + CHANNEL_X


def output_track(row):
    """Channel track of the cells of a grid row, 1 to GRID."""
    return row + 1


def tie_x(column, track):
    """Centre of a tie or shield track in the channel to the right of slot column, -1 the left channel."""
    if column < 0:
        return track_x(channel_left(-1), LEFT_TRACKS[track])
    return track_x(channel_left(column), track)


def channel_tracks(column):
    """Tie and shield tracks drawn in the channel to the right of slot column."""
    if column < 0:
        return list(LEFT_TRACKS)
    if column == SLOTS - 1:
        return [VBC_TRACK]
    return [VBC_TRACK, *SHIELD_TRACKS, VBP_TRACK]


def bar_centers():
    return [track_x(channel_left(column), 0) + BAR_WIDTH / 2 for column in range(-1, SLOTS)]


def source_columns():
    return [COLUMN_X + i * SOURCE_COLUMN_PITCH for i in range(FINGERS + 1)]


def cascode_columns(fingers=4, x=CASCODE_X):
    return [x + COLUMN_X + i * CASCODE_COLUMN_PITCH for i in range(fingers + 1)]


def poly_left(finger):
    return POLY_START + finger * SOURCE_COLUMN_PITCH


def poly_right(finger):
    return poly_left(finger) + SOURCE_COLUMN_PITCH - 0.38


def poly_middle(finger):
    return (poly_left(finger) + poly_right(finger)) / 2


def binary_fingers():
    """Bit of each finger of the binary slot, None for the dummy."""
    return [BINARY_DRAINS[finger if finger % 2 == 0 else finger + 1] for finger in range(FINGERS)]


def vdd_sinks(kind):
    """Source columns on vdd and the live fingers that each one feeds, for a slot of the given kind."""
    if kind == "binary":
        live = [bit is not None for bit in binary_fingers()]
        columns = range(1, FINGERS + 1, 2)
    else:
        live = [kind == "unary" or finger in REPLICA_FINGERS[kind] for finger in range(FINGERS)]
        columns = range(0, FINGERS + 1, 2)
    return [(column, sum(live[finger] for finger in (column - 1, column) if 0 <= finger < FINGERS)) for column in columns]


def via1(drawing, column_left, y):
    """Via1 on a PCell's Metal1 column, widened for the via's enclosure."""
    x = column_left + COLUMN_WIDTH / 2
    drawing.square("Metal1", x, y, 0.29)
    drawing.cuts("Via1", x, y, 0.19, 0.19)


def gate_contact(drawing, x, y, upper):
    """Poly bar to Metal2, and on to Metal4 where upper is set."""
    drawing.cuts("Cont", x, y, 0.16, 0.16)
    drawing.square("Metal1", x, y, 0.34)
    drawing.cuts("Via1", x, y, 0.19, 0.19)
    drawing.square("Metal2", x, y, 0.4)
    if upper:
        drawing.cuts("Via2", x, y, 0.19, 0.19)
        drawing.square("Metal3", x, y, 0.4)
        drawing.cuts("Via3", x, y, 0.19, 0.19)


def gate_strap(drawing, x, y):
    """Source gates of one cell to the vbp line."""
    for offset in GATE_STACKS:
        gate_contact(drawing, x + offset, y + SOURCE_GATE_Y, True)


def draw_slot(drawing, source, cascode, x, y, number):
    """Unary cell number, or a dummy where number is None."""
    active = number is not None
    drawing.place(source, x, y + DEVICE_Y, [f"xsource{number}"] * FINGERS if active else None)
    drawing.place(cascode, x + CASCODE_X, y + DEVICE_Y, [f"xcascode{number}"] * 4 if active else None)

    # gate bars across the fingers
    drawing.box("GatPoly", x + POLY_START, y + SOURCE_GATE_Y - 0.2, x + SOURCE_LENGTH - POLY_START, y + SOURCE_GATE_Y + 0.2)
    drawing.box("GatPoly", x + CASCODE_X + POLY_START, y + CASCODE_GATE_Y - 0.2,
                x + CASCODE_X + CASCODE_LENGTH - POLY_START, y + CASCODE_GATE_Y + 0.2)

    # source columns down to the row's well tie
    columns = source_columns()
    for column in columns[::2]:
        drawing.box("Metal1", x + column, y + TIE[0], x + column + COLUMN_WIDTH, y + DEVICE_Y)

    # vdd strap on the sources, up to Metal3
    vdd_y = y + sum(VDD_STRAP) / 2
    drawing.box("Metal2", x - 0.1, y + VDD_STRAP[0], x + SOURCE_LENGTH + 0.1, y + VDD_STRAP[1])
    for column in columns[::2]:
        via1(drawing, x + column, vdd_y)
    for column in columns[:-1:2]:
        drawing.cuts("Via2", x + column + VIA2_OFFSET, vdd_y, *VIA2_GROUP)

    if not active:
        # Dummy: every terminal on vdd, so it is off and LVS drops it as shorted
        drawing.box("Metal2", x - 0.1, y + VDD_STRAP[0], x + CASCODE_X + CASCODE_LENGTH + 0.1, y + SOURCE_GATE_Y + 0.2)
        drawing.box("Metal2", x + CASCODE_X - 0.1, y + VDD_STRAP[0], x + CASCODE_X + CASCODE_LENGTH + 0.1, y + CASCODE_GATE_Y + 0.2)
        for column in columns[1::2]:
            via1(drawing, x + column, y + sum(SOURCE_NODE) / 2)
        for column in cascode_columns():
            via1(drawing, x + column, y + sum(SOURCE_NODE) / 2)
        for offset in GATE_STACKS:
            gate_contact(drawing, x + offset, y + SOURCE_GATE_Y, False)
        gate_contact(drawing, x + CASCODE_X + CASCODE_LENGTH / 2, y + CASCODE_GATE_Y, False)
        return

    # source drains to the cascode sources
    node_y = y + sum(SOURCE_NODE) / 2
    drawing.box("Metal2", x + columns[1] - 0.1, y + SOURCE_NODE[0], x + CASCODE_X + CASCODE_LENGTH + 0.1, y + SOURCE_NODE[1])
    for column in columns[1::2]:
        via1(drawing, x + column, node_y)
    for column in cascode_columns()[::2]:
        via1(drawing, x + column, node_y)

    # cascode gate to the vbc line
    gate_contact(drawing, x + CASCODE_X + CASCODE_LENGTH / 2, y + CASCODE_GATE_Y, True)


def draw_source_vdd(drawing, x, y, columns):
    """Source columns of one diffusion down to the row's well tie, and the vdd strap on them up to Metal3."""
    vdd_y = y + sum(VDD_STRAP) / 2
    drawing.box("Metal2", x - 0.1, y + VDD_STRAP[0], x + SOURCE_LENGTH + 0.1, y + VDD_STRAP[1])
    for column in columns:
        left = x + source_columns()[column]
        drawing.box("Metal1", left, y + TIE[0], left + COLUMN_WIDTH, y + DEVICE_Y)
        via1(drawing, left, vdd_y)
    for column in via2_columns(columns):
        drawing.cuts("Via2", x + source_columns()[column] + VIA2_OFFSET, vdd_y, *VIA2_GROUP)


def via2_columns(columns):
    """The source columns whose Via2 group, right of the column, lies over the diffusion."""
    return [column for column in columns if source_columns()[column] + VIA2_OFFSET + VIA2_GROUP[0] / 2 < SOURCE_LENGTH]


def gate_to_vdd(drawing, x, y, slot_y):
    """A dummy's gate piece to the row's Metal3 vdd strap."""
    gate_contact(drawing, x, y, False)
    drawing.cuts("Via2", x, y, 0.19, 0.19)
    drawing.box("Metal3", x - 0.2, slot_y + VDD_METAL3[1] - 0.2, x + 0.2, y + 0.2)


def output_stack(drawing, x, y):
    """Metal2 or Metal3 at (x, y) up to a Metal5 track."""
    drawing.cuts("Via2", x, y, 0.19, 0.19)
    drawing.square("Metal3", x, y, 0.4)
    drawing.cuts("Via3", x, y, 0.19, 0.19)
    drawing.square("Metal4", x, y, 0.4)
    drawing.cuts("Via4", x, y, 0.19, 0.19)


def binary_row(index):
    """Bottom and top of a Metal2 row above the binary source, um in the slot."""
    bottom = round(BINARY_ROW_BOTTOM + index * BINARY_ROW_PITCH, 3)
    return bottom, round(bottom + BINARY_ROW_WIDTH, 3)


def draw_binary_slot(drawing, source, cascodes, x, y, tracks, bottom):
    """Binary cells in one unary source's diffusion, cascodes beside it, outputs down the given tracks."""
    bits = binary_fingers()
    drawing.place(source, x, y + DEVICE_Y, ["dummy" if bit is None else f"xbinary_xsource{bit}" for bit in bits])
    columns = source_columns()
    draw_source_vdd(drawing, x, y, range(1, FINGERS + 1, 2))

    # Dummy finger at the right end: drain, source and gate on vdd, so that LVS and
    # merge_fingers drop it. Its gate is a poly piece of its own.
    dummy = bits.index(None)
    gate_y = y + SOURCE_GATE_Y
    via1(drawing, x + columns[FINGERS], y + sum(VDD_STRAP) / 2)
    drawing.box("GatPoly", x + POLY_START, gate_y - 0.2, x + poly_right(dummy - 1), gate_y + 0.2)
    drawing.box("GatPoly", x + poly_left(dummy), gate_y - 0.2, x + poly_right(dummy), gate_y + 0.2)
    gate_to_vdd(drawing, x + poly_middle(dummy), gate_y, y)
    for offset in BINARY_GATE_STACKS:
        gate_contact(drawing, x + offset, gate_y, True)

    # drains up to their source straps
    for column, bit in BINARY_DRAINS.items():
        if bit is None:
            continue
        low, high = binary_row(BINARY_SOURCE_ROW[bit])
        left = x + columns[column]
        drawing.box("Metal1", left, y + DEVICE_Y + SOURCE_HEIGHT, left + COLUMN_WIDTH, y + (low + high) / 2)
        via1(drawing, left, y + (low + high) / 2)

    # cascodes, tops level with a unary cascode's
    top = y + DEVICE_Y + CASCODE_HEIGHT
    for bit, cell in enumerate(cascodes):
        fingers = int(BINARY_CASCODES[bit]["ng"])
        height = float(BINARY_CASCODES[bit]["w"].rstrip("u")) / fingers
        left = x + BINARY_CASCODE_X[bit]
        drawing.place(cell, left, top - height, [f"xbinary_xcascode{bit}"] * fingers)
        cascode = cascode_columns(fingers, left)
        sources, drains = (cascode[1:2], cascode[0::2]) if fingers == 2 else (cascode[0:1], cascode[1:2])

        # source strap from the leftmost drain column of the bit
        low, high = binary_row(BINARY_SOURCE_ROW[bit])
        start = x + columns[min(column for column, owner in BINARY_DRAINS.items() if owner == bit)]
        drawing.box("Metal2", start + COLUMN_WIDTH / 2 - 0.145, y + low, sources[-1] + COLUMN_WIDTH / 2 + 0.145, y + high)
        for column in sources:
            via1(drawing, column, y + (low + high) / 2)

        # drain pads, Metal3 to the track, and down it
        low, high = binary_row(BINARY_DRAIN_ROW[bit])
        middle = y + (low + high) / 2
        for column in drains:
            center = column + COLUMN_WIDTH / 2
            via1(drawing, column, middle)
            drawing.box("Metal2", center - 0.3, y + low, center + 0.3, y + high)
            drawing.cuts("Via2", center, middle, 0.19, 0.19)
        track = tracks[bit]
        drawing.box("Metal3", drains[0] + COLUMN_WIDTH / 2 - 0.145, y + low, track + 0.145, y + high)
        drawing.cuts("Via3", track, middle, 0.19, 0.19)
        drawing.square("Metal4", track, middle, 0.4)
        drawing.cuts("Via4", track, middle, 0.19, 0.19)
        drawing.box("Metal5", track - TRACK_WIDTH / 2, bottom, track + TRACK_WIDTH / 2, middle + 0.2)
        drawing.pin("Metal5", f"b{bit}", track - TRACK_WIDTH / 2, bottom, track + TRACK_WIDTH / 2, bottom + 0.6)

    # one implant over the four, whose own would leave slits between them
    drawing.box("pSD", x + BINARY_CASCODE_X[3] - 0.18, y + DEVICE_Y - 0.4,
                x + BINARY_CASCODE_X[0] + BINARY_CASCODE_LENGTHS[0] + 0.18, top + 0.4)

    # one poly bar over the cascode gates, tied to the vbc line between b3 and b2
    drawing.box("GatPoly", x + BINARY_CASCODE_X[3] + POLY_START, y + CASCODE_GATE_Y - 0.2,
                x + BINARY_CASCODE_X[0] + BINARY_CASCODE_LENGTHS[0] - POLY_START, y + CASCODE_GATE_Y + 0.2)
    gap = (BINARY_CASCODE_X[3] + BINARY_CASCODE_LENGTHS[3] + BINARY_CASCODE_X[2]) / 2
    gate_contact(drawing, x + gap, y + CASCODE_GATE_Y, True)


def draw_replica_slot(drawing, source, cascode, x, y, half, track, bottom):
    """One half of the reference replica: eight live fingers and eight dummies in a unary source's diffusion.

    The live source gates and the cascode drain are iref. The dummies have drain, source and gate on
    vdd. iref leaves down the given track, or where track is None, down Metal5 inside the slot.
    """
    live = REPLICA_FINGERS[half]
    drawing.place(source, x, y + DEVICE_Y, [f"xreplicasource{half}" if finger in live else "dummy" for finger in range(FINGERS)])
    drawing.place(cascode, x + CASCODE_X, y + DEVICE_Y, [f"xreplicacascode{half}"] * 2)
    columns = source_columns()
    draw_source_vdd(drawing, x, y, range(0, FINGERS + 1, 2))

    # live drains to the cascode sources, dummy drains to vdd
    cascode_at = cascode_columns(2, x + CASCODE_X)
    drains = [column for column in range(1, FINGERS, 2) if column - 1 in live]
    node_y = y + sum(SOURCE_NODE) / 2
    drawing.box("Metal2", x + columns[drains[0]] - 0.1, y + SOURCE_NODE[0], cascode_at[-1] + COLUMN_WIDTH + 0.1, y + SOURCE_NODE[1])
    for column in range(1, FINGERS, 2):
        via1(drawing, x + columns[column], node_y if column in drains else y + sum(VDD_STRAP) / 2)
    for column in cascode_at[::2]:
        via1(drawing, column, node_y)

    # The two halves are alike to LVS, so the label names this half's node in the extraction
    drawing.label("Metal2", f"r{half}", cascode_at[-1] + COLUMN_WIDTH / 2, node_y)

    # gate pieces of the live fingers and of the dummies
    gate_y = y + SOURCE_GATE_Y
    dummies = [finger for finger in range(FINGERS) if finger not in live]
    for group in (live, dummies):
        drawing.box("GatPoly", x + poly_left(min(group)), gate_y - 0.2, x + poly_right(max(group)), gate_y + 0.2)
    live_gate, dummy_gate = (x + poly_middle(finger) for finger in REPLICA_GATES[half])
    gate_contact(drawing, live_gate, gate_y, False)
    gate_to_vdd(drawing, dummy_gate, gate_y, y)

    # cascode gate to the vbc line
    length = cascode_at[-1] + COLUMN_WIDTH + COLUMN_X - (x + CASCODE_X)
    drawing.box("GatPoly", x + CASCODE_X + POLY_START, y + CASCODE_GATE_Y - 0.2, x + CASCODE_X + length - POLY_START, y + CASCODE_GATE_Y + 0.2)
    gate_contact(drawing, x + CASCODE_X + length / 2, y + CASCODE_GATE_Y, True)

    # source gates and cascode drain on iref
    output_y = y + sum(OUTPUT) / 2
    drawing.box("Metal2", live_gate - 0.18, gate_y - 0.2, live_gate + 0.18, y + OUTPUT[1])
    right = track + 0.25 if track is not None else cascode_at[1] + COLUMN_WIDTH + 0.1
    drawing.box("Metal2", live_gate - 0.18, y + OUTPUT[0], right, y + OUTPUT[1])
    via1(drawing, cascode_at[1], output_y)
    drop = track if track is not None else x + REPLICA_DROP_X
    output_stack(drawing, drop, output_y)
    drawing.box("Metal5", drop - TRACK_WIDTH / 2, bottom, drop + TRACK_WIDTH / 2, y + OUTPUT[1])
    return drop


def draw_output(drawing, x, y, track_center, bottom):
    """Cascode drains along Metal2 to the slot's channel, then down its Metal5 track."""
    output_y = y + sum(OUTPUT) / 2
    drawing.box("Metal2", x + cascode_columns()[1] - 0.1, y + OUTPUT[0], track_center + 0.25, y + OUTPUT[1])
    for column in cascode_columns()[1::2]:
        via1(drawing, x + column, output_y)
    drawing.cuts("Via2", track_center, output_y, 0.19, 0.19)
    drawing.box("Metal3", track_center - 0.2, y + OUTPUT[0], track_center + 0.2, y + OUTPUT[1])
    drawing.cuts("Via3", track_center, output_y, 0.19, 0.19)
    drawing.box("Metal4", track_center - 0.2, y + OUTPUT[0], track_center + 0.2, y + OUTPUT[1])
    drawing.cuts("Via4", track_center, output_y, 0.19, 0.19)
    drawing.box("Metal5", track_center - TRACK_WIDTH / 2, bottom, track_center + TRACK_WIDTH / 2, y + OUTPUT[1])


def draw_row_lines(drawing, row):
    """Straps along one row: Metal3 vdd, Metal4 vbp and vbc, TopMetal2 vdd, and the stacks of vdd and the shields."""
    y = row * ROW_PITCH
    drawing.box("Metal3", 0, y + VDD_METAL3[0], ARRAY_WIDTH, y + VDD_METAL3[1])
    drawing.box("TopMetal2", 0, y + VDD_TOP[0], ARRAY_WIDTH, y + VDD_TOP[1])

    # Gate lines: spines along the top row, and below it each slot's vbp line from the tie on its
    # left across the sources and its vbc line from the cascodes to the tie on its right
    half = GATE_LINE_WIDTH / 2
    if row == SLOTS - 1:
        drawing.box("Metal4", 0, y + VBP_SPINE[0], ARRAY_WIDTH, y + VBP_SPINE[1])
        drawing.box("Metal4", 0, y + VBC_SPINE[0], ARRAY_WIDTH, y + VBC_SPINE[1])
    else:
        for column in range(SLOTS):
            x, _ = slot_origin(row, column)
            drawing.box("Metal4", tie_x(column - 1, VBP_TRACK) - half, y + SOURCE_GATE_Y - half,
                        x + SOURCE_LENGTH, y + SOURCE_GATE_Y + half)
            drawing.box("Metal4", x + CASCODE_X, y + CASCODE_GATE_Y - half,
                        tie_x(column, VBC_TRACK) + half, y + CASCODE_GATE_Y + half)

    for column in range(SLOTS):
        x, _ = slot_origin(0, column)
        for offset in VDD_STACKS:
            center = x + offset
            drawing.square("Metal4", center, y + STACK_Y, 1.46)
            drawing.square("Metal5", center, y + STACK_Y, 1.46)
            drawing.square("TopMetal1", center, y + STACK_Y, 2.2)
            for layer, span in STACK:
                drawing.cuts(layer, center, y + STACK_Y, span, span)

    # gate lines to the ties, and the shields to the TopMetal2 strap
    for column in range(-1, SLOTS):
        tracks = channel_tracks(column)
        if VBP_TRACK in tracks:
            drawing.cuts("Via4", tie_x(column, VBP_TRACK), y + SOURCE_GATE_Y, 0.19, 0.19)
        if column >= 0 or row == SLOTS - 1:
            drawing.cuts("Via4", tie_x(column, VBC_TRACK), y + CASCODE_GATE_Y, 0.19, 0.19)
        for shield in (tie_x(column, track) for track in tracks if track in SHIELD_TRACKS):
            drawing.square("Metal5", shield, y + STACK_Y, SHIELD_PAD)
            drawing.cuts("TopVia1", shield, y + STACK_Y, 0.42, 0.42)
            drawing.square("TopMetal1", shield, y + STACK_Y, 2.2)
            drawing.cuts("TopVia2", shield, y + STACK_Y, 0.9, 0.9)


def draw_ring(drawing, x1, y1, x2, y2, substrate):
    """Tie ring of RING_WIDTH inside the box, contacted every CONTACT_STEP."""
    sides = ((x1, y1, x2, y1 + RING_WIDTH), (x1, y2 - RING_WIDTH, x2, y2),
             (x1, y1, x1 + RING_WIDTH, y2), (x2 - RING_WIDTH, y1, x2, y2))
    for side in sides:
        draw_tie(drawing, *side)
        if substrate:
            drawing.box("pSD", side[0] - 0.1, side[1] - 0.1, side[2] + 0.1, side[3] + 0.1)


def draw_tie(drawing, x1, y1, x2, y2):
    drawing.box("Activ", x1, y1, x2, y2)
    drawing.box("Metal1", x1, y1, x2, y2)
    horizontal = x2 - x1 > y2 - y1
    length = (x2 - x1) if horizontal else (y2 - y1)

    # Contacts keep 1 um from the ends, clear of a crossing tie's own
    for k in range(int((length - 2.0) / CONTACT_STEP) + 1):
        step = 1.0 + k * CONTACT_STEP
        if horizontal:
            drawing.cuts("Cont", x1 + step, (y1 + y2) / 2, 0.16, 0.16)
        else:
            drawing.cuts("Cont", (x1 + x2) / 2, y1 + step, 0.16, 0.16)


def vdd_drop():
    """Worst vdd drop from the pin to a source contact, solved on the drawn straps."""
    sheet, via = kit_resistances()
    nodes = {}
    conductances = []

    def node(name):
        return nodes.setdefault(name, len(nodes))

    def resistor(a, b, ohms):
        conductances.append((node(a), node(b), 1.0 / ohms))

    def strap(layer, width, points):
        """Chain of nodes (name, position) along a straight strap of the given width."""
        points = sorted(points, key=lambda p: p[1])
        for (a, pa), (b, pb) in zip(points, points[1:]):
            if pb - pa > 1e-9:
                resistor(a, b, sheet[layer] * (pb - pa) / width)
            else:
                resistor(a, b, 1e-6)

    bars = bar_centers()
    bus_y = ARRAY_HEIGHT - ROW_PITCH + VDD_TOP[1] + BUS_GAP + BUS_WIDTH / 2
    strap("TopMetal2", BUS_WIDTH, [("pin", ARRAY_WIDTH / 2)] + [(("bus", i), x) for i, x in enumerate(bars)])
    for i, x in enumerate(bars):
        points = [(("bus", i), bus_y)] + [(("row", r, "bar", i), r * ROW_PITCH + sum(VDD_TOP) / 2) for r in range(SLOTS)]
        strap("TopMetal2", BAR_WIDTH, points)

    stack_ohms = sum(via[layer] / cut_count(layer, span, span) for layer, span in STACK)
    kinds = slot_kinds()

    sinks = []
    for r in range(SLOTS):
        top_points = [(("row", r, "bar", i), x) for i, x in enumerate(bars)]
        metal3_points = []
        for column in range(SLOTS):
            x, _ = slot_origin(r, column)
            for k, offset in enumerate(VDD_STACKS):
                top_points.append((("row", r, "stack", column, k), x + offset))
                metal3_points.append((("m3", r, column, k), x + offset))
                resistor(("row", r, "stack", column, k), ("m3", r, column, k), stack_ohms)
            if (r, column) not in kinds:
                continue

            # Metal2 strap of one slot: Via2 groups and Via1 on each source column that feeds a live finger
            metal2_points = []
            columns = source_columns()
            feeds = vdd_sinks(kinds[r, column])
            for j in via2_columns([j for j, _ in feeds]):
                metal3_points.append((("m3v", r, column, j), x + columns[j] + VIA2_OFFSET))
                metal2_points.append((("m2v", r, column, j), x + columns[j] + VIA2_OFFSET))
                resistor(("m3v", r, column, j), ("m2v", r, column, j), via["Via2"] / cut_count("Via2", *VIA2_GROUP))
            for j, fingers in feeds:
                if not fingers:
                    continue
                metal2_points.append((("m2s", r, column, j), x + columns[j] + COLUMN_WIDTH / 2))
                resistor(("m2s", r, column, j), ("contact", r, column, j), via["Via1"])
                sinks.append((("contact", r, column, j), fingers * CELL_CURRENT / FINGERS))
            strap("Metal2", VDD_STRAP[1] - VDD_STRAP[0], metal2_points)
        strap("TopMetal2", VDD_TOP[1] - VDD_TOP[0], top_points)
        strap("Metal3", VDD_METAL3[1] - VDD_METAL3[0], metal3_points)

    size = len(nodes)
    matrix = numpy.zeros((size, size))
    for a, b, g in conductances:
        matrix[a, a] += g
        matrix[b, b] += g
        matrix[a, b] -= g
        matrix[b, a] -= g
    current = numpy.zeros(size)
    for name, amps in sinks:
        current[nodes[name]] -= amps

    # pin held at 0 V
    pin = nodes["pin"]
    keep = [i for i in range(size) if i != pin]
    voltage = numpy.zeros(size)
    voltage[keep] = numpy.linalg.solve(matrix[numpy.ix_(keep, keep)], current[keep])
    drops = [-voltage[nodes[name]] for name, _ in sinks]
    return max(drops), min(drops)


def kit_resistances():
    """Sheet resistance (ohm/sq) and via resistance (ohm/cut) from the kit's typical ITF."""
    path = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "parasitics", "itf", "sg13g2_typ.itf")
    sheet, via = {}, {}
    with open(path) as itf:
        for line in itf:
            conductor = re.match(r"\s*CONDUCTOR\s+(\w+)\s*\{.*RPSQ=([\d.]+)", line)
            cut = re.match(r"\s*VIA\s+(\w+)\s*\{.*RPV=([\d.]+)", line)
            if conductor:
                sheet[conductor.group(1)] = float(conductor.group(2))
            if cut:
                via[cut.group(1)] = float(cut.group(2))
    for name in ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"):
        if name not in sheet:
            raise RuntimeError(f"no sheet resistance for {name} in {path}")
    for name in ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"):
        if name not in via:
            raise RuntimeError(f"no via resistance for {name} in {path}")
    return sheet, via


def vbp_resistance():
    """Upper bound of the resistance from the vbp pin up to the spine, along it and down to the farthest gate strap."""
    sheet, via = kit_resistances()
    tie = sheet["Metal5"] * ARRAY_HEIGHT / TRACK_WIDTH
    spine = sheet["Metal4"] * ARRAY_WIDTH / (VBP_SPINE[1] - VBP_SPINE[0])
    line = sheet["Metal4"] * SLOT_WIDTH / GATE_LINE_WIDTH
    return 2 * tie + 2 * via["Via4"] + spine + via["Via4"] + line + via["Via3"] + via["Via2"] + via["Via1"]


def main():
    output = globals().get("output") or "build/layout/isa_unary_array.gds"
    drawing = Drawing()
    source = drawing.device(SOURCE, "isa_unary_source", SOURCE_LENGTH, SOURCE_HEIGHT)
    cascode = drawing.device(CASCODE, "isa_unary_cascode", CASCODE_LENGTH, CASCODE_HEIGHT)
    replica_cascode = drawing.device(REPLICA_CASCODE, "isa_replica_cascode", BINARY_CASCODE_LENGTHS[3], CASCODE_HEIGHT)
    binary_cascodes = [
        drawing.device(params, f"isa_binary_cascode{bit}", BINARY_CASCODE_LENGTHS[bit],
                       float(params["w"].rstrip("u")) / int(params["ng"]))
        for bit, params in enumerate(BINARY_CASCODES)
    ]

    cells = cell_slots()
    binary = binary_slot()
    replicas = {slot: half for half, slot in REPLICA_SLOTS.items()}

    # well, thick oxide and the well tie ring with a tie under every row
    well = (-1.0 - WELL_MARGIN, TIE[0] - WELL_MARGIN, ARRAY_WIDTH + 1.0 + WELL_MARGIN, ARRAY_HEIGHT + TIE[1] + WELL_MARGIN)
    drawing.box("NWell", *well)
    drawing.box("ThickGateOx", *well)
    draw_ring(drawing, -1.0, TIE[0], ARRAY_WIDTH + 1.0, ARRAY_HEIGHT + TIE[1], False)
    for row in range(1, SLOTS):
        draw_tie(drawing, -1.0, row * ROW_PITCH + TIE[0], ARRAY_WIDTH + 1.0, row * ROW_PITCH + TIE[1])

    # substrate tie ring on vss
    outer = SUBSTRATE_GAP + RING_WIDTH
    ring = (well[0] - outer, well[1] - outer, well[2] + outer, well[3] + outer)
    draw_ring(drawing, *ring, True)
    drawing.pin("Metal1", "vss", ring[0], ring[1], ring[0] + RING_WIDTH, ring[1] + RING_WIDTH)
    bottom = ring[1] - 1.0

    # unary cells, binary cells, replica halves and dummies
    drops = {}
    for row in range(SLOTS):
        draw_row_lines(drawing, row)
        for column in range(SLOTS):
            x, y = slot_origin(row, column)
            left = channel_left(column)
            if (row, column) == binary:
                tracks = {bit: track_x(left, output_track(row) if track is None else track) for bit, track in BINARY_TRACKS.items()}
                draw_binary_slot(drawing, source, binary_cascodes, x, y, tracks, bottom)
                continue
            if (row, column) in replicas:
                half = replicas[row, column]
                track = track_x(left, REPLICA_TRACK) if row > 0 else None
                drops[half] = draw_replica_slot(drawing, source, replica_cascode, x, y, half, track, bottom)
                continue
            number = cells.get((row, column))
            draw_slot(drawing, source, cascode, x, y, number)
            if number is None:
                continue
            gate_strap(drawing, x, y)
            center = track_x(channel_left(column), output_track(row))
            draw_output(drawing, x, y, center, bottom)
            drawing.pin("Metal5", f"u{number}", center - TRACK_WIDTH / 2, bottom, center + TRACK_WIDTH / 2, bottom + 0.6)

    # iref: the replica halves joined on Metal4 above the pins, the pin on the lower half's drop
    join = (bottom + 0.9, bottom + 1.4)
    drawing.box("Metal4", min(drops.values()) - 0.25, join[0], max(drops.values()) + 0.25, join[1])
    for drop in drops.values():
        drawing.cuts("Via4", drop, sum(join) / 2, 0.19, 0.19)
    drop = drops[1]
    drawing.pin("Metal5", "iref", drop - TRACK_WIDTH / 2, bottom, drop + TRACK_WIDTH / 2, bottom + 0.6)

    # vbp and vbc grid: the Metal5 ties and shields of every channel
    for column in range(-1, SLOTS):
        for track in channel_tracks(column):
            center = tie_x(column, track)
            drawing.box("Metal5", center - TRACK_WIDTH / 2, bottom if column < 0 else 0, center + TRACK_WIDTH / 2, ARRAY_HEIGHT)
    for track, name in ((VBP_TRACK, "vbp"), (VBC_TRACK, "vbc")):
        center = tie_x(-1, track)
        drawing.pin("Metal5", name, center - TRACK_WIDTH / 2, bottom, center + TRACK_WIDTH / 2, bottom + 0.6)

    # vdd bars over the channels and the bus with the pin
    bus_bottom = ARRAY_HEIGHT - ROW_PITCH + VDD_TOP[1] + BUS_GAP
    for center in bar_centers():
        drawing.box("TopMetal2", center - BAR_WIDTH / 2, VDD_TOP[0], center + BAR_WIDTH / 2, bus_bottom)
    drawing.box("TopMetal2", 0, bus_bottom, ARRAY_WIDTH, bus_bottom + BUS_WIDTH)
    center = ARRAY_WIDTH / 2
    drawing.pin("TopMetal2", "vdd", center - 5, bus_bottom + 5, center + 5, bus_bottom + BUS_WIDTH - 5)

    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    drawing.layout.write(output)

    worst, best = vdd_drop()
    print(f"cells {CELLS} and the binary slot in a {GRID} by {GRID} grid, the replica in two slots of the ring of dummies, "
          f"{ARRAY_WIDTH:.1f} by {ARRAY_HEIGHT:.1f} um")
    print(f"vdd drop from the pin to a source contact: worst {worst * 1e3:.4f} mV, least {best * 1e3:.4f} mV")
    print(f"vbp drop: 0 mV, the gates draw no DC current (at most {vbp_resistance():.0f} ohm from the pin to a gate strap)")
    print(f"wrote {output}")
    if worst > 0.2e-3:
        raise RuntimeError("vdd drop above 0.2 mV")


main()

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import Block

UNIT_HEIGHT, HALF_HEIGHT = 4.0, 2.0
DIODE = (2.0, 0.25)
RSIL = {"w": "10u", "l": "0.5u"}
RB = {"w": "1u", "l": "7.4u"}
CD = {"w": "50u", "l": "50u"}
BYPASS = (2.0, 0.13, 2)

# net, gate port, total width and fingers of each switch, bottom to top
SWITCHES = [("n5", "b5_n", 38.4, 6), ("n4", "b4_n", 19.2, 3), ("n3", "b3_n", 9.6, 2), ("n2", "b2_n", 4.8, 1),
            ("n1", "b1_n", 2.4, 1), ("n0", "b0_n", 1.2, 1), ("nh", "half_n", 1, 1)]

# unit array: a ring of dummies, the island in a hole at the centre with its own ring
PITCH_X, PITCH_Y = 2.1, 5.5
COLUMNS, ROWS = 23, 11
CENTRE_COLUMN, CENTRE_ROW = 11, 5
HOLE_COLUMNS, HOLE_ROWS = range(8, 15), range(4, 7)
RING_COLUMNS, RING_ROWS = range(7, 16), range(3, 8)

# a column of well ties opens before these columns, so that no pmos lies 20 um from one
TIE_COLUMNS = (6, 17)

# cells of the lower band in pairs with their mirror about the centre; the rows beside the hole are base only,
# and the one slot a band left over is a dummy
QUOTA = [("n5", 16), ("n4", 8), ("n3", 4), ("n2", 2), ("n1", 1), ("vb", 21), ("dummy", 1)]
LSB_SLOT, HALF_SLOT = (2, 11), (8, 11)

# m3 track of each drain net, counted up from the bottom of a row
TRACKS = ["vb", "n5", "n4", "n3", "n2", "n1", "n0", "nh"]
TRACK_BOTTOM, TRACK_PITCH, TRACK_WIDTH = -1.05, 0.5, 0.29
RAIL = (-0.82, -0.25)
IREF_LINE = (UNIT_HEIGHT + 0.18, UNIT_HEIGHT + 0.44)

# vertical trunks beside the array, metal2 (vdd also metal1)
IREF_LEFT, VDD_LEFT = (-1.2, -0.7), (-4.2, -1.5)
ARRAY_RIGHT = (COLUMNS + len(TIE_COLUMNS)) * PITCH_X
IREF_RIGHT = (ARRAY_RIGHT + 0.3, ARRAY_RIGHT + 0.8)
VDD_RIGHT = (ARRAY_RIGHT + 1.1, ARRAY_RIGHT + 3.8)
VB_RIGHT = (ARRAY_RIGHT + 4.1, ARRAY_RIGHT + 4.7)
VB_LEFT = (-8.7, -8.1)
DRAIN_LEFT = {net: (-4.79 - 0.5 * index, -4.5 - 0.5 * index)
              for index, net in enumerate(["n5", "n4", "n3", "n2", "n1", "n0", "nh"])}
DRAIN_LEFT["vb"] = VB_LEFT

SWITCH_X, SWITCH_Y = -13.2, 6.0
SWITCH_TIE = "n3"
VSS_VIAS = ("Via1", "Via2", "Via3")
LABEL_X = SWITCH_X - 2.0
NTAP_BOTTOM, NTAP_TOP = -2.6, (ROWS - 1) * PITCH_Y + UNIT_HEIGHT + 0.9
PTAP_Y = -4.4
VSS_BUS = (-4.6, -3.4)
CAP_X, CAP_Y = VB_RIGHT[1] + 3.6, 0.0
RB_X, RB_Y = VB_RIGHT[1] + 0.9, 9.8
BYPASS_X, BYPASS_Y = RB_X, RB_Y - 3.3

block = Block("bias_dac")


def base(row):
    return row * PITCH_Y


def column_x(column):
    return (column + sum(column >= tie for tie in TIE_COLUMNS)) * PITCH_X


def track(row, net):
    bottom = base(row) + TRACK_BOTTOM + TRACK_PITCH * TRACKS.index(net)
    return bottom, bottom + TRACK_WIDTH


# placement
slots = {}
for row in range(ROWS):
    for column in range(COLUMNS):
        if row in (0, ROWS - 1) or column in (0, COLUMNS - 1):
            slots[row, column] = "dummy"
        elif row in HOLE_ROWS and column in HOLE_COLUMNS:
            continue
        elif row in RING_ROWS and column in RING_COLUMNS:
            slots[row, column] = "dummy"
        elif row in HOLE_ROWS:
            slots[row, column] = "vb"
slots[LSB_SLOT] = "n0"
slots[HALF_SLOT] = "nh"

band = []
for row in range(1, RING_ROWS[0] + 1):
    columns = range(1, COLUMNS - 1) if row % 2 else range(COLUMNS - 2, 0, -1)
    band += [(row, column) for column in columns if (row, column) not in slots]
given = {net: 0 for net, _ in QUOTA}
for step, slot in enumerate(band, 1):
    net = max(QUOTA, key=lambda item: item[1] * step / len(band) - given[item[0]])[0]
    given[net] += 1
    slots[slot] = net
    slots[ROWS - 1 - slot[0], COLUMNS - 1 - slot[1]] = net

# units and dummies
pads = {}
for (row, column), net in slots.items():
    y0 = base(row)
    height = HALF_HEIGHT if net == "nh" else UNIT_HEIGHT
    unit = block.mos("pmos", column_x(column), y0, height, 1.0)
    poly = unit.gate(0)
    unit.extend(0, y0 + RAIL[1] - 0.05)
    if net == "dummy":
        unit.extend(1, y0 + RAIL[1] - 0.05)
        block.rect("GatPoly", poly[0], y0 - 0.6, poly[1], y0 - 0.1)
        block.cuts("Cont", poly[0], y0 - 0.6, poly[1], y0 - 0.3, enclosure=(0.07, 0.07))
        continue
    block.rect("GatPoly", poly[0], unit.top, poly[1], y0 + IREF_LINE[1] + 0.02)
    block.cuts("Cont", poly[0], y0 + IREF_LINE[0], poly[1], y0 + IREF_LINE[1], enclosure=(0.07, 0.05))
    drain = unit.centre(1)
    via = y0 + height / 2
    low, high = track(row, net)
    unit.tap(1, via - 0.145, via + 0.145)
    jog = (min(via - 0.145, low), max(via + 0.145, high))
    grow = max(0.0, 0.6 - (jog[1] - jog[0])) / 2
    block.rect("Metal2", drain - 0.13, jog[0] - grow, drain + 0.13, jog[1] + grow)
    block.via_column(drain, low, high, "Via2")
    pads.setdefault((row, net), []).append(drain)

# implant over each row, so that no gap is left between the units, and well ties between them
for row in range(ROWS):
    breaks = list(TIE_COLUMNS) + ([HOLE_COLUMNS[0], RING_COLUMNS[-1]] if row in HOLE_ROWS else [])
    starts = [0] + sorted(breaks)
    for first, last in zip(starts, [start - 1 for start in starts[1:]] + [COLUMNS - 1]):
        if row in HOLE_ROWS and first in HOLE_COLUMNS:
            continue
        block.rect("pSD", column_x(first) - 0.18, base(row) - 0.3,
                   column_x(last) + 1.86, base(row) + UNIT_HEIGHT + 0.3)
    for column in TIE_COLUMNS:
        x0 = column_x(column) - PITCH_X
        block.place("ntap1", x0 + 0.34, base(row) + 0.25, w="1u", l="2u")
        block.rect("Metal1", x0 + 0.42, base(row) + RAIL[1] - 0.05, x0 + 1.26, base(row) + 0.5)

# rails and gate lines, split by the hole
hole_left = column_x(HOLE_COLUMNS[0]) - 0.2
hole_right = column_x(HOLE_COLUMNS[-1] + 1) - 0.05
for row in range(ROWS):
    y0 = base(row)
    spans = [(VDD_LEFT[0], hole_left), (hole_right, VDD_RIGHT[1])] if row in HOLE_ROWS else [(VDD_LEFT[0], VDD_RIGHT[1])]
    for x1, x2 in spans:
        block.rect("Metal1", x1, y0 + RAIL[0], x2, y0 + RAIL[1])
    if row in (0, ROWS - 1):
        continue
    spans = [(IREF_LEFT[0], hole_left), (hole_right, IREF_RIGHT[1])] if row in HOLE_ROWS else [(IREF_LEFT[0], IREF_RIGHT[1])]
    for x1, x2 in spans:
        block.rect("Metal1", x1, y0 + IREF_LINE[0], x2, y0 + IREF_LINE[1])
    for trunk in (IREF_LEFT, IREF_RIGHT):
        block.cuts("Via1", trunk[0], y0 + IREF_LINE[0], trunk[1], y0 + IREF_LINE[1], enclosure=(0.05, 0.035))

# drain tracks to the trunks, vb to both sides
reach = {net: [] for net in TRACKS}
for (row, net), xs in pads.items():
    low, high = track(row, net)
    groups = [[x for x in xs if x < hole_left], [x for x in xs if x > hole_right]] if row in HOLE_ROWS else [xs]
    for index, group in enumerate(groups):
        if not group:
            continue
        start = DRAIN_LEFT[net][0] if index == 0 else min(group) - 0.2
        end = VB_RIGHT[1] if net == "vb" and (index == 1 or row not in HOLE_ROWS) else max(group) + 0.2
        block.rect("Metal3", start, low, end, high)
        if index == 0:
            block.cuts("Via2", DRAIN_LEFT[net][0], low, DRAIN_LEFT[net][1], high)
            reach[net].append(("left", low, high))
        if end == VB_RIGHT[1]:
            block.cuts("Via2", VB_RIGHT[0], low, VB_RIGHT[1], high)
            reach[net].append(("right", low, high))

# switches in a column left of the trunks
y = SWITCH_Y
for net, gate, width, fingers in SWITCHES:
    switch = block.mos("pmos", SWITCH_X, y, width, 0.13, fingers)

    # sources down to a bar that runs under the trunks to their own
    trunk = DRAIN_LEFT[net]
    for index in range(0, fingers + 1, 2):
        switch.extend(index, y - 0.5)
    block.rect("Metal1", switch.strip(0)[0], y - 0.5, trunk[1], y - 0.22)
    block.cuts("Via1", trunk[0], y - 0.5, trunk[1], y - 0.22, enclosure=(0.05, 0.045))
    reach[net].append(("left", y - 0.5, y - 0.22))

    # drains on a metal2 bar into the vb trunk
    middle = (y + switch.top) / 2
    for index in range(1, fingers + 1, 2):
        switch.tap(index, middle - 0.145, middle + 0.145)
    block.rect("Metal2", switch.centre(1) - 0.13, middle - 0.145, VB_LEFT[1], middle + 0.145)
    reach["vb"].append(("left", middle - 0.145, middle + 0.145))

    # gates on a poly bar, labelled at the left edge
    bar = switch.gate_contacts()
    block.rect("Metal1", LABEL_X, bar.bottom, bar.left, bar.top)
    block.label("Metal1", gate, LABEL_X, bar.bottom, LABEL_X + 1.0, bar.top)
    y = switch.top + 1.3

    # well tie halfway up the column, on a metal1 line under the trunks to vdd
    if net == SWITCH_TIE:
        block.tie("ntap1", SWITCH_X, y, VDD_LEFT[0] + 0.5 - SWITCH_X, 1.0)
        block.rect("Metal1", SWITCH_X + 0.3, y + 0.2, VDD_LEFT[1], y + 0.8)
        y += 2.0

# trunks, vb on the right also up to rb and cd
stack = (VB_RIGHT[0], 40.0, VB_RIGHT[0] + 1.64, 41.64)
reach["vb"].append(("right", stack[1], stack[3]))
for net, ends in reach.items():
    for side, trunk in (("left", DRAIN_LEFT[net]), ("right", VB_RIGHT)):
        spans = [(low, high) for where, low, high in ends if where == side]
        if spans:
            block.rect("Metal2", trunk[0], min(low for low, _ in spans), trunk[1], max(high for _, high in spans))
for trunk in (IREF_LEFT, IREF_RIGHT):
    block.rect("Metal2", trunk[0], base(1) + IREF_LINE[0], trunk[1], base(ROWS - 2) + IREF_LINE[1])
for trunk in (VDD_LEFT, VDD_RIGHT):
    block.rect("Metal1", trunk[0], NTAP_BOTTOM, trunk[1], NTAP_TOP + 1.0)
    block.rect("Metal2", trunk[0], NTAP_BOTTOM, trunk[1], NTAP_TOP + 1.0)
    block.stack(("Via1",), trunk[0], NTAP_BOTTOM + 0.2, trunk[1], NTAP_TOP + 0.8, across=3)

# well ties along the bottom and the top, one well over the switches and the array
ntap_left, ntap_right = SWITCH_X - 0.5, VDD_RIGHT[1]
for y in (NTAP_BOTTOM, NTAP_TOP):
    block.tie("ntap1", ntap_left, y, ntap_right - ntap_left, 1.0)
    block.rect("Metal1", ntap_left + 0.3, y + 0.2, ntap_right, y + 0.8)
well_left, well_right = SWITCH_X - 0.8, ARRAY_RIGHT
hole = (column_x(HOLE_COLUMNS[0]), base(HOLE_ROWS[0] - 1) + UNIT_HEIGHT + 0.31,
        column_x(HOLE_COLUMNS[-1] + 1) - 0.31, base(HOLE_ROWS[-1] + 1) - 0.31)
block.rect("NWell", well_left, NTAP_BOTTOM, well_right, hole[1])
block.rect("NWell", well_left, hole[3], well_right, NTAP_TOP + 1.0)
block.rect("NWell", well_left, hole[1], hole[0], hole[3])
block.rect("NWell", hole[2], hole[1], well_right, hole[3])

# diode replica at the centre: dummy, four fingers, dummy
centre_x = column_x(CENTRE_COLUMN) + 0.84
centre_y = base(CENTRE_ROW) + UNIT_HEIGHT / 2
bottom, top = centre_y - 1.0, centre_y + 1.0
fingers = [block.mos("nmos", centre_x - 3.84 + 1.35 * index, bottom, *DIODE) for index in range(6)]
for finger in fingers:
    finger.gate_head(0, top + 0.16, top + 0.5, top + 0.35)

# gates and drains on one metal2 line, which rises to vb's track in the row above
for finger in fingers[1:-1]:
    finger.extend(1, top + 0.5)
    block.cuts("Via1", finger.middle(0) - 0.15, top + 0.2, finger.strip(1)[1], top + 0.5, enclosure=(0.05, 0.055))
block.rect("Metal2", fingers[1].middle(0) - 0.15, top + 0.2, fingers[-2].strip(1)[1], top + 0.5)
riser = centre_x - 0.145
low, high = track(RING_ROWS[-1], "vb")
block.rect("Metal2", riser, top + 0.2, riser + 0.29, high)
block.cuts("Via2", riser, low, riser + 0.29, high)

# source resistor below, its upper bar on the sources and its lower bar on vss
rsil_x, rsil_y = centre_x - 5.0, bottom - 1.71
block.place("rsil", rsil_x, rsil_y, **RSIL)
block.rect("Metal1", rsil_x + 0.02, rsil_y + 0.57, rsil_x + 9.98, bottom - 0.5)
for finger in fingers[1:-1]:
    finger.extend(0, bottom - 0.55)

# substrate tie under the resistor, with vss taken up to metal4
tap = (centre_x - 6.6, rsil_y - 1.9, centre_x + 6.6, rsil_y - 1.1)
block.tie("ptap1", tap[0], tap[1], tap[2] - tap[0], 0.8)
plate = (rsil_x + 0.02, tap[1] + 0.1, rsil_x + 9.98, rsil_y - 0.07)
block.rect("Metal1", *plate)
block.stack(VSS_VIAS, plate[0], plate[1], plate[2], plate[1] + 1.2)

# dummies: everything on vss, down to the plate in metal2
for dummy in (fingers[0], fingers[-1]):
    dummy.short(bottom, top + 0.5)
    x1, x2 = dummy.strip(0)[0], dummy.strip(1)[1]
    block.cuts("Via1", x1, bottom, x2, bottom + 0.4)
    block.rect("Metal2", x1, plate[1], x2, bottom + 0.4)

# vss on metal4 from the island to the tie along the bottom
strap = (plate[0], VSS_BUS[0], plate[2], plate[1] + 1.2)
block.rect("Metal4", *strap)
ptap_left, ptap_right = SWITCH_X - 0.5, VB_RIGHT[1]
block.tie("ptap1", ptap_left, PTAP_Y, ptap_right - ptap_left, 0.8)
block.stack(VSS_VIAS, strap[0], PTAP_Y + 0.15, strap[2], PTAP_Y + 0.65)

# cd beside the array, its bottom plate on the vss bus and its top plate on vb
block.place("cmim", CAP_X, CAP_Y, **CD)
block.rect("Metal4", strap[0], VSS_BUS[0], CAP_X + 49.0, VSS_BUS[1])
block.rect("Metal5", CAP_X + 1.0, VSS_BUS[0], CAP_X + 49.0, CAP_Y - 0.3)
block.cuts("Via4", CAP_X + 1.0, VSS_BUS[0], CAP_X + 49.0, VSS_BUS[1])
block.stack(("Via2", "Via3", "Via4"), *stack, across=3)
block.cuts("TopVia1", *stack, enclosure=(0.42, 0.42))
block.rect("TopMetal1", stack[0], stack[1], CAP_X + 2.0, stack[3])

# rb from vb to vg1
block.place("rhigh", RB_X, RB_Y, **RB)
block.rect("Metal1", VB_RIGHT[0], RB_Y + 7.55, RB_X + 0.98, RB_Y + 7.81)
block.cuts("Via1", VB_RIGHT[0], RB_Y + 7.5, VB_RIGHT[1], RB_Y + 7.86, enclosure=(0.05, 0.05))

# rb's bypass below rb, in a well of its own tied to vb, with vg1 on the shared middle diffusion
x0, y0 = BYPASS_X, BYPASS_Y
bypass = block.mos("pmos", x0, y0, *BYPASS)
top = bypass.top

# outer diffusions and the well tie on a metal1 bar into the vb trunk
block.place("ntap1", x0, y0 - 1.7, w="1u", l="1u")
for index in (0, 2):
    bypass.extend(index, y0 - 0.5)
block.rect("Metal1", VB_RIGHT[0], y0 - 0.5, bypass.strip(2)[1], y0 - 0.22)
block.rect("Metal1", x0 + 0.08, y0 - 1.08, x0 + 0.92, y0 - 0.22)
block.cuts("Via1", VB_RIGHT[0], y0 - 0.5, VB_RIGHT[1], y0 - 0.22, enclosure=(0.05, 0.045))
block.rect("NWell", x0 - 0.31, y0 - 1.94, bypass.right + 0.31, top + 0.31)

# middle diffusion straight up to rb's lower head in metal1
bypass.extend(1, RB_Y - 0.15)

# gates on a poly bar above the device, contacted left of the diffusions
block.rect("GatPoly", x0 - 0.55, top + 0.16, bypass.middle(1) + 0.15, top + 0.51)
block.contact(x0 - 0.4, top + 0.36)
block.rect("Metal1", x0 - 1.4, top + 0.23, x0 - 0.25, top + 0.49)

# ports
block.label("Metal1", "vg1", RB_X + 0.02, RB_Y - 0.41, RB_X + 0.98, RB_Y - 0.15)
block.label("Metal2", "iref", IREF_LEFT[0], base(CENTRE_ROW), IREF_LEFT[1], base(CENTRE_ROW) + 1.0)
block.label("Metal2", "vdd", VDD_LEFT[0], base(CENTRE_ROW), VDD_LEFT[1], base(CENTRE_ROW) + 1.0)
block.label("Metal1", "vss", ptap_left + 2.0, PTAP_Y + 0.15, ptap_left + 4.0, PTAP_Y + 0.65)
block.label("Metal1", "bypass_n", x0 - 1.4, top + 0.23, x0 - 0.6, top + 0.49)

block.write()

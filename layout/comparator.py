import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import Block

block = Block("comparator")
VIAS = ("Via1", "Via2")

# diode (a) and copy (b), common centroid
UNIT_FINGERS = 10
UNIT_WIDTH = 0.3 + UNIT_FINGERS * 1.38
FINGER_WIDTH = {"a": 10.55, "b": 10.87}
ROWS = [("a", "b"), ("b", "a"), ("b", "a"), ("a", "b")]
DUMMY_WIDTH = 0.3 + 2 * 1.38
UNIT_GAP = 0.8
DUMMY_GAP = 0.8
ROW_HEIGHT = FINGER_WIDTH["b"]
PAIR_PITCH = 2 * ROW_HEIGHT + 3.0

ARRAY_X = 8.0
CENTRE = 115.0
LEFT_TAP_Y = 20.0
ARRAY_Y = 70.0
COLUMN_X = [ARRAY_X + DUMMY_WIDTH + DUMMY_GAP, ARRAY_X + DUMMY_WIDTH + DUMMY_GAP + UNIT_WIDTH + UNIT_GAP]
DUMMY_X = [ARRAY_X, COLUMN_X[1] + UNIT_WIDTH + DUMMY_GAP]
ARRAY_RIGHT = DUMMY_X[1] + DUMMY_WIDTH

IREP_SPINE = (ARRAY_X - 1.6, ARRAY_X - 0.6)
IREF_SPINE = (ARRAY_RIGHT + 0.6, ARRAY_RIGHT + 1.6)

units = []
row_y = []
for row, kinds in enumerate(ROWS):
    pair, upper = divmod(row, 2)
    y = ARRAY_Y + pair * PAIR_PITCH + upper * (ROW_HEIGHT + 1.0)
    row_y.append(y)
    for column, kind in enumerate(kinds):
        finger = FINGER_WIDTH[kind]
        # the shorter a fingers keep their gate ends on the bar
        lift = 0 if upper else ROW_HEIGHT - finger
        unit = block.mos("pmos", COLUMN_X[column], y + lift, UNIT_FINGERS * finger, 1.0, UNIT_FINGERS)
        units.append((kind, upper, y, unit))
    # dummies on vdd, in one piece of metal1 over both rows of a pair
    for x in DUMMY_X:
        dummy = block.mos("pmos", x, y, 2 * ROW_HEIGHT, 1.0, 2)
        if not upper:
            dummy.short(y - 0.55, y + 2 * ROW_HEIGHT + 1.55)

# sources to the ntaps, drains to iref or irep
IREP_TRACK = (0.35, 2.15)
for kind, upper, y, unit in units:
    outer = y - 0.55 if not upper else y + ROW_HEIGHT + 0.55
    inner = unit.top + 0.4 if not upper else unit.y - 0.4
    for index in range(unit.ng + 1):
        if index % 2 == 0:
            unit.extend(index, outer)
        elif kind == "a":
            unit.extend(index, inner)
        else:
            unit.tap(index, unit.y + IREP_TRACK[0], unit.y + IREP_TRACK[1])
for y in row_y:
    block.rect("Metal2", IREP_SPINE[0], y + IREP_TRACK[0], COLUMN_X[1] + UNIT_WIDTH, y + IREP_TRACK[1])
block.rect("Metal2", IREP_SPINE[0], row_y[0] + IREP_TRACK[0], IREP_SPINE[1], row_y[-1] + IREP_TRACK[1])

# gate bars between the rows of a pair, on iref or on the dummies' vdd
for pair in range(2):
    low = ARRAY_Y + pair * PAIR_PITCH + ROW_HEIGHT
    right = COLUMN_X[1] + UNIT_WIDTH
    for x1, x2 in [(COLUMN_X[0] + 0.34, right - 0.34)] + [(x + 0.34, x + DUMMY_WIDTH - 0.34) for x in DUMMY_X]:
        block.rect("GatPoly", x1, low + 0.07, x2, low + 0.93)
        block.cuts("Cont", x1 + 0.02, low + 0.18, x2 - 0.02, low + 0.82)
    block.cuts("Via1", right - 2.0, low + 0.18, right + 0.4, low + 0.82)
    block.rect("Metal2", right - 2.0, low + 0.18, IREF_SPINE[1], low + 0.82)
bars_y = (ARRAY_Y + ROW_HEIGHT + 0.18, ARRAY_Y + PAIR_PITCH + ROW_HEIGHT + 0.82)
block.rect("Metal2", IREF_SPINE[0], bars_y[0], IREF_SPINE[1], bars_y[1])

# ntaps and well
for number in range(3):
    y = ARRAY_Y - 1.5 + number * PAIR_PITCH
    block.tie("ntap1", ARRAY_X, y, ARRAY_RIGHT - ARRAY_X, 1.0)
block.rect("NWell", ARRAY_X - 0.5, ARRAY_Y - 2.0, ARRAY_RIGHT + 0.5, ARRAY_Y + 2 * PAIR_PITCH)

# bias resistor up the left edge
BIAS_R = (1.0, 1.0)
block.place("rppd", *BIAS_R, w="0.5u", l="80u", b=0)
NBIAS_X = (2.6, 3.2)
NBIAS_LINE = (68.0, 68.4)
EN_B_X = (4.1, 4.75)
foot = (BIAS_R[1] - 0.43, BIAS_R[1] - 0.13)
head = (BIAS_R[1] + 80.13, BIAS_R[1] + 80.43)
block.rect("Metal1", NBIAS_X[0], foot[0] - 0.05, NBIAS_X[1], foot[1] + 0.05)
block.stack(VIAS, NBIAS_X[0], foot[0] - 0.05, NBIAS_X[1], foot[1] + 0.05)
block.rect("Metal3", NBIAS_X[0], foot[0] - 0.05, NBIAS_X[1], NBIAS_LINE[1])

# nbias switch and its tap
bias_off = block.mos("nmos", 5.0, 3.0, 0.5, 0.13)
bias_off.extend(0, foot[1])
block.rect("Metal1", BIAS_R[0] + 0.02, foot[0], bias_off.strip(0)[1], foot[1])
block.place("ptap1", 6.2, 1.4, w="1u", l="2.6u")
block.rect("Metal1", bias_off.strip(1)[0], 2.4, 6.5, 2.7)
bias_off.extend(1, 2.4)
pad = bias_off.gate_pad("top", 4.45)
block.rect("Metal1", pad[0], pad[1], pad[2], pad[1] + 0.65)
block.cuts("Via1", pad[0], pad[1] + 0.15, pad[2], pad[1] + 0.65, enclosure=(0.035, 0.05))
block.rect("Metal2", EN_B_X[0], pad[1] + 0.1, EN_B_X[1], 79.6)
block.rect("Metal1", 6.3, 3.8, 6.9, LEFT_TAP_Y + 0.5)

# bias switch in the array's well
bias_switch = block.mos("pmos", 4.8, 80.0, 2.0, 0.13)
block.rect("Metal1", BIAS_R[0] + 0.02, head[0], bias_switch.strip(0)[1], head[1])
block.rect("Metal1", bias_switch.strip(1)[0], 80.2, ARRAY_X + 0.5, 80.6)
pad = bias_switch.gate_pad("bottom", 4.6)
block.rect("Metal1", pad[0], pad[1] - 0.35, pad[2], pad[3])
block.cuts("Via1", pad[0], pad[1] - 0.35, pad[2], pad[3] - 0.1, enclosure=(0.035, 0.05))
block.rect("NWell", 3.8, 79.0, ARRAY_X, 83.0)

# level divider and sense resistor
DIVIDER_X = [9.0, 11.0, 13.0]
LOWER_Y, UPPER_Y = 26.3, 46.5
for x in DIVIDER_X:
    block.place("rppd", x, LOWER_Y, w="1u", l="19u", b=0)
block.place("rppd", DIVIDER_X[0], UPPER_Y, w="1u", l="19u", b=0)
block.place("rppd", DIVIDER_X[1], UPPER_Y, w="2u", l="7.7u", b=0)
lower_top = (LOWER_Y + 19.13, LOWER_Y + 19.43)
lower_bottom = (LOWER_Y - 0.43, LOWER_Y - 0.13)
upper_bottom = (UPPER_Y - 0.43, UPPER_Y - 0.13)
LEVEL_X = (15.0, 15.5)
block.rect("Metal1", DIVIDER_X[0] + 0.02, lower_top[0], DIVIDER_X[0] + 0.98, upper_bottom[1])
block.rect("Metal1", DIVIDER_X[0] + 0.02, upper_bottom[0], LEVEL_X[1], upper_bottom[1])
block.rect("Metal1", DIVIDER_X[0] + 0.02, lower_bottom[0], DIVIDER_X[1] + 0.98, lower_bottom[1])
block.rect("Metal1", DIVIDER_X[1] + 0.02, lower_top[0], DIVIDER_X[2] + 0.98, lower_top[1])
block.rect("Metal1", DIVIDER_X[0] + 0.02, UPPER_Y + 19.13, DIVIDER_X[0] + 0.98, ARRAY_Y - 1.4)
sense_top = UPPER_Y + 7.83
block.cuts("Via1", DIVIDER_X[1] + 0.4, sense_top, DIVIDER_X[1] + 1.6, sense_top + 0.3)
block.rect("Metal2", IREP_SPINE[0], sense_top - 0.05, DIVIDER_X[1] + 1.6, sense_top + 0.35)
block.rect("Metal2", IREP_SPINE[0], sense_top - 0.05, IREP_SPINE[1], row_y[0] + IREP_TRACK[1])

# level and irep lines
LEVEL_LINE = (66.0, 66.6)
IREP_LINE = (67.0, 67.6)
block.cuts("Via1", LEVEL_X[0], upper_bottom[0], LEVEL_X[1], upper_bottom[1])
block.rect("Metal2", LEVEL_X[0], upper_bottom[0], LEVEL_X[1], LEVEL_LINE[1])
block.cuts("Via2", LEVEL_X[0], LEVEL_LINE[0], LEVEL_X[1], LEVEL_LINE[1])
block.cuts("Via2", IREP_SPINE[0], IREP_LINE[0], IREP_SPINE[1], IREP_LINE[1])

# preamp loads, abba with dummies
LOAD_X = [18.0 + 2.0 * number for number in range(6)]
LOAD_Y = 27.5
for x in LOAD_X:
    block.place("rppd", x, LOAD_Y, w="1u", l="38u", b=0)
load_top = (LOAD_Y + 38.13, LOAD_Y + 38.43)
load_bottom = (LOAD_Y - 0.43, LOAD_Y - 0.13)
for x in LOAD_X[1:3]:
    block.rect("Metal1", x + 0.02, load_top[0], x + 0.98, ARRAY_Y - 1.4)
for x in (LOAD_X[0], LOAD_X[5]):
    block.rect("Metal1", x + 0.02, LEFT_TAP_Y + 0.3, x + 0.98, load_top[1])
block.rect("Metal1", LOAD_X[2] + 0.02, load_bottom[0], LOAD_X[3] + 0.98, load_bottom[1])
for x in (LOAD_X[1], LOAD_X[4]):
    block.cuts("Via1", x + 0.02, load_bottom[0], x + 0.98, load_bottom[1])
for x in (LOAD_X[3], LOAD_X[4]):
    block.cuts("Via1", x + 0.02, load_top[0], x + 0.98, load_top[1])
block.rect("Metal2", LOAD_X[1] + 0.02, load_bottom[0] - 0.05, LOAD_X[4] + 0.98, load_bottom[1] + 0.05)

# tail mirror and input quad
PRE_Y = 60.0
# tail takes the outer tracks so that pre_a and pre_b see the same neighbours
TAIL_TRACKS = [(PRE_Y + 0.25, PRE_Y + 1.15), (PRE_Y + 3.85, PRE_Y + 4.75)]
PRE_B_TRACK = (PRE_Y + 1.45, PRE_Y + 2.35)
PRE_A_TRACK = (PRE_Y + 2.65, PRE_Y + 3.55)
PRE_TAP_Y = PRE_Y - 1.5
mirror = [block.mos("nmos", 31.0 + 3.2 * number, PRE_Y, 5.0, 2.0) for number in range(3)]
quad = []
for number, kind in enumerate("abba"):
    quad.append((kind, block.mos("nmos", 42.0 + 15.58 * number, PRE_Y, 30.0, 2.0, 6)))

for kind, device in quad:
    for index in range(7):
        if index % 2 == 0:
            for track in TAIL_TRACKS:
                device.tap(index, *track)
        else:
            device.tap(index, *(PRE_A_TRACK if kind == "a" else PRE_B_TRACK))
for track in TAIL_TRACKS:
    block.rect("Metal2", mirror[0].x, track[0], quad[-1][1].right, track[1])

# equal track lengths for pre_a and pre_b
PRE_B_END = CENTRE + 6.3
block.rect("Metal2", LOAD_X[3] + 0.02, PRE_B_TRACK[0], PRE_B_END, PRE_B_TRACK[1])
block.rect("Metal2", LOAD_X[4] + 0.02, PRE_A_TRACK[0], PRE_B_END + LOAD_X[4] - LOAD_X[3], PRE_A_TRACK[1])
block.rect("Metal2", LOAD_X[3] + 0.02, PRE_B_TRACK[0], LOAD_X[3] + 0.98, load_top[1] + 0.05)
block.rect("Metal2", LOAD_X[4] + 0.02, PRE_A_TRACK[0], LOAD_X[4] + 0.98, load_top[1] + 0.05)

# tail mirror
for device in mirror:
    device.extend(0, PRE_TAP_Y + 0.6)
mirror[0].tap(1, *TAIL_TRACKS[0])
mirror[2].tap(1, *TAIL_TRACKS[0])
mirror[1].extend(1, PRE_Y + 5.4)
x1 = mirror[0].gate_bar("top")[0]
x2 = mirror[2].gate_bar("top")[2]
mirror[1].gate_bar("top")
block.rect("Metal1", x1, PRE_Y + 5.18, x2, PRE_Y + 5.42)
nbias_x = mirror[1].centre(1) - 0.8
block.rect("Metal1", nbias_x - 0.2, PRE_Y + 5.18, nbias_x + 0.2, PRE_Y + 5.95)
block.cuts("Via1", nbias_x - 0.2, PRE_Y + 5.5, nbias_x + 0.2, PRE_Y + 5.95)
block.rect("Metal2", nbias_x - 0.2, PRE_Y + 5.5, nbias_x + 0.2, NBIAS_LINE[1])
block.cuts("Via2", nbias_x - 0.2, NBIAS_LINE[0], nbias_x + 0.2, NBIAS_LINE[1])
block.rect("Metal3", NBIAS_X[0], NBIAS_LINE[0], nbias_x + 0.2, NBIAS_LINE[1])

# input gates
bars = [device.gate_bar("top") for kind, device in quad]
block.rect("Metal1", bars[1][2] - 0.1, bars[1][1], bars[2][0] + 0.1, bars[1][3])
level_x = (quad[1][1].right + quad[2][1].x) / 2
block.rect("Metal1", level_x - 0.25, PRE_Y + 5.18, level_x + 0.25, LEVEL_LINE[1])
block.stack(VIAS, level_x - 0.25, LEVEL_LINE[0], level_x + 0.25, LEVEL_LINE[1])
block.rect("Metal3", LEVEL_X[0], LEVEL_LINE[0], level_x + 0.25, LEVEL_LINE[1])
for kind, device in (quad[0], quad[3]):
    x = (device.x + device.right) / 2
    block.rect("Metal1", x - 0.25, PRE_Y + 5.18, x + 0.25, IREP_LINE[1])
    block.stack(VIAS, x - 0.25, IREP_LINE[0], x + 0.25, IREP_LINE[1])
block.rect("Metal3", IREP_SPINE[0], IREP_LINE[0], (quad[3][1].x + quad[3][1].right) / 2 + 0.25, IREP_LINE[1])

# kickback caps on en_b
KICK_Y = 51.0
EN_B_TRACK = (KICK_Y + 0.5, KICK_Y + 4.5)
kicks = [block.mos("nmos", 42.0 + 22.06 * number, KICK_Y, 10.0, 10.0, 2) for number in range(2)]
for device, track in zip(kicks, (PRE_A_TRACK, PRE_B_TRACK)):
    for index in range(3):
        device.tap(index, *EN_B_TRACK)
    device.gate_bar("top")
    x = (device.x + device.right) / 2
    block.rect("Metal1", x - 0.25, device.top + 0.18, x + 0.25, device.top + 0.9)
    block.stack(VIAS, x - 0.25, device.top + 0.4, x + 0.25, device.top + 0.9)
    block.rect("Metal3", x - 0.25, device.top + 0.4, x + 0.25, track[1])
    block.cuts("Via2", x - 0.25, track[0], x + 0.25, track[1])
block.rect("Metal2", kicks[0].x - 0.8, EN_B_TRACK[0], kicks[1].right, EN_B_TRACK[1])

# strongarm latch
IN_Y, CROSS_Y, PMOS_Y = 52.0, 47.4, 42.1
XA_TRACK = (IN_Y + 0.3, IN_Y + 1.5)
LTAIL_TRACK = (IN_Y + 3.5, IN_Y + 4.7)
inputs = [block.mos("nmos", CENTRE - 10.04, IN_Y, 30.0, 1.0, 6), block.mos("nmos", CENTRE + 1.46, IN_Y, 30.0, 1.0, 6)]
switch = block.mos("nmos", CENTRE - 0.66, IN_Y + 3.0, 4.0, 0.13, 2)
cross = [block.mos("nmos", CENTRE - 5.0, CROSS_Y, 8.0, 1.0, 2), block.mos("nmos", CENTRE + 1.94, CROSS_Y, 8.0, 1.0, 2)]
latch_loads = [block.mos("pmos", CENTRE - 4.0, PMOS_Y, 4.0, 0.5), block.mos("pmos", CENTRE + 2.82, PMOS_Y, 4.0, 0.5)]
RESET_X = (CENTRE - 9.8, CENTRE - 5.7, CENTRE + 4.89, CENTRE + 8.99)
resets = [block.mos("pmos", x, PMOS_Y + 3.0, 1.0, 0.13) for x in RESET_X]
LATCH_TAP_Y = 40.6

for device in inputs:
    for index in range(7):
        device.tap(index, *(LTAIL_TRACK if index % 2 == 0 else XA_TRACK))
    block.rect("Metal2", device.x, XA_TRACK[0], device.right, XA_TRACK[1])
block.rect("Metal2", inputs[0].x, LTAIL_TRACK[0], inputs[1].right, LTAIL_TRACK[1])
switch.tap(1, *LTAIL_TRACK)
for index in (0, 2):
    switch.extend(index, PRE_TAP_Y + 0.6)

# latch inputs from the preamp
for device, track in zip(inputs, (PRE_A_TRACK, PRE_B_TRACK)):
    device.gate_bar("top")
    x = device.centre(3)
    block.rect("Metal1", x - 0.25, device.top + 0.18, x + 0.25, device.top + 0.95)
    block.stack(VIAS, x - 0.25, device.top + 0.45, x + 0.25, device.top + 0.95)
    block.rect("Metal3", x - 0.25, device.top + 0.45, x + 0.25, track[1])
    block.cuts("Via2", x - 0.25, track[0], x + 0.25, track[1])

# cross-coupled nmos
for number, device in enumerate(cross):
    for index in (0, 2):
        device.tap(index, CROSS_Y + 2.5, CROSS_Y + 3.7)
    device.tap(1, CROSS_Y + 0.2, CROSS_Y + 1.4)
    block.rect("Metal2", device.x, CROSS_Y + 2.5, device.right, XA_TRACK[1])

# pmos loads on the cross pair's gates
output_x = []
junctions = []
for number, (device, load) in enumerate(zip(cross, latch_loads)):
    upper = device.gate_bar("bottom")
    lower = load.gate_bar("top")
    drain, source = (0, 1) if number == 0 else (1, 0)
    load.extend(source, LATCH_TAP_Y + 0.9)
    load.tap(drain, PMOS_Y + 0.5, PMOS_Y + 3.5)
    x1 = min(load.centre(drain), device.centre(1)) - 0.13
    x2 = max(load.centre(drain), device.centre(1)) + 0.13
    output_x.append((x1, x2))
    if number == 0:
        junctions.append((lower[0], upper[2]))
    else:
        junctions.append((upper[0], lower[2]))
    block.rect("Metal1", junctions[-1][0], lower[1], junctions[-1][1], upper[3])
JUNCTION = (PMOS_Y + 4.18, CROSS_Y - 0.18)

# the outputs cross in metal3 on either side of the clk line, so that both couple to clk alike
CLK_LINE = (CROSS_Y - 0.8, CROSS_Y - 0.2)
OUT_A_LINE = (CLK_LINE[1] + 0.8, CLK_LINE[1] + 1.4)
OUT_B_LINE = (CLK_LINE[0] - 1.4, CLK_LINE[0] - 0.8)
drop_a = (junctions[1][0] + 0.1, junctions[1][0] + 0.5)
rise_b = (junctions[0][1] - 0.5, junctions[0][1] - 0.1)
for (x1, x2), (lead, line) in zip(output_x, ((drop_a, OUT_A_LINE), (rise_b, OUT_B_LINE))):
    block.cuts("Via2", x1, line[0], x2, line[1])
    block.rect("Metal3", min(x1, lead[0]), line[0], max(x2, lead[1]), line[1])
    block.cuts("Via2", lead[0], line[0], lead[1], line[1])
    block.rect("Metal2", lead[0], min(line[0], JUNCTION[0] + 0.1), lead[1], max(line[1], JUNCTION[0] + 0.6))
    block.cuts("Via1", lead[0], JUNCTION[0] + 0.1, lead[1], JUNCTION[0] + 0.6)
block.rect("Metal2", rise_b[0], OUT_B_LINE[0], rise_b[1], CLK_LINE[0] + CLK_LINE[1] - JUNCTION[0] - 0.1)

# resets and clk line
pads = [CENTRE - 8.65, CENTRE - 6.15, CENTRE + 6.15, CENTRE + 8.65]
drains = [0, 1, 0, 1]
for device, pad, drain in zip(resets, pads, drains):
    device.extend(1 - drain, LATCH_TAP_Y + 0.9)
    device.tap(drain, PMOS_Y + 3.1, PMOS_Y + 3.9)
    box = device.gate_pad("top", pad)
    block.rect("Metal1", pad - 0.2, box[1], pad + 0.2, CLK_LINE[1])
    block.stack(VIAS, pad - 0.2, CLK_LINE[0], pad + 0.2, CLK_LINE[1])
block.rect("Metal3", pads[0] - 0.2, CLK_LINE[0], pads[-1] + 0.2, CLK_LINE[1])
for centre, target in zip((resets[1].centre(1), resets[2].centre(0)), output_x):
    block.rect("Metal2", min(centre - 0.13, target[0]), PMOS_Y + 3.1, max(centre + 0.13, target[1]), PMOS_Y + 3.5)
for centre in (resets[0].centre(0), resets[3].centre(1)):
    block.rect("Metal2", centre - 0.25, PMOS_Y + 3.1, centre + 0.25, XA_TRACK[1])

# clock to the switch
switch_bar = switch.gate_bar("bottom")
block.rect("Metal1", CENTRE - 0.2, IN_Y + 2.0, CENTRE + 0.2, switch_bar[3])
block.cuts("Via1", CENTRE - 0.2, IN_Y + 2.0, CENTRE + 0.2, IN_Y + 2.5)
block.rect("Metal2", CENTRE - 0.2, CLK_LINE[0], CENTRE + 0.2, IN_Y + 2.5)
block.cuts("Via2", CENTRE - 0.2, CLK_LINE[0], CENTRE + 0.2, CLK_LINE[1])

block.tie("ntap1", CENTRE - 10.5, LATCH_TAP_Y, 21.0, 1.0)
block.rect("NWell", CENTRE - 11.0, 35.3, CENTRE + 11.0, JUNCTION[0] + 0.4)

# logic row
LOGIC_TAP_Y = 31.0
NMOS_Y, PMOS_TOP = 32.6, 40.0
INPUT_Y = (35.0, 35.36)
A_INPUT_Y = (35.6, 35.96)


def input_pad(device, finger, side, band):
    left, right = device.gate(finger)
    x = left - 0.22 if side == "left" else right + 0.22
    y = (band[0] + band[1]) / 2
    block.rect("GatPoly", min(left, x - 0.15), y - 0.15, max(right, x + 0.15), y + 0.15)
    block.contact(x, y)
    return block.rect("Metal1", x - 0.13, band[0], x + 0.13, band[1])


def column(lower, upper, finger):
    left, right = lower.gate(finger)
    block.rect("GatPoly", left, lower.top, right, upper.y)


def inverter(x, wn, wp, mirrored=False):
    n = block.mos("nmos", x, NMOS_Y, wn, 0.13)
    p = block.mos("pmos", x, PMOS_TOP - wp, wp, 0.13)
    column(n, p, 0)
    source, drain = (1, 0) if mirrored else (0, 1)
    n.extend(source, LOGIC_TAP_Y + 0.6)
    p.extend(source, LATCH_TAP_Y + 0.2)
    block.rect("Metal1", n.strip(drain)[0], n.top, n.strip(drain)[1], p.y)
    pad = input_pad(n, 0, "right" if mirrored else "left", INPUT_Y)
    return pad, n.centre(drain)


def nand(x):
    n = block.mos("nmos", x, NMOS_Y, 2.0, 0.13, 2)
    p = block.mos("pmos", x, PMOS_TOP - 1.0, 2.0, 0.13, 2)
    for finger in (0, 1):
        column(n, p, finger)
    n.extend(0, LOGIC_TAP_Y + 0.6)
    for index in (0, 2):
        p.extend(index, LATCH_TAP_Y + 0.2)
    n.extend(2, INPUT_Y[1])
    p.extend(1, INPUT_Y[0])
    block.rect("Metal1", n.strip(1)[0], INPUT_Y[0], n.strip(2)[1], INPUT_Y[1])
    b = input_pad(n, 0, "left", INPUT_Y)
    a = input_pad(n, 1, "right", A_INPUT_Y)
    return a, b, n.centre(1)


def abut(output, pad):
    block.rect("Metal1", output - 0.08, INPUT_Y[0], pad.right, INPUT_Y[1])


# the buffers sit under the latch outputs and the clock driver on the centre line, since half a femtofarad
# more clk coupling on out_a than on out_b moved the trip point by 0.5 % in the extracted bench
input_a = sum(output_x[0]) / 2
enable_in, enable_out = inverter(104.6, 0.5, 1.0)
strobe_a, strobe_b, strobe_out = nand(106.3)
buffer_a1, da = inverter(input_a - 0.12, 1.0, 2.0)
buffer_a2, sa = inverter(input_a + 1.28, 0.5, 1.0)
abut(da, buffer_a2)
clock_in, clock_out = inverter(CENTRE - 0.66, 2.0, 4.0)
buffer_b2, sb = inverter(2 * CENTRE - input_a - 2.09, 0.5, 1.0, mirrored=True)
buffer_b1, db = inverter(2 * CENTRE - input_a - 0.69, 1.0, 2.0, mirrored=True)
block.rect("Metal1", buffer_b2.left, INPUT_Y[0], db + 0.08, INPUT_Y[1])
hold_a, hold_b, q = nand(120.5)
set_a, set_b, qb = nand(122.5)
abut(q, set_b)
out_in, out_x = inverter(124.5, 1.0, 2.0)
abut(qb, out_in)
block.rect("pSD", 104.42, PMOS_TOP - 4.3, 125.49, PMOS_TOP + 0.3)

# outputs down, clock up
for (x1, x2), pad in zip(output_x, (buffer_a1, buffer_b1)):
    block.via_column(pad.center().x, *INPUT_Y)
    block.rect("Metal2", x1, INPUT_Y[0], x2, CROSS_Y + 1.4)
block.via_column(clock_out, 37.0, 37.6)
block.rect("Metal2", CENTRE - 0.2, 37.0, CENTRE + 0.2, CLK_LINE[1])

# cal_en, strobe, en_b and cmp
CAL_EN_LINE = (29.6, 30.0)
for pad in (enable_in, strobe_b):
    block.via_column(pad.center().x, *INPUT_Y)
block.rect("Metal2", enable_in.left, CAL_EN_LINE[0], enable_in.right, INPUT_Y[1])
block.rect("Metal2", enable_in.left, INPUT_Y[0], strobe_b.right, INPUT_Y[1])
block.via_column(strobe_a.center().x, *A_INPUT_Y)
block.rect("Metal2", strobe_a.left, A_INPUT_Y[0], strobe_a.right, A_INPUT_Y[1] + 0.4)

EN_B_X2 = (102.8, 103.4)
block.via_column(enable_out, 36.3, 36.9)
block.rect("Metal2", EN_B_X2[0], 36.3, enable_out + 0.13, 36.9)
block.cuts("Via2", EN_B_X2[0], 36.3, EN_B_X2[1], 36.9)
block.rect("Metal3", EN_B_X2[0], 36.3, EN_B_X2[1], KICK_Y + 2.4)
block.rect("Metal3", kicks[1].right - 0.6, KICK_Y + 1.8, EN_B_X2[1], KICK_Y + 2.4)
block.cuts("Via2", kicks[1].right - 0.6, KICK_Y + 1.8, kicks[1].right, KICK_Y + 2.4)

block.via_column(out_x, 36.4, 37.0)

# other logic nets under the row
LINES = [(32.0, 32.4), (32.8, 33.2), (33.6, 34.0)]
LOW_PIN = (34.0, 34.6)


def net(line, pins):
    xs = [x for x, pin in pins]
    block.rect("Metal3", min(xs) - 0.13, line[0], max(xs) + 0.13, line[1])
    for x, pin in pins:
        block.via_column(x, *pin)
        block.rect("Metal2", x - 0.13, line[0], x + 0.13, pin[1])
        block.via_column(x, *line, cut="Via2")


net(LINES[0], [(strobe_out + 0.51, LOW_PIN), (clock_in.center().x, INPUT_Y)])
net(LINES[1], [(sa, LOW_PIN), (hold_a.center().x, A_INPUT_Y)])
net(LINES[0], [(sb, LOW_PIN), (set_a.center().x, A_INPUT_Y)])
net(LINES[2], [(hold_b.center().x, INPUT_Y), (qb, (36.3, 36.9))])
block.tie("ptap1", CENTRE - 11.0, LOGIC_TAP_Y, 24.4, 0.8)

# level switch
level_switch = block.mos("nmos", DIVIDER_X[2], 22.6, 2.0, 0.13)
level_switch.extend(0, LEFT_TAP_Y + 0.6)
level_switch.extend(1, lower_bottom[1])
pad = level_switch.gate_pad("bottom", DIVIDER_X[2] + 1.3)
block.rect("Metal1", pad[0], pad[1] - 0.4, pad[2], pad[3])
block.cuts("Via1", pad[0], pad[1] - 0.4, pad[2], pad[3] - 0.1, enclosure=(0.035, 0.05))
block.rect("Metal2", pad[0], pad[1] - 0.4, pad[2], CAL_EN_LINE[1])
block.rect("Metal2", pad[0], CAL_EN_LINE[0], enable_in.right, CAL_EN_LINE[1])

# en_b to the bias switches
EN_B_LINE = (54.8, 55.4)
block.cuts("Via2", EN_B_X[0], EN_B_LINE[0], EN_B_X[1], EN_B_LINE[1])
block.rect("Metal3", EN_B_X[0], EN_B_LINE[0], kicks[0].x - 0.2, EN_B_LINE[1])
block.cuts("Via2", kicks[0].x - 0.8, EN_B_LINE[0], kicks[0].x - 0.2, EN_B_LINE[1])

# substrate taps
RIGHT_EDGE = CENTRE + 13.4
block.tie("ptap1", mirror[0].x - 0.5, PRE_TAP_Y, RIGHT_EDGE - mirror[0].x + 0.5, 0.8)
block.tie("ptap1", 6.0, LEFT_TAP_Y, mirror[0].x - 0.2 - 6.0, 0.8)
block.rect("Metal1", mirror[0].x - 1.2, LEFT_TAP_Y + 0.1, mirror[0].x - 0.2, PRE_TAP_Y + 0.7)
block.rect("Metal1", RIGHT_EDGE - 0.9, LOGIC_TAP_Y + 0.1, RIGHT_EDGE - 0.3, PRE_TAP_Y + 0.7)

# vdd to the latch
VDD_X = (CENTRE + 11.2, CENTRE + 11.8)
block.rect("Metal1", CENTRE + 10.0, LATCH_TAP_Y + 0.15, VDD_X[1], LATCH_TAP_Y + 0.85)
block.stack(VIAS, VDD_X[0], LATCH_TAP_Y + 0.15, VDD_X[1], LATCH_TAP_Y + 0.85)
block.stack(VIAS, ARRAY_RIGHT - 1.5, ARRAY_Y - 1.35, ARRAY_RIGHT - 0.8, ARRAY_Y - 0.65)
block.rect("Metal3", VDD_X[0], LATCH_TAP_Y + 0.15, VDD_X[1], ARRAY_Y - 0.65)
block.rect("Metal3", ARRAY_RIGHT - 1.5, ARRAY_Y - 1.35, VDD_X[1], ARRAY_Y - 0.65)

# ports
block.label("Metal2", "iref", IREF_SPINE[0], ARRAY_Y + PAIR_PITCH - 1.0, IREF_SPINE[1], ARRAY_Y + PAIR_PITCH)
block.label("Metal2", "irep", IREP_SPINE[0], ARRAY_Y + PAIR_PITCH - 1.0, IREP_SPINE[1], ARRAY_Y + PAIR_PITCH)
block.label("Metal2", "cal_en", 60.0, CAL_EN_LINE[0], 61.0, CAL_EN_LINE[1])
block.label("Metal2", "strobe", strobe_a.left, A_INPUT_Y[1], strobe_a.right, A_INPUT_Y[1] + 0.4)
block.label("Metal2", "cmp", out_x - 0.13, 36.4, out_x + 0.13, 37.0)
block.label("Metal3", "vdd", VDD_X[0], 50.0, VDD_X[1], 51.0)
block.label("Metal1", "vss", 60.0, PRE_TAP_Y + 0.15, 61.0, PRE_TAP_Y + 0.65)

block.write()

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import Block, spaced

M1 = (2.0, 0.25)
M2 = (6.4, 0.13)
SWITCH = (96.0, 0.13, 12)
RSIL = {"w": "10u", "l": "0.5u"}

# one row of separate devices, m1 (a) and m2 (b) as abbaabba between dummies
ROW = ["dummy", "a", "b", "b", "a", "a", "b", "b", "a", "dummy"]
WIDTH = {"a": 0.93, "b": 0.81, "dummy": 0.93}
GAP = 0.42

# nets on the left and right strip of each finger
NETS = {
    1: ("sr", "dr"), 2: ("dr", "dc"), 3: ("dc", "dr"), 4: ("dr", "sr"),
    5: ("sr", "dr"), 6: ("dr", "dc"), 7: ("dc", "dr"), 8: ("dr", "sr"),
}

M2_TOP = 6.4
M1_BOTTOM, M1_TOP = 2.2, 4.2
VG1_TRACK = (4.40, 4.70)
DR_TRACK = (5.00, 5.40)
DC_TRACK = (5.70, 6.20)
VG2_TRACK = (-0.52, -0.22)

# wide metal1 keeps 0.25 um from the strips it runs beside
WIDE_SPACE = 0.25

RSIL_Y = -1.66
RSIL_BAR = (0.02, 9.98)
TAP_Y = (-3.66, -2.86)
SWITCH_X, SWITCH_Y = 2.0, 8.0
NTAP_X = SWITCH_X + 6.42 + 1.2

block = Block("replica")

# fingers and dummies
left = spaced([WIDTH[kind] for kind in ROW], gap=GAP)
row_right = left[-1] + WIDTH["dummy"]
fingers = [block.mos("nmos", x, 0.0, *M2) if kind == "b" else block.mos("nmos", x, M1_BOTTOM, *M1)
           for x, kind in zip(left, ROW)]


def strip(index, side):
    return fingers[index].strip(side)


def gate(index):
    return fingers[index].middle(0)


# gates: m1 and dummies above the m1 band, m2 below the row
for index, kind in enumerate(ROW):
    xc = gate(index)
    if kind == "b":
        fingers[index].gate_head(0, VG2_TRACK[0], -0.16, -0.37)
        block.cuts("Via1", xc - 0.15, VG2_TRACK[0], xc + 0.15, VG2_TRACK[1], enclosure=(0.055, 0.055))
    else:
        fingers[index].gate_head(0, M1_TOP + 0.16, VG1_TRACK[1], 4.55)
    if kind == "a":
        block.cuts("Via1", xc - 0.15, VG1_TRACK[0], xc + 0.15, VG1_TRACK[1], enclosure=(0.055, 0.055))
block.rect("Metal2", gate(1) - 0.15, VG1_TRACK[0], gate(8) + 0.15, VG1_TRACK[1])
block.rect("Metal2", gate(2) - 0.15, VG2_TRACK[0], gate(7) + 0.15, VG2_TRACK[1])

# dummies: gate, source and drain in one piece of vss metal down to the tap
for index in (0, len(ROW) - 1):
    fingers[index].short(TAP_Y[0] + 0.2, VG1_TRACK[1])

# junctions between neighbouring fingers
dr_span = []
dc_span = []
for index in range(1, 8):
    net = NETS[index][1]
    x1, x2 = strip(index, 1)[0], strip(index + 1, 0)[1]
    pair = ROW[index] + ROW[index + 1]
    if pair == "bb":
        block.rect("Metal1", x1, 0.0, x2, M2_TOP)
    else:
        block.rect("Metal1", x1, M1_BOTTOM, x2, M1_TOP)
    if net == "dr":
        # dr rises to its track beside the m1 finger, clear of that finger's gate pad
        if pair == "ab":
            x1 = left[index] + WIDTH["a"] - 0.07
        else:
            x2 = left[index + 1] + 0.07
        block.rect("Metal1", x1, M1_BOTTOM, x2, M2_TOP)
        block.cuts("Via1", x1, DR_TRACK[0], x2, DR_TRACK[1])
        dr_span += [x1, x2]
    elif net == "dc":
        block.cuts("Via1", x1, DC_TRACK[0], x2, DC_TRACK[1])
        dc_span += [x1, x2]
    else:
        sr_junction = (x1, x2)
block.rect("Metal2", min(dr_span), DR_TRACK[0], max(dr_span), DR_TRACK[1])
block.rect("Metal2", min(dc_span), DC_TRACK[0], max(dc_span), DC_TRACK[1])

# source resistor under the row, its upper bar on sr and its lower bar on vss
rsil_x = left[1] - 0.05
block.place("rsil", rsil_x, RSIL_Y, **RSIL)
sr_bar = (RSIL_Y + 0.57, RSIL_Y + 0.83)
vss_bar = (RSIL_Y - 0.33, RSIL_Y - 0.07)

# sr in metal1 only, a plate on the bar and three wide legs up to the sources
# keep vias out of this path: two Via1 under a metal2 leg doubled the source resistance of the middle fingers
below_band = M1_BOTTOM - WIDE_SPACE
block.rect("Metal1", rsil_x, sr_bar[0], rsil_x + 10.0, VG2_TRACK[0] - 0.22)
block.rect("Metal1", left[0] + 0.86 + WIDE_SPACE, sr_bar[0], strip(1, 0)[1], M1_TOP)
block.rect("Metal1", left[0] + 0.86 + WIDE_SPACE, sr_bar[0], strip(2, 0)[0] - WIDE_SPACE, below_band)
block.rect("Metal1", strip(8, 1)[0], sr_bar[0], left[9] + 0.07 - WIDE_SPACE, M1_TOP)
block.rect("Metal1", strip(7, 1)[1] + WIDE_SPACE, sr_bar[0], left[9] + 0.07 - WIDE_SPACE, below_band)
block.rect("Metal1", sr_junction[0], sr_bar[0], sr_junction[1], M1_TOP)
block.rect("Metal1", strip(3, 1)[1] + WIDE_SPACE, sr_bar[0], strip(6, 0)[0] - WIDE_SPACE, below_band)

# substrate tap along the bottom, the whole row within 20 um of it
block.tie("ptap1", 0.0, TAP_Y[0], row_right, TAP_Y[1] - TAP_Y[0])
block.rect("Metal1", rsil_x + RSIL_BAR[0], TAP_Y[0] + 0.2, rsil_x + RSIL_BAR[1], vss_bar[1])

# enable switch above the row, drain on irep and source on dc
switch = block.mos("pmos", SWITCH_X, SWITCH_Y, *SWITCH)
en_n = switch.gate_contacts()

dc_bar = (SWITCH_Y + 0.6, SWITCH_Y + 3.4)
irep_bar = (SWITCH_Y + 4.6, SWITCH_Y + 7.4)
for index in range(13):
    switch.tap(index, *(dc_bar if index % 2 == 0 else irep_bar))
block.rect("Metal2", SWITCH_X, dc_bar[0], SWITCH_X + 6.42, dc_bar[1])
block.rect("Metal2", SWITCH_X, irep_bar[0], SWITCH_X + 6.42, irep_bar[1])
block.rect("Metal2", SWITCH_X + 1.0, DC_TRACK[0], SWITCH_X + 5.42, dc_bar[0] + 0.5)

# well tap for the switch's bulk
block.place("ntap1", NTAP_X, SWITCH_Y, w="1u", l="8u")
block.rect("NWell", SWITCH_X - 0.5, SWITCH_Y - 0.5, NTAP_X + 1.5, SWITCH_Y + 9.0)

# ports
block.label("Metal2", "irep", SWITCH_X + 2.7, irep_bar[0] + 1.0, SWITCH_X + 3.7, irep_bar[1] - 1.0)
block.label("Metal2", "vg1", gate(4), VG1_TRACK[0], gate(5), VG1_TRACK[1])
block.label("Metal2", "vg2", gate(3), VG2_TRACK[0], gate(6), VG2_TRACK[1])
block.label("Metal1", "en_n", switch.middle(0) + 2.5, en_n.bottom, switch.middle(0) + 3.5, en_n.top)
block.label("Metal1", "vdd", NTAP_X + 0.08, SWITCH_Y + 3.5, NTAP_X + 0.92, SWITCH_Y + 4.5)
block.label("Metal1", "vss", 5.0, TAP_Y[0] + 0.2, 7.0, TAP_Y[1] - 0.2)

block.write()

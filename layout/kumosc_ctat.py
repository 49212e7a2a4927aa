# kumosc_ctat: R3 strips at the bottom, the extractor in its own well, masters and follower on top
import sys

from kit import Sheet, finish, new_layout, pya

layout, top = new_layout("kumosc_ctat")
LAYERS = {
    "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "m1text": (8, 25), "m2text": (10, 25),
}
sheet = Sheet(layout, top, LAYERS)
layer = sheet.layer
rect, place, pcell = sheet.rect, sheet.place, sheet.pcell
via1, poly_contact = sheet.via1, sheet.poly_contact


def label(name, kind, x, y):
    top.shapes(layer[kind]).insert(pya.DText(name, x, y))


# R3: 25 strips in series with a dummy at each end, lying along x
# Each strip brings two 35 ohm end contacts, so the strips are shortened by the 6.5 um that the
# 24 extra pairs are worth, and the chain has the resistance of the one 2650 um device.
STRIPS = 25
STRIP_LENGTH = 105.74
STRIP_PITCH = 1.9
STRIP_X = 3.0
STRIP_Y = 3.0
left_head = (STRIP_X - 0.43, STRIP_X - 0.13)
right_head = (STRIP_X + STRIP_LENGTH + 0.13, STRIP_X + STRIP_LENGTH + 0.43)
LEFT_SPINE = (0.3, 1.1)
RIGHT_SPINE = (right_head[1] + 0.8, right_head[1] + 1.6)
strip = pcell("rppd", w="1u", l=f"{STRIP_LENGTH}u", b=0)
bottoms = [STRIP_Y + STRIP_PITCH * k for k in range(STRIPS + 2)]
for y in bottoms:
    place(strip, STRIP_X + STRIP_LENGTH, y, rotation=1)

# the chain runs from strip 1's right end (VSS) to strip 25's left end (VR)
for k in range(1, STRIPS):
    head = left_head if k % 2 else right_head
    rect("m1", head[0], bottoms[k] + 0.02, head[1], bottoms[k + 1] + 0.98)
for k in (0, 1, STRIPS + 1):
    rect("m1", right_head[0], bottoms[k] + 0.02, RIGHT_SPINE[0] + 0.1, bottoms[k] + 0.98)
for k in (0, STRIPS + 1):
    rect("m1", LEFT_SPINE[1] - 0.1, bottoms[k] + 0.02, left_head[1], bottoms[k] + 0.98)
vr_x = sum(left_head) / 2
vr_y = bottoms[STRIPS] + 0.5
via1(vr_x, vr_y)

# VSS rail with its substrate tie, and the spines up both sides
rail_right = RIGHT_SPINE[1] + 0.2
place(pcell("ptap1", w=f"{rail_right - 0.2:.2f}u", l="1u"), 0.2, 0.0)
rect("m1", 0.2, 0.05, rail_right, 0.95)
rect("m1", RIGHT_SPINE[0], 0.5, RIGHT_SPINE[1], bottoms[-1] + 0.98)

# MX3: two 100 um fingers along x in a well of its own on VX
# Shapes here are drawn in the PCell's own frame, fingers along y, and turned with it. The
# sources are the outer strips and the drain is the middle one.
EXTRACTOR_X = STRIP_X + (STRIP_LENGTH - 100) / 2
EXTRACTOR_Y = 57.0
turn = pya.DTrans(1, False, EXTRACTOR_X + 100, EXTRACTOR_Y)
place(pcell("pmosHV", w="200u", l="0.5u", ng=2), EXTRACTOR_X + 100, EXTRACTOR_Y, rotation=1)
TIE_OFFSET = 2.98
place(pcell("ntap1", w="1u", l="100u"), EXTRACTOR_X + 100, EXTRACTOR_Y + TIE_OFFSET, rotation=1)
rect("m1", 0.07, -0.6, TIE_OFFSET + 0.92, -0.3, turn)
for x in (0.07, 1.83):
    rect("m1", x, -0.6, x + 0.16, 0.1, turn)
rect("m1", TIE_OFFSET + 0.08, -0.6, TIE_OFFSET + 0.92, 0.1, turn)

# gates and drain to VSS at the far end, then to the left spine
rect("poly", 0.34, 100.1, 1.72, 100.62, turn)
rect("cont", 0.95, 100.32, 1.11, 100.48, turn)
rect("m1", 0.95, 99.9, 1.11, 100.6, turn)
rect("m1", 0.6, 100.4, 1.46, EXTRACTOR_X + 100 - LEFT_SPINE[0] - 0.1, turn)
rect("nwell", -0.62, -0.62, TIE_OFFSET + 1.62, 100.62, turn)
rect("tgo", -0.62, -0.62, TIE_OFFSET + 1.62, 100.62, turn)
vx_tie_y = EXTRACTOR_Y + TIE_OFFSET + 0.5

# master row: ten 2u/25u CTAT units between two dummies, then MX1 and MX2
# Units are turned so the source is at the bottom and the drain at the top, as in the mirror.
ROW_Y = 69.0
UNIT_PITCH = 3.2
TIE_LEFT = 8.9
UNIT_X = TIE_LEFT + 2.5
GATE_Y = ROW_Y + 20.0
VGC_Y = ROW_Y + 27.0
VX_Y = ROW_Y + 27.8


def turned_unit(x, width):
    place(pcell("pmosHV", w=f"{width}u", l="25u", ng=1), x + width, ROW_Y, rotation=1)


def gate_tab(x, width, y):
    rect("poly", x + width, y - 0.15, x + width + 0.37, y + 0.15)
    poly_contact(x + width + 0.22, y)


slots = ["dummy"] + ["unit"] * 10 + ["dummy"]
for index, kind in enumerate(slots):
    x = UNIT_X + index * UNIT_PITCH
    turned_unit(x, 2)
    rect("m1", x + 0.895, ROW_Y - 0.4, x + 1.105, ROW_Y + 0.23)
    if kind == "dummy":
        gate_tab(x, 2.0, ROW_Y + 1.0)
        rect("m1", x + 0.895, ROW_Y, x + 1.105, ROW_Y + 25.61)
        rect("m1", x + 1.105, ROW_Y + 0.82, x + 2.35, ROW_Y + 1.18)
        continue
    gate_tab(x, 2.0, GATE_Y)
    rect("m1", x + 2.09, GATE_Y, x + 2.35, ROW_Y + 25.61)
    rect("m1", x + 1.0, ROW_Y + 25.45, x + 2.35, ROW_Y + 25.61)
    rect("m1", x + 0.895, ROW_Y + 25.45, x + 1.105, VGC_Y)
    via1(x + 1.0, VGC_Y)

# MX1 (diode) and MX2 on IB_CTAT
MX1_X = UNIT_X + len(slots) * UNIT_PITCH + 0.4
MX2_X = MX1_X + 1.7
for x in (MX1_X, MX2_X):
    turned_unit(x, 0.5)
    rect("m1", x + 0.145, ROW_Y - 0.4, x + 0.355, ROW_Y + 0.23)
    gate_tab(x, 0.5, GATE_Y)
rect("m1", MX1_X + 0.59, GATE_Y - 0.18, MX2_X + 0.85, GATE_Y + 0.18)
rect("m1", MX1_X + 0.59, GATE_Y, MX1_X + 0.85, ROW_Y + 25.61)
rect("m1", MX1_X + 0.25, ROW_Y + 25.45, MX1_X + 0.85, ROW_Y + 25.61)
rect("m1", MX2_X + 0.145, ROW_Y + 25.45, MX2_X + 0.355, VX_Y)
via1(MX2_X + 0.25, VX_Y)

# VDD ties below and above the row, joined at the left edge
TIE_RIGHT = MX2_X + 1.5
for y in (ROW_Y - 1.3, ROW_Y + 28.6):
    place(pcell("ntap1", w=f"{TIE_RIGHT - TIE_LEFT:.2f}u", l="1u"), TIE_LEFT, y)
    rect("m1", TIE_LEFT + 0.08, y + 0.06, TIE_RIGHT - 0.08, y + 0.94)
rect("m1", TIE_LEFT + 0.08, ROW_Y - 1.24, TIE_LEFT + 0.7, ROW_Y + 29.54)
rect("psd", UNIT_X - 0.4, ROW_Y - 0.18, MX2_X + 0.9, ROW_Y + 25.86)
rect("nwell", TIE_LEFT - 0.62, ROW_Y - 1.92, TIE_RIGHT + 0.62, ROW_Y + 30.22)
rect("tgo", TIE_LEFT - 0.62, ROW_Y - 1.92, TIE_RIGHT + 0.62, ROW_Y + 30.22)

# MF: source on VR from below, drain up to the VGC track, gate contact above the channel
MF_X = vr_x - 0.15
MF_Y = ROW_Y + 18.0
place(pcell("nmosHV", w="4u", l="2u", ng=1), MF_X, MF_Y)
rect("m1", MF_X + 0.07, MF_Y - 0.5, MF_X + 0.23, MF_Y + 0.1)
via1(vr_x, MF_Y - 0.35)
rect("m2", vr_x - 0.1, vr_y, vr_x + 0.1, MF_Y - 0.35)
rect("poly", MF_X + 0.34, MF_Y + 4.1, MF_X + 2.34, MF_Y + 4.6)
rect("cont", MF_X + 1.26, MF_Y + 4.37, MF_X + 1.42, MF_Y + 4.53)
rect("m1", MF_X + 1.04, MF_Y + 4.3, MF_X + 1.64, MF_Y + 4.75)
drain_x = MF_X + 2.53
rect("m1", drain_x - 0.08, MF_Y + 3.9, drain_x + 0.08, VGC_Y)
via1(drain_x, VGC_Y)
rect("m2", drain_x - 0.2, VGC_Y - 0.2, UNIT_X + 10 * UNIT_PITCH + 1.2, VGC_Y + 0.2)
rect("tgo", -0.3, MF_Y - 1.5, MF_X + 3.3, MF_Y + 5.8)

# substrate tie beside MF on the left spine
place(pcell("ptap1", w="1u", l="6u"), 0.2, MF_Y - 1.0)
rect("m1", LEFT_SPINE[0], 0.5, LEFT_SPINE[1], MF_Y + 5.0)

# VX from MX2 over to the extractor's well tie
VX_DROP = TIE_RIGHT + 3.5
rect("m2", MX2_X + 0.05, VX_Y - 0.2, VX_DROP + 0.2, VX_Y + 0.2)
rect("m2", VX_DROP - 0.2, vx_tie_y, VX_DROP + 0.2, VX_Y + 0.2)
via1(VX_DROP, vx_tie_y)

# ports
label("VSS", "m1text", 5.0, 0.5)
label("VDD", "m1text", TIE_LEFT + 0.4, ROW_Y - 0.8)
label("VGC", "m2text", UNIT_X + 5.0, VGC_Y)
label("VX", "m2text", VX_DROP, VX_Y)
label("VR", "m2text", vr_x, vr_y + 5.0)
label("VOTA", "m1text", MF_X + 1.34, MF_Y + 4.5)
label("IB_CTAT", "m1text", MX1_X + 1.5, GATE_Y)

finish(layout, sys.argv, (900, 800))

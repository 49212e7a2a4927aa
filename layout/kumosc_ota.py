# kumosc_ota layout, placed from the kit's PCells: PMOS row, channel, NMOS row, RZ to the right
import re
import sys

from kit import Sheet, finish, new_layout, pya, schematic

# RZ and CC are drawn at the sizes in the schematic's netlist, so a change there reaches the layout
DEVICES = schematic("kumosc_ota")
MICRONS = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3}


def size(device, name):
    """A device's parameter in um, from its line in the netlist (w=31u, w=3.1e-05 and such)."""
    line = re.search(rf"^x{device}\s.*$", DEVICES, re.M | re.I).group(0)
    number, scale = re.search(rf"\b{name}=([\d.]+(?:e[-+]?\d+)?)([mun]?)(?=\s|$)", line, re.I).groups()
    return round(float(number) * MICRONS[scale.lower()], 6)


layout, top = new_layout("kumosc_ota")
LAYERS = {
    "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "m5": (67, 0),
    "tm1": (126, 0),
    "m1text": (8, 25), "m2text": (10, 25),
}
sheet = Sheet(layout, top, LAYERS)
layer = sheet.layer
rect, place, pcell = sheet.rect, sheet.place, sheet.pcell
via1, via2, poly_contact = sheet.via1, sheet.via2, sheet.poly_contact


def m3_link(x, y_from, y_to):
    """Metal3 between two Metal2 tracks at x."""
    via2(x, y_from)
    via2(x, y_to)
    rect("m3", x - 0.1, min(y_from, y_to) - 0.105, x + 0.1, max(y_from, y_to) + 0.105)


def label(name, kind, x, y):
    top.shapes(layer[kind]).insert(pya.DText(name, pya.DTrans(x, y)))


def turned(kind, x, y, width, length):
    """A one-finger device turned by 90 degrees: active area from x to x + width, strips at both ends."""
    place(pcell(kind, w=f"{width}u", l=f"{length}u", ng=1), x + width, y, rotation=1)
    return y + length + 0.68


def gate_tab(x, width, y):
    rect("poly", x + width, y - 0.15, x + width + 0.37, y + 0.15)
    poly_contact(x + width + 0.22, y)


# channel between the rows, Metal2
CHANNEL = {"OUT": 26.6, "TAIL": 27.4, "IBIAS": 28.2, "X": 29.0, "Y": 29.8}
channel_x = {net: [] for net in CHANNEL}
verticals = []


def to_channel(net, x, y):
    rect("m1", x - 0.105, y, x + 0.105, CHANNEL[net])
    via1(x, CHANNEL[net])
    channel_x[net].append(x)
    verticals.append((x, min(y, CHANNEL[net]), max(y, CHANNEL[net])))


# PMOS row, sources at the bottom on the n-well tie
# The bias and tail units are 2u/25u, as in the mirror, with MPB in the middle. The pair is
# split into 2u/12.5u fingers in the order MP1 MP2 MP2 MP1, which puts both halves' centroids
# on the same point. Every PMOS bulk is VDD, so all share one well.
PITCH = 3.2
NTAP_MIDDLE = 6 * PITCH + 2.9
PAIR_SHIFT = 1.8
UNITS = [("D", None, None), ("MP3", "OUT", "IBIAS"), ("MPT1", "TAIL", "IBIAS"), ("MPB", "IBIAS", "IBIAS"),
         ("MPT2", "TAIL", "IBIAS"), ("MP4", "OUT", "IBIAS"), ("D", None, None)]
PAIR = [("D", None, None), ("MP1", "X", "INP"), ("MP2", "Y", "INN"), ("MP2", "Y", "INN"),
        ("MP1", "X", "INP"), ("D", None, None)]
IBIAS_GATE = 14.0
PAIR_GATE = {"INP": 5.0, "INN": 7.0}
pair_x = []


def dummy(x, width, far_y, rail_y, gate_y):
    """Gate, source and drain on the tie that rail_y reaches."""
    gate_tab(x, width, gate_y)
    middle = x + width / 2
    rect("m1", middle - 0.105, min(rail_y, far_y), middle + 0.105, max(rail_y, far_y))
    rect("m1", middle + 0.105, gate_y - 0.18, x + width + 0.35, gate_y + 0.18)


for index, (name, drain, gate) in enumerate(UNITS):
    x = index * PITCH
    top_y = turned("pmosHV", x, 0.0, 2, 25)
    if name == "D":
        dummy(x, 2, top_y - 0.07, -0.4, 0.6)
        continue
    rect("m1", x + 0.895, -0.4, x + 1.105, 0.23)
    gate_tab(x, 2, IBIAS_GATE)
    via1(x + 2.22, IBIAS_GATE)
    to_channel(drain, x + 1.0, top_y - 0.23)
    if name == "MPB":
        # diode: gate tab joined to the drain strip
        rect("m1", x + 2.09, IBIAS_GATE, x + 2.35, top_y - 0.07)
        rect("m1", x + 1.0, top_y - 0.23, x + 2.35, top_y - 0.07)
rect("m2", PITCH - 0.2, IBIAS_GATE - 0.2, 5 * PITCH + 2.5, IBIAS_GATE + 0.2)

for index, (name, drain, gate) in enumerate(PAIR):
    x = (len(UNITS) + index) * PITCH + PAIR_SHIFT
    top_y = turned("pmosHV", x, 0.0, 2, 12.5)
    if name == "D":
        dummy(x, 2, top_y - 0.07, -0.4, 0.6)
        continue
    pair_x.append(x)
    gate_tab(x, 2, PAIR_GATE[gate])
    via1(x + 2.22, PAIR_GATE[gate])
    to_channel(drain, x + 1.0, top_y - 0.23)
# sources joined below the gates, and taken up to TAIL on Metal3 between the two MP2 fingers
rect("m1", pair_x[0] + 0.07, -0.05, pair_x[-1] + 1.93, 0.23)
tail_x = pair_x[1] + 2.6
via1(tail_x, 0.09)
rect("m2", tail_x - 0.2, -0.11, tail_x + 0.2, 0.29)
m3_link(tail_x, 0.09, CHANNEL["TAIL"])
channel_x["TAIL"].append(tail_x)
for net, y in PAIR_GATE.items():
    rect("m2", pair_x[0] + 1.5, y - 0.2, pair_x[-1] + 2.6, y + 0.2)
pmos_end = (len(UNITS) + len(PAIR)) * PITCH + PAIR_SHIFT

# n-well ties on VDD: a row below, a column at each end and one between the units and the pair
TIE_LEFT = -1.8
TIE_RIGHT = pmos_end + 0.2
place(pcell("ntap1", w=f"{TIE_RIGHT + 1.0 - TIE_LEFT:.2f}u", l="1u"), TIE_LEFT, -1.3)
rect("m1", TIE_LEFT + 0.08, -1.25, TIE_RIGHT + 0.92, -0.35)
for x in (TIE_LEFT, NTAP_MIDDLE, TIE_RIGHT):
    # the kit's tie draws nBuLay, which must keep 1.5 um from the row's
    place(pcell("ntap1", w="1u", l="23.8u"), x, 1.7)
    rect("m1", x + 0.08, -0.4, x + 0.92, 1.9)
rect("nwell", TIE_LEFT - 0.7, -2.0, TIE_RIGHT + 1.7, 26.3)

# NMOS row above the channel, drains at the bottom, sources at the top on the substrate tie
# The loads are split into 1u/25u fingers in the order MN1 MN2 MN2 MN1, and MN3 keeps its
# two 2u/25u fingers at the same current density.
NMOS_Y = 31.0
LOADS = [(1.6, 1, None, None), (4.8, 1, "Y", "Y"), (8.0, 1, "X", "Y"), (11.2, 1, "X", "Y"),
         (14.4, 1, "Y", "Y"), (17.6, 1, None, None),
         (20.4, 2, None, None), (23.6, 2, "OUT", "X"), (26.8, 2, "OUT", "X"), (30.0, 2, None, None)]
NMOS_GATE = {"Y": 43.0, "X": 45.0}
SUB_Y = NMOS_Y + 25.68 + 0.6
for x, width, drain, gate in LOADS:
    top_y = turned("nmosHV", x, NMOS_Y, width, 25)
    if drain is None:
        dummy(x, width, NMOS_Y + 0.07, SUB_Y + 0.2, top_y - 1.0)
        continue
    rect("m1", x + width / 2 - 0.105, top_y - 0.23, x + width / 2 + 0.105, SUB_Y + 0.2)
    gate_tab(x, width, NMOS_GATE[gate])
    via1(x + width + 0.22, NMOS_GATE[gate])
    middle = x + width / 2
    for x_other, low, high in verticals:
        assert abs(x_other - middle) > 0.5 or high < CHANNEL[drain] - 0.2, (x, x_other)
    to_channel(drain, middle, NMOS_Y + 0.23)
nmos_end = 30.0 + 2 + 0.6
LINK_X = {"Y": nmos_end + 0.6, "X": nmos_end + 1.4}
for net, y in NMOS_GATE.items():
    rect("m2", 4.8 + 1.0, y - 0.2, LINK_X[net] + 0.2, y + 0.2)
    m3_link(LINK_X[net], y, CHANNEL[net])
    channel_x[net].append(LINK_X[net])

# substrate ties on VSS: a row above and a column at each end
SUB_LEFT = -0.4
SUB_RIGHT = LINK_X["X"] + 1.2
place(pcell("ptap1", w=f"{SUB_RIGHT + 1.0 - SUB_LEFT:.2f}u", l="1u"), SUB_LEFT, SUB_Y)
rect("m1", SUB_LEFT + 0.08, SUB_Y + 0.05, SUB_RIGHT + 0.92, SUB_Y + 0.95)
for x in (SUB_LEFT, SUB_RIGHT):
    place(pcell("ptap1", w="1u", l=f"{SUB_Y - NMOS_Y:.2f}u"), x, NMOS_Y)
    rect("m1", x + 0.08, NMOS_Y + 0.05, x + 0.92, SUB_Y + 0.95)
rect("tgo", TIE_LEFT - 0.8, -2.1, TIE_RIGHT + 1.8, SUB_Y + 1.5)

# RZ: 50 equal strips in series, X at the right end and Z at the left, both at the bottom
RZ_X = TIE_RIGHT + 4.5
RZ_PITCH = 1.4
STRIPS = 50
STRIP = size("RZ", "l") / STRIPS
for index in range(STRIPS):
    place(pcell("rppd", w="0.5u", l=f"{STRIP}u", b=0), RZ_X + index * RZ_PITCH, 0.0)
for index in range(STRIPS - 1):
    x = RZ_X + index * RZ_PITCH
    y = (STRIP + 0.13, STRIP + 0.43) if index % 2 == 0 else (-0.43, -0.13)
    rect("m1", x + 0.02, y[0], x + RZ_PITCH + 0.48, y[1])
rz_right = RZ_X + (STRIPS - 1) * RZ_PITCH + 0.25
X_RETURN = -3.0
rect("m1", rz_right - 0.105, X_RETURN, rz_right + 0.105, -0.13)
via1(rz_right, X_RETURN)
return_x = TIE_RIGHT + 2.6
rect("m2", return_x - 0.2, X_RETURN - 0.2, rz_right + 0.2, X_RETURN + 0.2)
m3_link(return_x, X_RETURN, CHANNEL["X"])
channel_x["X"].append(return_x)

# CC over the PMOS row: bottom plate (Metal5) to OUT, top plate (TopMetal1) to Z
CAP_X = 2.0
CAP_Y = -1.0
place(pcell("cmim", w=f"{size('CC', 'w')}u", l=f"{size('CC', 'l')}u"), CAP_X, CAP_Y)
out_x = CAP_X + 3.0
rect("m5", out_x - 0.4, CAP_Y, out_x + 0.4, CHANNEL["OUT"] + 0.4)
place(pcell("via_stack", b_layer="Metal2", t_layer="Metal5", vn_columns=2, vn_rows=2), out_x, CHANNEL["OUT"])
channel_x["OUT"].append(out_x)
Z_Y = -5.5
z_x = RZ_X + 0.25
rect("m1", z_x - 0.3, Z_Y, z_x + 0.3, -0.13)
place(pcell("via_stack", b_layer="Metal1", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
            vt1_columns=2, vt1_rows=2), z_x, Z_Y)
rect("tm1", CAP_X + 0.5, Z_Y - 1.0, z_x + 1.0, Z_Y + 1.0)
rect("tm1", CAP_X + 0.5, Z_Y - 1.0, CAP_X + 2.5, CAP_Y + 2.0)

# channel tracks
for net, y in CHANNEL.items():
    xs = channel_x[net]
    rect("m2", min(xs) - 0.3, y - 0.2, max(xs) + 0.3, y + 0.2)

# ports
label("VDD", "m1text", TIE_LEFT + 0.5, -0.8)
label("VSS", "m1text", SUB_LEFT + 0.5, SUB_Y + 0.5)
label("INP", "m2text", pair_x[0] + 1.8, PAIR_GATE["INP"])
label("INN", "m2text", pair_x[0] + 1.8, PAIR_GATE["INN"])
for net in ("OUT", "IBIAS"):
    label(net, "m2text", min(channel_x[net]), CHANNEL[net])

finish(layout, sys.argv, (1200, 800))

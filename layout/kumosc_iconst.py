# kumosc_iconst layout: rppd units at the bottom, NMOS row and npn13G2 array, channel, PMOS row and start-up chain
import sys

from kit import Sheet, finish, new_layout, pya

layout, top = new_layout("kumosc_iconst")
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "m5": (67, 0), "extblock": (111, 0), "tm1": (126, 0), "m3text": (30, 25),
}
sheet = Sheet(layout, top, LAYERS)
layer = sheet.layer
rect, place, pcell = sheet.rect, sheet.place, sheet.pcell
via1, via2, via3, poly_contact = sheet.via1, sheet.via2, sheet.via3, sheet.poly_contact


def to_m4(x, y):
    via1(x, y)
    via2(x, y)
    via3(x, y)
    rect("m2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect("m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def label(name, x, y):
    top.shapes(layer["m3text"]).insert(pya.DText(name, pya.DTrans(x, y)))


# Every signal reaches the channel as a vertical: Metal2 from the rows beside it, Metal4 from
# the arrays below the NMOS row. Each pin is (net, x, y, layer).
pins = []


def pin(net, x, y, metal="m2"):
    pins.append((net, x, y, metal))


def connect(net, x, y, upper):
    """Pin on Metal1: Metal2 down from the NMOS row, a stack to Metal4 from the PMOS side."""
    if upper:
        to_m4(x, y)
        pin(net, x, y, "m4")
    else:
        via1(x, y)
        pin(net, x, y)


# floor plan
RES_PITCH = 0.9
RES_LENGTH = 300.0
RES_END = RES_LENGTH + 0.45       # right end of the strips' heads
RES_TOP = 56.3                     # upper edge of the last strip
RAIL_Y = RES_TOP + 3.5            # substrate tie between the strips and the rows above
NMOS_TOP = RAIL_Y + 45.0          # channel-side edge of every NMOS device
NPN_Y0 = RAIL_Y + 6.0             # lowest row of the npn13G2 array
NPN_PITCH_Y = 7.6
NPN_TOP = NPN_Y0 + 7 * NPN_PITCH_Y + 4.5
CHANNEL_Y = max(NMOS_TOP, NPN_TOP + 1.1) + 3.0
TRACKS = ["VSS", "VOTA", "VG", "NB", "IB_OTA1", "IB_OTA2", "IB_CTAT", "IB_CAS", "SC", "SU", "VCI",
          "VA", "QB", "VB", "DA", "DB", "K1", "VDD"]
TRACK_PITCH = 0.8
track_y = {net: CHANNEL_Y + TRACK_PITCH * index for index, net in enumerate(TRACKS)}
PMOS_BOTTOM = track_y["VDD"] + 3.5

# rppd strips
# R2a and R2b are interleaved unit by unit, each half a mirror image of the other, with R1's
# three units in the middle, so all three share one centroid. 300 um is the longest unit that
# divides both values (R1 900 um, R2a and R2b 8400 um each); every unit is a device of its own
# in the extracted netlist, which the whole-circuit benches simulate. The strips run along x,
# and the code below draws them in strip coordinates: across (a) and along (b).
half = [kind for _ in range(14) for kind in ("A", "B")]
STRIPS = ["D", "D"] + half + ["R"] * 3 + half[::-1] + ["D", "D"]
strip_a = [index * RES_PITCH for index in range(len(STRIPS))]
assert abs(strip_a[-1] + 0.5 - RES_TOP) < 1e-6
lane = {"A": (RES_END + 0.9, -1.35), "B": (RES_END + 1.7, -2.15)}
RIGHT_TIE = RES_END + 7.5
LEFT_TIE = -4.0


def strip_rect(name, a1, b1, a2, b2):
    rect(name, b1, a1, b2, a2)


def strip_via1(a, b):
    via1(b, a)


for a in strip_a:
    top.insert(pya.DCellInstArray(pcell("rppd", w="0.5u", l=f"{RES_LENGTH:g}u", b=0).cell_index(),
                                  pya.DTrans(pya.DTrans.M45, pya.DVector(0, a))))
# one implant and one extraction block over all strips, to fill the gaps between heads
strip_rect("psd", -0.18, -0.61, RES_TOP + 0.18, RES_LENGTH + 0.61)
strip_rect("extblock", -0.2, -0.61, RES_TOP + 0.2, RES_LENGTH + 0.61)


def head(index, right):
    return strip_a[index] + 0.25, (RES_LENGTH + 0.28) if right else -0.28


def join(first, second, kind, right):
    """Series join of two unit strips of one resistor at their right or left heads."""
    if kind == "R":
        (a1, b), (a2, _) = head(first, right), head(second, right)
        strip_rect("m1", a1, b - 0.15, a2, b + 0.15)
        return
    b_lane = lane[kind][0] if right else lane[kind][1]
    for index in (first, second):
        a, b = head(index, right)
        if kind == "A":
            strip_via1(a, b)
            strip_rect("m2", a - 0.1, min(b, b_lane) - 0.1, a + 0.1, max(b, b_lane) + 0.1)
        else:
            strip_rect("m1", a - 0.1, min(b, b_lane) - 0.1, a + 0.1, max(b, b_lane) + 0.1)
            strip_via1(a, b_lane)
    strip_rect("m2", head(first, right)[0] - 0.1, b_lane - 0.1, head(second, right)[0] + 0.1, b_lane + 0.1)


# Each resistor starts at a right head. One with an odd number of units ends at a left head.
ends = {}
for kind in "ABR":
    order = [index for index, k in enumerate(STRIPS) if k == kind]
    for count, (first, second) in enumerate(zip(order, order[1:])):
        join(first, second, kind, right=count % 2 == 1)
    ends[kind] = ((order[0], True), (order[-1], len(order) % 2 == 0))

# resistor terminals: R2a from VSS to VA, R2b from VSS to VB, R1 from VB to QB. Each signal
# rises on Metal4 from a stack of its own beyond the lanes.
TERMINALS = {ends["A"][0]: "VSS", ends["A"][1]: "VA", ends["B"][0]: "VSS", ends["B"][1]: "VB",
             ends["R"][0]: "VB", ends["R"][1]: "QB"}
stacks = {True: RES_END + 2.8, False: -2.8}
for (index, right), net in sorted(TERMINALS.items()):
    a, b = head(index, right)
    if net == "VSS":
        strip_rect("m1", a - 0.15, b, a + 0.15, RIGHT_TIE if right else LEFT_TIE)
        continue
    b_stack = stacks[right]
    stacks[right] += 0.9 if right else -0.9
    strip_rect("m1", a - 0.1, min(b, b_stack), a + 0.1, max(b, b_stack))
    to_m4(b_stack, a)
    pin(net, b_stack, a, "m4")
assert stacks[True] - 0.9 < RIGHT_TIE - 1.5 and stacks[False] + 0.9 > LEFT_TIE + 0.6
for index, kind in enumerate(STRIPS):
    if kind == "D":
        for right in (True, False):
            a, b = head(index, right)
            strip_rect("m1", a - 0.15, b, a + 0.15, RIGHT_TIE if right else LEFT_TIE)

# substrate ties at both ends of the strips and the rail above them
for b in (LEFT_TIE, RIGHT_TIE):
    place(pcell("ptap1", w="1u", l=f"{RES_TOP + 4.0:.2f}u"), b - 0.5, -2.5)
    rect("m1", b - 0.3, -2.5, b + 0.3, RAIL_Y)
BLOCK_LEFT, BLOCK_RIGHT = LEFT_TIE - 0.5, RIGHT_TIE + 0.5
place(pcell("ptap1", w=f"{BLOCK_RIGHT - BLOCK_LEFT:.2f}u", l="1u"), BLOCK_LEFT, RAIL_Y - 0.5)


# MOS devices
# A standing device has its channel along y, so its two strips run along x: the strip at the
# channel side is the drain, the far one the source, and the gate tab sits at the right.
# A flat device has vertical fingers with a poly strap on the channel side.
def standing(kind, x, w, l, drain, gate, source, upper, rail_y):
    length = l + 0.68
    if upper:
        y0 = PMOS_BOTTOM
        place(pcell(kind, w=f"{w}u", l=f"{l}u", ng=1), x + w, y0, rotation=1)
        near, far = y0 + 0.15, y0 + length - 0.15
        gate_y = y0 + 1.0
    else:
        y0 = NMOS_TOP - length
        place(pcell(kind, w=f"{w}u", l=f"{l}u", ng=1), x + w, y0, rotation=1)
        near, far = y0 + length - 0.15, y0 + 0.15
        gate_y = NMOS_TOP - 1.0
    gate_x = x + w + 0.22
    rect("poly", x + w, gate_y - 0.15, x + w + 0.37, gate_y + 0.15)
    poly_contact(gate_x, gate_y)
    drain_x = min(x + w / 2, gate_x - 0.7)
    source_x = drain_x - 0.7
    rails = ("VDD", "VSS")
    if drain in rails and gate in rails and source in rails:
        # dummy: everything on the rail
        rect("m1", x + w / 2 - 0.15, near, x + w / 2 + 0.15, rail_y)
        rect("m1", x + w - 0.2, gate_y, gate_x + 0.13, rail_y)
        return
    if drain_x < x + 0.1:
        rect("m1", drain_x - 0.105, near - 0.08, x + 0.2, near + 0.08)
    connect(drain, drain_x, near, upper)
    connect(gate, gate_x, gate_y, upper)
    if source in rails:
        rect("m1", x + w / 2 - 0.15, far, x + w / 2 + 0.15, rail_y)
    else:
        rect("m1", source_x - 0.105, far - 0.08, x + 0.2, far + 0.08)
        connect(source, source_x, far, upper)


def flat(kind, x, w, l, ng, drain, gate, source, upper, rail_y):
    finger = w / ng
    if upper:
        y0 = PMOS_BOTTOM + 0.6
        near, far, strap = y0 + 0.2, y0 + finger, (y0 - 0.55, y0 - 0.1)
    else:
        y0 = NMOS_TOP - finger - 0.6
        near, far, strap = y0 + finger - 0.2, y0, (y0 + finger + 0.1, y0 + finger + 0.55)
    place(pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=ng), x, y0)
    strips = [x + 0.15 + k * (l + 0.38) for k in range(ng + 1)]
    right = strips[-1] + 0.8
    rect("poly", x + 0.34, strap[0], right + 0.15, strap[1])
    gate_y = (strap[0] + strap[1]) / 2
    poly_contact(right, gate_y)
    connect(gate, right, gate_y, upper)
    for k, strip in enumerate(strips):
        if k % 2:
            connect(drain, strip, near, upper)
    bar = (far + 0.3, far + 0.7) if upper else (far - 0.7, far - 0.3)
    for strip in strips[::2]:
        rect("m1", strip - 0.08, min(far, bar[0]), strip + 0.08, max(far, bar[1]))
    if source in ("VDD", "VSS"):
        rect("m1", strips[0] - 0.08, bar[0], strips[-1] + 0.08, bar[1])
        rect("m1", strips[0] - 0.08, bar[0], strips[0] + 0.3, rail_y)
    else:
        rect("m1", x - 0.7, bar[0], strips[-1] + 0.08, bar[1])
        connect(source, x - 0.6, sum(bar) / 2, upper)
    return right


# NMOS row: (name, w, l, drain, gate, source), left to right
NMOS_BOTTOM = RAIL_Y + 1.0
NMOS = [
    ("MD", 2, 25, "VG", "VOTA", "VSS"),
    ("MK3", 2, 20, "VCI", "NB", "VSS"),
    ("MO1", 1.5, 20, "IB_OTA1", "NB", "VSS"),
    ("MN0", 2, 20, "NB", "NB", "VSS"),
    ("MO4", 2, 20, "IB_CAS", "NB", "VSS"),
    ("MO2", 1, 20, "IB_OTA2", "NB", "VSS"),
    ("tie", 0, 0, "", "", ""),
    ("MO3", 0.5, 40, "IB_CTAT", "NB", "VSS"),
    ("MS3", 0.3, 40, "VG", "SU", "VSS"),
    ("MS7", 0.3, 40, "IB_OTA1", "SU", "VSS"),
    ("MS8", 0.3, 40, "IB_OTA2", "SU", "VSS"),
    ("MS9", 0.3, 40, "IB_CTAT", "SU", "VSS"),
    ("tie", 0, 0, "", "", ""),
    ("MSC1", 0.5, 20, "SU", "SU", "SC"),
    ("MSC2", 0.5, 20, "SC", "SC", "VSS"),
    ("MS4", 1, 2, "VDD", "SU", "VOTA"),
    ("MS5", 1, 2, "VCI", "SU", "VSS"),
]
x = 1.0
for name, w, l, drain, gate, source in NMOS:
    if name == "tie":
        # The 40 um devices reach past the LU.b distance from the rails, so they get
        # substrate ties at both sides.
        place(pcell("ptap1", w="1u", l=f"{NMOS_TOP - NMOS_BOTTOM:.2f}u"), x, NMOS_BOTTOM)
        rect("m1", x + 0.2, RAIL_Y, x + 0.8, NMOS_TOP + 1.5)
        x += 2.2
        continue
    left = 0.9 if source == "VSS" else 1.6
    standing("nmosHV", x + left, w, l, drain, gate, source, False, RAIL_Y)
    x += left + w + 1.0
MS2_X = x + 1.0
ms2_right = flat("nmosHV", MS2_X, 80, 1, 2, "SU", "VA", "VSS", False, RAIL_Y)
NMOS_RIGHT = ms2_right + 2.0
rect("tgo", -0.5, RAIL_Y - 0.8, NMOS_RIGHT + 0.5, NMOS_TOP + 0.6)
# ties on the channel side and at both ends, joined to the rail
place(pcell("ptap1", w=f"{NMOS_RIGHT:.2f}u", l="1u"), 0.0, NMOS_TOP + 1.0)
for x in (0.0, NMOS_RIGHT - 1.0):
    place(pcell("ptap1", w="1u", l=f"{NMOS_TOP - NMOS_BOTTOM:.2f}u"), x, NMOS_BOTTOM)
    rect("m1", x + 0.2, RAIL_Y, x + 0.8, NMOS_TOP + 1.5)
via1(NMOS_RIGHT - 0.5, NMOS_TOP + 1.5)
pin("VSS", NMOS_RIGHT - 0.5, NMOS_TOP + 1.5)

# npn13G2 array
# A 6 by 6 common centroid with Q1's four units in the middle and a ring of dummies around
# it. Collector and base of each unit are joined on Metal1 at its left, and the emitters of a
# row share a Metal2 bar on VSS.
NPN_PITCH_X = 7.2
NPN_X0 = NMOS_RIGHT + 9.0
npn = pcell("npn13G2", Nx=1)
npn_cells = {}
for row in range(8):
    for column in range(8):
        cx, cy = NPN_X0 + column * NPN_PITCH_X, NPN_Y0 + row * NPN_PITCH_Y
        place(npn, cx, cy)
        inner = 1 <= row <= 6 and 1 <= column <= 6
        net = "VSS"
        if inner:
            net = "VA" if row in (3, 4) and column in (3, 4) else "QB"
        npn_cells[(row, column)] = (cx, cy, net)
        rect("m1", cx - 1.5, cy - 1.26, cx - 1.1, cy + 2.3)
        rect("m1", cx - 1.5, cy + 1.01, cx - 0.9, cy + 1.25)
        rect("m1", cx - 1.5, cy - 1.26, cx - 0.9, cy - 1.02)
        if net == "VSS":
            rect("m1", cx - 1.5, cy - 0.15, cx, cy + 0.15)
            continue
        via1(cx - 1.3, cy + 2.1)
        column_x = cx - 2.3 if net == "VA" else cx + 1.6
        rect("m2", min(column_x, cx - 1.3) - 0.145, cy + 2.0, max(column_x, cx - 1.3) + 0.145, cy + 2.2)
        via2(column_x, cy + 2.1)
    rect("m2", NPN_X0 - 4.8, NPN_Y0 + row * NPN_PITCH_Y - 0.5,
         NPN_X0 + 7 * NPN_PITCH_X + 4.8, NPN_Y0 + row * NPN_PITCH_Y + 0.5)
for column in range(1, 7):
    cx = NPN_X0 + column * NPN_PITCH_X
    bottom = min(cy for (r, c), (x, cy, net) in npn_cells.items() if c == column and net == "QB")
    rect("m3", cx + 1.5, bottom + 2.0, cx + 1.7, NPN_TOP + 1.1)
    if column in (3, 4):
        bottom = NPN_Y0 + 3 * NPN_PITCH_Y
        rect("m3", cx - 2.4, bottom + 2.0, cx - 2.2, NPN_TOP + 0.1)
        via3(cx - 2.3, NPN_TOP)
rect("m4", NPN_X0 + 3 * NPN_PITCH_X - 2.4, NPN_TOP - 0.1, NPN_X0 + 4 * NPN_PITCH_X - 2.2, NPN_TOP + 0.1)
rect("m3", NPN_X0 + NPN_PITCH_X + 1.5, NPN_TOP + 0.9, NPN_X0 + 6 * NPN_PITCH_X + 1.7, NPN_TOP + 1.1)
va_x = NPN_X0 + 3.5 * NPN_PITCH_X - 2.3
pin("VA", va_x, NPN_TOP, "m4")
qb_x = NPN_X0 + 2 * NPN_PITCH_X + 1.6
via3(qb_x, NPN_TOP + 1.0)
pin("QB", qb_x, NPN_TOP + 1.0, "m4")

# emitter bars and substrate ties at both sides of the array
NPN_LEFT, NPN_RIGHT = NPN_X0 - 5.0, NPN_X0 + 7 * NPN_PITCH_X + 5.0
for x in (NPN_LEFT, NPN_RIGHT - 1.0):
    place(pcell("ptap1", w="1u", l=f"{NPN_TOP - RAIL_Y - 2.4:.2f}u"), x, RAIL_Y + 1.4)
    rect("m1", x + 0.2, RAIL_Y, x + 0.8, NPN_TOP - 1.0)
    for row in range(8):
        via1(x + 0.5, NPN_Y0 + row * NPN_PITCH_Y)

# PMOS unit row
# Every slot is one 2u/25u unit (2.1u for node A's branch). The branch pairs sit about the
# row's centre, the master's eight units around them, and two dummies close each end.
UNIT_PITCH = 3.2
ROW = ["VDD", "VDD", "MM", "MM", "MM", "MA", "MM", "MB", "MK1", "MR", "MB", "MM", "MA", "MM", "MM",
       "MM", "VDD", "VDD"]
UNITS = {"MM": (2, "VG", "VG"), "MA": (2.1, "DA", "VG"), "MB": (2, "DB", "VG"), "MK1": (2, "K1", "K1"),
         "MR": (2, "NB", "VG"), "VDD": (2, "VDD", "VDD")}
for kind in ("MA", "MB", "MM"):
    slots = [index for index, k in enumerate(ROW) if k == kind]
    assert 2 * sum(slots) == len(slots) * (len(ROW) - 1), kind
PMOS_TOP = PMOS_BOTTOM + 25.68
VDD_RAIL = PMOS_TOP + 1.2
for index, kind in enumerate(ROW):
    w, drain, gate = UNITS[kind]
    standing("pmosHV", 1.0 + index * UNIT_PITCH, w, 25, drain, gate, "VDD", True, VDD_RAIL)
x = 1.0 + len(ROW) * UNIT_PITCH + 1.5

# branch cascodes and the cascode bias, flat
x = flat("pmosHV", x + 0.9, 8, 1, 1, "VA", "VCI", "DA", True, VDD_RAIL) + 1.5
x = flat("pmosHV", x + 0.9, 8, 1, 1, "VB", "VCI", "DB", True, VDD_RAIL) + 1.5
x = flat("pmosHV", x + 0.9, 4, 1, 1, "VCI", "VCI", "K1", True, VDD_RAIL) + 1.5
CASCODE_RIGHT = x

# start-up chain
# Six 0.3u/100u PMOS in rows, joined end to end. Their gates share one Metal1 line on VSS,
# and each inner node rises at its end of the chain to a cap_cmim on a VDD plate of Metal5.
CHAIN_X = CASCODE_RIGHT + 4.0
CHAIN_PITCH = 3.0
CHAIN_Y = PMOS_BOTTOM + 1.0
chain_end = CHAIN_X + 100.53
for k in range(6):
    y = CHAIN_Y + (5 - k) * CHAIN_PITCH
    place(pcell("pmosHV", w="0.3u", l="100u", ng=1), CHAIN_X, y)
    rect("poly", CHAIN_X + 49.8, y + 0.4, CHAIN_X + 50.2, y + 0.8)
    poly_contact(CHAIN_X + 50.0, y + 0.85)
    # MS1's source is the left strip of the top row, and the joints alternate right and left
    joint_x = chain_end if k % 2 == 0 else CHAIN_X + 0.15
    if k < 5:
        rect("m1", joint_x - 0.1, y - CHAIN_PITCH, joint_x + 0.1, y + 0.3)
rect("m1", CHAIN_X + 49.87, CHAIN_Y - 1.2, CHAIN_X + 50.13, CHAIN_Y + 5 * CHAIN_PITCH + 1.0)
connect("VSS", CHAIN_X + 50.0, CHAIN_Y - 1.0, True)
CHAIN_TOP = CHAIN_Y + 5 * CHAIN_PITCH
rect("m1", CHAIN_X + 0.05, CHAIN_TOP, CHAIN_X + 0.25, VDD_RAIL)
# SU is the left strip of the bottom row
rect("m1", CHAIN_X - 0.9, CHAIN_Y + 0.07, CHAIN_X + 0.23, CHAIN_Y + 0.23)
rect("m1", CHAIN_X - 0.9, CHAIN_Y - 0.65, CHAIN_X - 0.5, CHAIN_Y + 0.23)
connect("SU", CHAIN_X - 0.7, CHAIN_Y - 1.2, True)
rect("m1", CHAIN_X - 0.8, CHAIN_Y - 1.3, CHAIN_X - 0.6, CHAIN_Y - 0.5)

# chain capacitors: node, end of the chain, size
stack_top = pcell("via_stack", b_layer="Metal1", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
                  vt1_columns=2, vt1_rows=2)
CAPS = [("S1", 4), ("S2", 4), ("S3", 4), ("S4", 4), ("S5", 4), ("SU", 14)]
for k, (net, size) in enumerate(CAPS):
    # node k + 1 joins row k to row k + 1, at the right for even k
    row_y = CHAIN_Y + (5 - k) * CHAIN_PITCH
    if net == "SU":
        node_y, right_side = CHAIN_Y - 0.5, False
    else:
        node_y, right_side = row_y - CHAIN_PITCH / 2, k % 2 == 0
    end_x = chain_end if right_side else CHAIN_X + 0.15
    stack_x = end_x + 2.4 if right_side else end_x - 3.2
    rect("m1", min(end_x, stack_x), node_y - 0.15, max(end_x, stack_x), node_y + 0.15)
    place(stack_top, stack_x, node_y)
    if size == 4:
        cap_x = chain_end - 14.0 if right_side else CHAIN_X + 3.0
        cap_y = node_y - 2.0
    else:
        cap_x, cap_y = CHAIN_X + 10.0, node_y - 1.0
    place(pcell("cmim", w=f"{size}u", l=f"{size}u"), cap_x, cap_y)
    wire_end = cap_x + 1.0 if not right_side else cap_x + size - 1.0
    rect("tm1", min(stack_x, wire_end), node_y - 0.82, max(stack_x, wire_end), node_y + 0.82)
# the bottom plates share one Metal5 sheet on VDD
rect("m5", CHAIN_X + 1.8, CHAIN_Y - 2.5, chain_end - 1.6, VDD_RAIL + 0.5)
place(pcell("via_stack", b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2), CHAIN_X + 30.0,
      VDD_RAIL + 0.5)
PMOS_RIGHT = chain_end + 4.5

# n-well with its ties above and below the rows
place(pcell("ntap1", w=f"{PMOS_RIGHT:.2f}u", l="1u"), 0.0, VDD_RAIL - 0.5)
place(pcell("ntap1", w=f"{PMOS_RIGHT:.2f}u", l="1u"), 0.0, PMOS_BOTTOM - 2.2)
rect("nwell", -0.8, PMOS_BOTTOM - 2.9, PMOS_RIGHT + 0.8, VDD_RAIL + 1.8)
rect("tgo", -0.8, PMOS_BOTTOM - 2.9, PMOS_RIGHT + 0.8, VDD_RAIL + 1.8)
rect("psd", 0.4, PMOS_BOTTOM - 0.3, len(ROW) * UNIT_PITCH + 0.9, PMOS_TOP + 0.2)
rect("m1", 0.3, PMOS_BOTTOM - 1.7, 0.7, VDD_RAIL)
connect("VDD", 0.5, PMOS_BOTTOM - 1.7, True)

# channel
spans = {}
clashes = []
for net, x, y, metal in pins:
    y_track = track_y[net]
    if metal == "m4":
        rect("m4", x - 0.1, y, x + 0.1, y_track)
        via3(x, y_track)
    else:
        rect("m2", x - 0.1, min(y, y_track), x + 0.1, max(y, y_track))
        via2(x, y_track)
    spans.setdefault(net, []).append(x)
    # verticals of different nets must not come near one another where their spans overlap
    for other, x2, y2, metal2 in pins:
        if other != net and metal2 == metal and abs(x2 - x) < 0.65:
            low, high = sorted((y, y_track))
            low2, high2 = sorted((y2, track_y[other]))
            if not (high < low2 - 0.5 or high2 < low - 0.5):
                clashes.append((net, other, round(x, 2), round(x2, 2), metal))
assert not clashes, clashes
for net, xs in spans.items():
    rect("m3", min(xs) - 0.5, track_y[net] - 0.1, max(xs) + 0.5, track_y[net] + 0.1)
assert set(spans) == set(TRACKS), set(TRACKS) ^ set(spans)

# ports
for net in ("VDD", "VSS", "VG", "VA", "VB", "VOTA", "IB_OTA1", "IB_OTA2", "IB_CTAT", "IB_CAS"):
    label(net, min(spans[net]), track_y[net])

finish(layout, sys.argv, (1000, 1000))

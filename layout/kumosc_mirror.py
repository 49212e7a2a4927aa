# kumosc_mirror layout, placed from the kit's PCells
import re
import sys

from kit import Sheet, finish, new_layout, pya, schematic

layout, top = new_layout("kumosc_mirror")
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "m5": (67, 0),
    "tm1": (126, 0), "m1text": (8, 25), "m2text": (10, 25),
}
sheet = Sheet(layout, top, LAYERS)
layer = sheet.layer
rect, place, pcell = sheet.rect, sheet.place, sheet.pcell
via1, via2, poly_contact = sheet.via1, sheet.via2, sheet.poly_contact


def m3_drop(x, y_from, y_to):
    """Via stack from Metal1 at y_from, then Metal3 to the Metal2 track at y_to."""
    via1(x, y_from)
    via2(x, y_from)
    rect("m2", x - 0.2, y_from - 0.2, x + 0.2, y_from + 0.2)
    rect("m3", x - 0.1, min(y_from, y_to) - 0.105, x + 0.1, max(y_from, y_to) + 0.105)
    via2(x, y_to)


def label(name, kind, x, y):
    top.shapes(layer[kind]).insert(pya.DText(name, pya.DTrans(x, y)))


# upper channel tracks, drawn at the end from the pins collected on them
TRACKS = ["VRING", "ILIM", "IB_CAS", "CGR", "RANGE_S", "RANGE_B", "DDP", "NBIAS", "DDN", "RANGE"]
track_y = {net: 52.6 + 0.8 * index for index, net in enumerate(TRACKS)}
track_x = {net: [] for net in TRACKS}


def to_track(net, x, y):
    m3_drop(x, y, track_y[net])
    track_x[net].append(x)


def stub_to_track(net, x, y):
    rect("m1", x - 0.105, y, x + 0.105, track_y[net])
    via1(x, track_y[net])
    track_x[net].append(x)


# unit nets from the schematic's netlist, so a unit rewired there is rewired here too
UNITS = {match.group(1): (match.group(2), match.group(3)) for match in re.finditer(
    r"^X(M\w+) (\w+) (\w+) \w+ \w+ sg13_hv_pmos w=2u l=25u ng=1 m=1$",
    schematic("kumosc_mirror"), re.M)}


def unit_nets(name):
    """Drain and gate of a 2u/25u unit of the schematic."""
    if name not in UNITS:
        sys.exit(f"kumosc_mirror: no 2u/25u unit {name} in the schematic's netlist")
    return UNITS[name]


# unit row
# Every slot holds one 2u/25u unit, turned so that the source is at the bottom and the drain
# at the top. The constant and CTAT units of each range have their centroid on the middle
# slot, and the low-range units are spread among the high-range ones, so a gradient along
# the row moves both shares and both ranges together.
UNIT_PITCH = 3.2
GATE = {"VG": 14.0, "VGC": 16.0}
LOWER = {"DL": 26.6, "DH": 27.4, "VB1": 28.2, "DIL": 29.0, "DIH": 29.8, "DDP": 30.6, "NBIAS": 31.4}
# L and H range, K constant, T CTAT, O bias, limit and driver units
PATTERN = ("O O O HK LK HT HK HT HK LT HT HK HT LK HK HT HK LT HK HT LT O "
           "HK HT HK LK HK HT HK LK HT HK HT HK LK HT HK HT LT HK O O O").split()
GROUPS = {"LK": "MKL", "LT": "MTL", "HK": "MKH", "HT": "MTH"}
OTHERS = iter(["MDB", "MB1", "MIH1", "MIL1", "MIH2", "MIH3", "MDP1"])
DUMMIES = 2
for group in GROUPS:
    positions = [index for index, kind in enumerate(PATTERN) if kind == group]
    assert 2 * sum(positions) == len(positions) * (len(PATTERN) - 1), group


def turned_unit(x, width, length):
    """Places a one-finger pmosHV turned by 90 degrees with its active area from x to x + width."""
    place(pcell("pmosHV", w=f"{width}u", l=f"{length}u", ng=1), x + width, 0, rotation=1)


def gate_tab(x, width, y):
    rect("poly", x + width, y - 0.15, x + width + 0.37, y + 0.15)
    poly_contact(x + width + 0.22, y)


slots = ["VDD"] * DUMMIES + PATTERN + ["VDD"] * DUMMIES
count = dict.fromkeys(GROUPS, 0)
for index, kind in enumerate(slots):
    x = index * UNIT_PITCH
    turned_unit(x, 2, 25)
    rect("m1", x + 0.895, -0.4, x + 1.105, 0.23)
    if kind == "VDD":
        # dummy: gate, source and drain all on VDD
        gate_tab(x, 2.0, 1.0)
        rect("m1", x + 0.895, 0, x + 1.105, 25.61)
        rect("m1", x + 1.105, 0.82, x + 2.35, 1.18)
        continue
    if kind == "O":
        name = next(OTHERS)
    else:
        count[kind] += 1
        name = f"{GROUPS[kind]}{count[kind]}"
    drain, gate = unit_nets(name)
    rect("m1", x + 0.895, 25.45, x + 1.105, LOWER[drain])
    via1(x + 1.0, LOWER[drain])
    if gate == "VB1":
        # diode: gate tab joined to the drain on Metal1
        gate_tab(x, 2.0, 20.0)
        rect("m1", x + 2.09, 20.0, x + 2.35, 25.61)
        rect("m1", x + 1.0, 25.45, x + 2.35, 25.61)
    else:
        gate_tab(x, 2.0, GATE[gate])
        via1(x + 2.22, GATE[gate])
row_end = len(slots) * UNIT_PITCH
for net in GATE:
    rect("m2", -0.2, GATE[net] - 0.2, row_end, GATE[net] + 0.2)
for net in LOWER:
    rect("m2", 0.5, LOWER[net] - 0.2, row_end - 0.5, LOWER[net] + 0.2)

# n-well ties on VDD below the rows and above the lower channel
TIE_LEFT = -2.5
TIE_RIGHT = row_end + 0.5
for y in (-1.3, 35.6):
    place(pcell("ntap1", w=f"{TIE_RIGHT - TIE_LEFT:.2f}u", l="1u"), TIE_LEFT, y)
    rect("m1", TIE_LEFT + 0.08, y + 0.05, TIE_RIGHT - 0.08, y + 0.95)
rect("m1", TIE_LEFT + 0.08, -1.25, TIE_LEFT + 0.7, 36.55)
rect("psd", -0.4, -0.18, row_end, 25.86)

# cascode row
CASCODE_Y = 38.4
FINGER = 1.38


def cascode(x, ng, finger_width, source_track, drain_net, gate_net, drop_x):
    place(pcell("pmosHV", w=f"{ng * finger_width}u", l="1u", ng=ng), x, CASCODE_Y)
    top_y = CASCODE_Y + finger_width
    right = x + ng * FINGER + 0.3
    for k in range(ng + 1):
        strip = x + k * FINGER
        if k % 2 == 0:
            rect("m1", strip + 0.07, CASCODE_Y - 0.9, strip + 0.23, CASCODE_Y + 0.1)
        else:
            rect("m1", strip + 0.07, top_y - 0.1, strip + 0.23, top_y + 1.3)
    rect("m1", x, CASCODE_Y - 0.9, right, CASCODE_Y - 0.5)
    last_drain = ng if ng % 2 else ng - 1
    rect("m1", x + FINGER + 0.07, top_y + 0.9, x + last_drain * FINGER + 0.23, top_y + 1.3)
    rect("poly", x + 0.34, top_y + 0.1, right + 0.42, top_y + 0.42)
    gate_x = right + 0.27
    poly_contact(gate_x, top_y + 0.26)
    m3_drop(drop_x, CASCODE_Y - 0.7, LOWER[source_track])
    to_track(gate_net, gate_x, top_y + 0.26)
    stub_to_track(drain_net, x + FINGER + 0.15, top_y + 1.2)


# The output cascodes use 12 um fingers, because the extracted netlist carries every finger
# as a device of its own and the whole-circuit runs slow down with the finger count.
cascode(19.0, 3, 12, "DL", "VRING", "IB_CAS", 22.0)     # MCL
cascode(37.0, 9, 12, "DH", "VRING", "CGR", 43.0)      # MCH
cascode(81.5, 1, 4, "DIL", "ILIM", "IB_CAS", 81.65)     # MCIL
cascode(85.5, 1, 12, "DIH", "ILIM", "CGR", 85.65)     # MCIH
cascode(92.5, 1, 4, "VB1", "IB_CAS", "IB_CAS", 92.65)     # MB2
rect("nwell", -3.2, -2.2, row_end + 1.2, CASCODE_Y + 13.1)

# lower-channel nets that rise to the upper channel
for offset, net in ((1.0, "DDP"), (2.6, "NBIAS")):
    x = row_end + offset
    rect("m2", row_end - 0.6, LOWER[net] - 0.2, x + 0.2, LOWER[net] + 0.2)
    via2(x, LOWER[net])
    rect("m3", x - 0.1, LOWER[net], x + 0.1, track_y[net])
    via2(x, track_y[net])
    track_x[net].append(x)

# range driver and switches
DRIVER_Y = 63.5
TIE_Y = 67.0


def flat(kind, x, w, l, source, gate, drain, short):
    """A one-finger device along x: source pin at the left, drain at the right, gate tab below."""
    place(pcell(kind, w=f"{w}u", l=f"{l}u", ng=1), x, DRIVER_Y)
    length = l + 0.68
    middle = DRIVER_Y + w / 2
    pins = {}
    for net, strip, outward in ((source, x, -1), (drain, x + length - 0.3, 1)):
        if net in ("VDD", "VSS"):
            rect("m1", strip + 0.045, middle, strip + 0.255, TIE_Y + 0.5)
            continue
        pin_x = strip + 0.15 + (0.55 * outward if short else 0)
        rect("m1", min(strip + 0.07, pin_x - 0.105), middle - 0.145, max(strip + 0.23, pin_x + 0.105), middle + 0.145)
        pins.setdefault(net, []).append((pin_x, middle))
    gate_x = x + length / 2
    rect("poly", gate_x - 0.15, DRIVER_Y - 0.37, gate_x + 0.15, DRIVER_Y)
    poly_contact(gate_x, DRIVER_Y - 0.22)
    pins.setdefault(gate, []).append((gate_x, DRIVER_Y - 0.22))
    for net, points in pins.items():
        for pin_x, pin_y in points:
            to_track(net, pin_x, pin_y)


flat("pmosHV", 0.0, 0.5, 10, "VDD", "RANGE_S", "CGR", False)      # MSP
flat("pmosHV", 13.5, 1.0, 0.5, "VDD", "RANGE", "RANGE_B", True)    # MRP
flat("pmosHV", 17.5, 1.0, 0.5, "DDP", "RANGE_B", "RANGE_S", True)  # MDP2
flat("nmosHV", 28.0, 0.5, 10, "IB_CAS", "RANGE_S", "CGR", False)   # MSN
flat("nmosHV", 41.5, 1.0, 0.5, "VSS", "RANGE", "RANGE_B", True)    # MRN
flat("nmosHV", 45.5, 1.0, 0.5, "DDN", "RANGE_B", "RANGE_S", True)  # MDN2
flat("nmosHV", 49.5, 2.0, 20, "VSS", "NBIAS", "DDN", False)        # MDN1
flat("nmosHV", 73.0, 2.0, 20, "VSS", "NBIAS", "NBIAS", False)      # MDD

# driver ties: n-well on VDD for the PMOS half, substrate on VSS for the NMOS half
place(pcell("ntap1", w="21.5u", l="1u"), -1.5, TIE_Y)
rect("m1", -1.42, TIE_Y + 0.05, 19.92, TIE_Y + 0.95)
rect("nwell", -2.2, DRIVER_Y - 1.0, 20.7, TIE_Y + 1.7)
m3_drop(-1.1, 36.1, TIE_Y + 0.5)
via1(-1.1, TIE_Y + 0.5)
rect("m2", -1.3, TIE_Y + 0.3, -0.9, TIE_Y + 0.7)
CAP_X = 113.6
CRS_Y = 50.0
SUB_RIGHT = CAP_X + 38.5
place(pcell("ptap1", w=f"{SUB_RIGHT - 21.5:.2f}u", l="1u"), 21.5, TIE_Y)
rect("m1", 21.58, TIE_Y + 0.05, SUB_RIGHT - 0.08, TIE_Y + 0.95)

# decoupling and ramp capacitors, top plates to VRING and RANGE_S, bottom plates to VSS
# The decoupling capacitor sits over the unit row, which has nothing above Metal3.
place(pcell("cmim", w="36u", l="36u"), CAP_X, 0.0)
place(pcell("cmim", w="15u", l="15u"), CAP_X + 20.0, CRS_Y)
stack_top = pcell("via_stack", b_layer="Metal2", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
                  vt1_columns=2, vt1_rows=2)
stack_m5 = pcell("via_stack", b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2)
place(stack_top, CAP_X + 2.5, track_y["VRING"])
track_x["VRING"].append(CAP_X + 2.5)
rect("tm1", CAP_X + 1.4, 35.0, CAP_X + 3.6, track_y["VRING"] + 1.0)
place(stack_top, CAP_X + 17.0, track_y["RANGE_S"])
track_x["RANGE_S"].append(CAP_X + 17.0)
rect("tm1", CAP_X + 16.0, track_y["RANGE_S"] - 1.0, CAP_X + 21.0, track_y["RANGE_S"] + 1.0)
rect("m5", CAP_X + 36.2, 30.0, CAP_X + 38.2, TIE_Y + 0.9)
rect("m5", CAP_X + 35.0, 30.0, CAP_X + 38.2, 32.0)
place(stack_m5, CAP_X + 37.2, TIE_Y + 0.5)
rect("m5", CAP_X + 26.0, CRS_Y + 15.0, CAP_X + 28.0, TIE_Y + 0.9)
place(stack_m5, CAP_X + 27.0, TIE_Y + 0.5)

# cascode-gate capacitor over the unit row: top plate to CGR, bottom plate to the n-well tie on VDD
CGR_CAP_X = 63.5
place(pcell("cmim", w="26u", l="26u"), CGR_CAP_X, 0.0)
rect("m5", CGR_CAP_X + 4.0, 24.0, CGR_CAP_X + 6.0, 36.6)
place(stack_m5, CGR_CAP_X + 5.0, 36.1)
place(stack_top, CGR_CAP_X + 14.5, track_y["CGR"])
track_x["CGR"].append(CGR_CAP_X + 14.5)
rect("tm1", CGR_CAP_X + 13.4, 24.0, CGR_CAP_X + 15.6, track_y["CGR"] + 1.0)

# upper channel
for net in TRACKS:
    xs = track_x[net]
    rect("m2", min(xs) - 0.3, track_y[net] - 0.2, max(xs) + 0.3, track_y[net] + 0.2)
rect("tgo", -4.0, -3.0, SUB_RIGHT + 1.0, TIE_Y + 2.0)

# ports
label("VDD", "m1text", TIE_LEFT + 0.4, -0.8)
label("VSS", "m1text", 100.0, TIE_Y + 0.5)
label("VG", "m2text", 1.0, GATE["VG"])
label("VGC", "m2text", 1.0, GATE["VGC"])
for net in ("IB_CAS", "RANGE", "RANGE_S", "VRING", "ILIM"):
    label(net, "m2text", min(track_x[net]), track_y[net])

finish(layout, sys.argv, (1300, 600))

# kumosc_restorer layout: A half, shared latch and bias, B half mirrored; MIM under the VSS rail
import sys

from kit import finish, new_layout, pya

layout, top = new_layout("kumosc_restorer")

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "pSD": (14, 0), "ThickGateOx": (44, 0),
    "Metal1.text": (8, 25), "Metal3.text": (30, 25),
}
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def box(name, x1, y1, x2, y2, trans=pya.DTrans()):
    top.shapes(layer[name]).insert(trans * pya.DBox(x1, y1, x2, y2))


def square(name, x, y, half, trans=pya.DTrans()):
    box(name, x - half, y - half, x + half, y + half, trans)


def label(name, text, x, y):
    top.shapes(layer[name]).insert(pya.DText(text, x, y))


# devices: name, left strip, gate, right strip, w, l, ng. A unit is a row of devices that
# share their touching strips; halves are listed from the centre outwards, each unit left to right
NMOS_SIDE_A = [
    [("MSN1", "setn", "ab", "s1", 1.5, 0.45, 1), ("MSN2", "s1", "bs", "s2", 1.5, 0.45, 1),
     ("MSN3", "s2", "qb", "VSS", 1.5, 0.45, 1)],
    [("MASN", "as", "ab", "VSS", 1, 0.45, 1), ("MKAN2", "VSS", "q", "kam", 1, 0.45, 1),
     ("MKAN1", "kam", "bb", "ka", 1, 0.45, 1)],
    [("MAN", "VSS", "A", "ab", 0.3, 8, 1)],
    [("MFA", "A", "kda", "fa", 0.3, 1, 1), ("MFA2", "fa", "ka", "VSS", 0.3, 0.45, 1),
     ("MKDAN", "VSS", "as", "kda", 0.3, 0.45, 1)],
    [("MCA", "xa", "ILIM", "A", 4, 0.45, 1)],
    [("MIA", "VSS", "da", "xa", 4, 0.45, 1)],
    [("MDA", "VSS", "da", "da", 0.3, 1, 1)],
    [("MKA", "VSS", "ILIM", "da", 0.3, 4, 1)],
]
NMOS_SIDE_B = [
    [("MRN1", "resetn", "bb", "r1", 1.5, 0.45, 1), ("MRN2", "r1", "as", "r2", 1.5, 0.45, 1),
     ("MRN3", "r2", "q", "VSS", 1.5, 0.45, 1)],
    [("MBSN", "bs", "bb", "VSS", 1, 0.45, 1), ("MKBN2", "VSS", "qb", "kbm", 1, 0.45, 1),
     ("MKBN1", "kbm", "ab", "kb", 1, 0.45, 1)],
    [("MBN", "VSS", "B", "bb", 0.3, 8, 1)],
    [("MFB", "B", "kdb", "fb", 0.3, 1, 1), ("MFB2", "fb", "kb", "VSS", 0.3, 0.45, 1),
     ("MKDBN", "VSS", "bs", "kdb", 0.3, 0.45, 1)],
    [("MCB", "xb", "ILIM", "B", 4, 0.45, 1)],
    [("MIB", "VSS", "db", "xb", 4, 0.45, 1)],
    [("MDB", "VSS", "db", "db", 0.3, 1, 1)],
    [("MKB", "VSS", "ILIM", "db", 0.3, 4, 1)],
]
# shared devices, left to right, each unit with its mirror flag
NMOS_CENTRE = [
    ([("MC", "VSS", "ILIM", "pb", 1, 4, 1)], False),
    ([("MQN1", "q", "setn", "qm", 1, 0.45, 1), ("MQN2", "qm", "qb", "VSS", 1, 0.45, 1),
      ("MON", "VSS", "qd", "CLK", 1, 0.45, 1)], False),
    ([("MPRN", "VSS", "q", "qd", 0.5, 1, 1)], True),
    ([("MD", "VSS", "ILIM", "ILIM", 2, 4, 1)], False),
    ([("MQBN1", "qb", "resetn", "qbm", 1, 0.45, 1), ("MQBN2", "qbm", "q", "VSS", 1, 0.45, 1)],
     False),
]
PMOS_SIDE_A = [
    [("MSP1", "setn", "ab", "VDD", 1, 0.45, 1), ("MSP2", "VDD", "bs", "setn", 1, 0.45, 1),
     ("MSP3", "setn", "qb", "VDD", 1, 0.45, 1)],
    [("MKAP2", "ka", "q", "VDD", 1, 0.45, 1), ("MKAP1", "VDD", "bb", "ka", 1, 0.45, 1)],
    [("MAP", "ab", "A", "VDD", 1, 0.45, 1), ("MLIFTA", "VDD", "ka", "A", 1, 0.45, 1),
     ("MXA", "A", "B", "ya", 1, 0.45, 1)],
    [("MASP", "as", "ab", "VDD", 0.3, 1, 1)],
    [("MKDAP", "kda", "as", "VDD", 0.6, 0.45, 1)],
    [("MLA", "VDD", "pb", "ya", 1, 4, 1)],
    [("MPA", "TAIL", "TAPB", "da", 2, 0.45, 1)],
    [("MTA", "VDD", "pb", "TAIL", 1, 4, 1)],
]
PMOS_SIDE_B = [
    [("MRP1", "resetn", "bb", "VDD", 1, 0.45, 1), ("MRP2", "VDD", "as", "resetn", 1, 0.45, 1),
     ("MRP3", "resetn", "q", "VDD", 1, 0.45, 1)],
    [("MKBP2", "kb", "qb", "VDD", 1, 0.45, 1), ("MKBP1", "VDD", "ab", "kb", 1, 0.45, 1)],
    [("MBP", "bb", "B", "VDD", 1, 0.45, 1), ("MLIFTB", "VDD", "kb", "B", 1, 0.45, 1),
     ("MXB", "B", "A", "yb", 1, 0.45, 1)],
    [("MBSP", "bs", "bb", "VDD", 0.3, 1, 1)],
    [("MKDBP", "kdb", "bs", "VDD", 0.6, 0.45, 1)],
    [("MLB", "VDD", "pb", "yb", 1, 4, 1)],
    [("MPB", "TAIL", "TAP", "db", 2, 0.45, 1)],
    [("MTB", "VDD", "pb", "TAIL", 1, 4, 1)],
]
PMOS_CENTRE = [
    ([("MQP1", "q", "setn", "VDD", 1, 0.45, 1), ("MQP2", "VDD", "qb", "q", 1, 0.45, 1)], False),
    ([("MOP", "VDD", "qd", "CLK", 2, 0.45, 1)], True),
    ([("MPRP", "VDD", "q", "qd", 1, 1, 1)], False),
    ([("MPD", "VDD", "pb", "pb", 1, 4, 1)], True),
    ([("MQBP1", "qb", "resetn", "VDD", 1, 0.45, 1), ("MQBP2", "VDD", "q", "qb", 1, 0.45, 1)],
     True),
]
# series nodes that live only in a shared strip
INTERNAL = {"s1", "s2", "r1", "r2", "kam", "kbm", "fa", "fb", "qm", "qbm"}

GAP = 0.3
VSS_RAIL = (0.0, 1.0)
TRACK_PITCH = 0.6
XC = 0.0


def standing(dev):
    # the long-channel bias and sensor devices stand with their channel across the row
    return dev[5] >= 4


def pitch(dev):
    return dev[6] * (dev[5] + 0.38)


def footprint(unit):
    # extent left and right of the first diffusion origin, and height from the row's edge
    if standing(unit[0]):
        w, l, ng = unit[0][4:7]
        return 0.25, w / ng + 0.6, 0.3 + l + 0.38
    return 0.0, 0.3 + sum(pitch(d) for d in unit), max(d[4] / d[6] for d in unit)


def unit_positions(unit, x, mirrored):
    # origins of the devices in a unit whose footprint starts at x
    left, right, _ = footprint(unit)
    if standing(unit[0]):
        return [(unit[0], x + right if mirrored else x + left, mirrored)]
    out, offset = [], 0.0
    for dev in unit:
        if mirrored:
            out.append((dev, x + right - offset, True))
        else:
            out.append((dev, x + left + offset, False))
        offset += pitch(dev)
    return out


def row_positions(side_a, side_b, centre):
    # the shared units straddle XC and B mirrors A about it
    placed = []
    span = sum(sum(footprint(u)[:2]) for u, _ in centre) + GAP * (len(centre) - 1)
    x = XC - span / 2
    for unit, mirrored in centre:
        placed += unit_positions(unit, x, mirrored)
        x += sum(footprint(unit)[:2]) + GAP
    x = XC - span / 2 - GAP
    for unit_a, unit_b in zip(side_a, side_b):
        width = sum(footprint(unit_a)[:2])
        x -= width
        placed += unit_positions(unit_a, x, False)
        placed += unit_positions(unit_b, 2 * XC - x - width, True)
        x -= GAP
    return placed


pins = {}   # net -> [(x, y, "n" or "p" for the row it sits in)]
anchors = {}


def place(dev, x0, mirrored, pmos, edge, rail):
    # NMOS hang from a common top edge and PMOS stand on a common bottom edge, so every
    # pin faces the channel at the same height
    name, left, gate, right, w, l, ng = dev
    cell = layout.create_cell("pmosHV" if pmos else "nmosHV", "SG13_dev",
                              {"w": "%gu" % w, "l": "%gu" % l, "ng": ng})
    finger = w / ng
    height = footprint([dev])[2]
    # local frame: diffusion from y=0 to y=finger width, gate contact above it
    if standing(dev):
        # channel along y with the drain towards the channel and the source towards the rail
        if pmos:
            yref = edge + height
            rotation = pya.DTrans.M135 if mirrored else pya.DTrans.R270
        else:
            yref = edge - height
            rotation = pya.DTrans.R90 if mirrored else pya.DTrans.M45
    elif pmos:
        yref = edge + finger
        rotation = pya.DTrans.R180 if mirrored else pya.DTrans.M0
    else:
        yref = edge - finger
        rotation = pya.DTrans.M90 if mirrored else pya.DTrans.R0
    trans = pya.DTrans(rotation, pya.DVector(x0, yref))
    rail_local = yref - rail if pmos else rail - yref
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    strips = [0.15 + k * (l + 0.38) for k in range(ng + 1)]
    gates = [0.34 + l / 2 + k * (l + 0.38) for k in range(ng)]
    if standing(dev):
        # gate contact at the drain end, next to the channel
        gates = [0.04 + l]

    # gate strap, contact and pad
    neck = min(max(l, 0.3), 0.45)
    for xg in gates:
        box("GatPoly", xg - neck / 2, finger + 0.1, xg + neck / 2, finger + 0.55, trans)
    if ng > 1:
        box("GatPoly", gates[0] - neck / 2, finger + 0.15, gates[-1] + neck / 2, finger + 0.55, trans)
    xg, yg = gates[0], finger + 0.40
    square("Cont", xg, yg, 0.08, trans)
    box("Metal1", xg - 0.155, finger + 0.22, xg + 0.155, finger + 0.58, trans)
    terminals = [(xg, yg, gate)]

    yv = max(finger - 0.145, 0.145)
    for k, xs in enumerate(strips):
        net = left if k % 2 == 0 else right
        if net in ("VSS", "VDD") and standing(dev):
            strip = trans * pya.DPoint(xs, finger / 2)
            box("Metal1", strip.x - 0.08, min(strip.y, rail), strip.x + 0.08, max(strip.y, rail))
        elif net in ("VSS", "VDD"):
            box("Metal1", xs - 0.08, rail_local, xs + 0.08, 0.1, trans)
        else:
            # pad grows away from the gate pad, for Metal1 area on narrow fingers
            box("Metal1", xs - 0.105, yv - 0.305, xs + 0.105, yv + 0.145, trans)
            if net not in INTERNAL:
                terminals.append((xs, yv, net))

    for xs, ys, net in terminals:
        square("Via1", xs, ys, 0.095, trans)
        point = trans * pya.DPoint(xs, ys)
        pins.setdefault(net, []).append((point.x, point.y, "p" if pmos else "n"))
        anchors[(name, net)] = (point.x, point.y)


# NMOS row
ALL_NMOS = [d for unit in NMOS_SIDE_A + NMOS_SIDE_B + [u for u, _ in NMOS_CENTRE] for d in unit]
NMOS_EDGE = VSS_RAIL[1] + 1.0 + max(footprint([d])[2] for d in ALL_NMOS)
for dev, x0, mirrored in row_positions(NMOS_SIDE_A, NMOS_SIDE_B, NMOS_CENTRE):
    place(dev, x0, mirrored, False, NMOS_EDGE, VSS_RAIL[1] - 0.1)

# channel: Metal3 tracks, bottom to top. Nets of the NMOS row alone sit low, nets of the
# PMOS row alone high. Complements never run on neighbouring tracks, and the static pb
# separates ab from bb. The input pair's slow nodes (da, db, TAIL) sit between ILIM and the
# taps, away from the latch's full-swing lines: with TAIL beside setn, resetn and bs its
# kicks delayed the B side's decision, and the duty cycle rose by 5%.
TRACKS = [
    ["xa", "kda", "qd", "kdb", "xb"],
    ["ka", "CLK", "kb"],
    ["as"],
    ["A"],
    ["q"],
    ["ab"],
    ["pb"],
    ["bb"],
    ["qb"],
    ["B"],
    ["bs"],
    ["ya", "setn", "resetn", "yb"],
    ["ILIM"],
    ["da", "db"],
    ["TAIL"],
    ["TAPB", "TAP"],
]
ALL_PMOS = [d for unit in PMOS_SIDE_A + PMOS_SIDE_B + [u for u, _ in PMOS_CENTRE] for d in unit]
nets = {net for dev in ALL_NMOS + ALL_PMOS for net in dev[1:4]} - {"VDD", "VSS"} - INTERNAL
assert sorted(net for row in TRACKS for net in row) == sorted(nets)
channel_bottom = NMOS_EDGE + 0.6
track = {net: channel_bottom + TRACK_PITCH * k for k, row in enumerate(TRACKS) for net in row}
channel_top = channel_bottom + TRACK_PITCH * (len(TRACKS) - 1)

# PMOS row, flipped so the gates face the channel
pmos_height = max(footprint([d])[2] for d in ALL_PMOS)
PMOS_EDGE = channel_top + 1.2
VDD_RAIL = (PMOS_EDGE + pmos_height + 1.0, PMOS_EDGE + pmos_height + 2.0)
for dev, x0, mirrored in row_positions(PMOS_SIDE_A, PMOS_SIDE_B, PMOS_CENTRE):
    place(dev, x0, mirrored, True, PMOS_EDGE, VDD_RAIL[0] + 0.1)

# verticals and tracks
x_left, x_right = top.dbbox().left - 0.6, top.dbbox().right + 0.6
# PMOS pins come down on Metal2 where no NMOS vertical of another net climbs that high
# beside them, otherwise through a stack onto Metal4
risers = [(x, track[net] + 0.145, net) for net in pins for x, y, kind in pins[net] if kind == "n"]
spans = {}
for net, points in pins.items():
    yt = track[net]
    landed = []
    for x, y, kind in sorted(points):
        clear = all(abs(x - xn) >= 0.41 or other == net or top_n + 0.21 <= yt - 0.145
                    for xn, top_n, other in risers)
        if kind == "n" or clear:
            # at least 0.72 um long, for the Metal2 area rule
            low, high = min(y, yt) - 0.145, max(y, yt) + 0.145
            if high - low < 0.72:
                low, high = (high - 0.72, high) if y > yt else (low, low + 0.72)
            box("Metal2", x - 0.1, low, x + 0.1, high)
            if landed and x - landed[-1][0] < 0.45:
                # verticals of one net this close are joined along their common length, with no
                # slot between them, and share the first one's via
                previous, previous_low, previous_high = landed[-1]
                box("Metal2", previous - 0.1, min(max(low, previous_low), yt - 0.145),
                    x + 0.1, max(min(high, previous_high), yt + 0.145))
            else:
                square("Via2", x, yt, 0.095)
            landed.append((x, low, high))
        else:
            box("Metal2", x - 0.1, y - 0.37, x + 0.1, y + 0.37)
            square("Via2", x, y, 0.095)
            box("Metal3", x - 0.1, y - 0.37, x + 0.1, y + 0.37)
            square("Via3", x, y, 0.095)
            box("Metal4", x - 0.1, yt - 0.145, x + 0.1, y + 0.145)
            square("Via3", x, yt, 0.095)
    xmin = min(p[0] for p in points) - 0.15
    xmax = max(p[0] for p in points) + 0.15
    if xmax - xmin < 0.72:
        xmin, xmax = (xmin + xmax) / 2 - 0.36, (xmin + xmax) / 2 + 0.36
    spans[net] = (xmin, xmax)
    box("Metal3", xmin, yt - 0.1, xmax, yt + 0.1)

for row in TRACKS:
    ends = sorted(spans[net] for net in row)
    assert all(right + 0.4 < left for (_, right), (left, _) in zip(ends, ends[1:])), row

# rails and taps
box("Metal1", x_left, VSS_RAIL[0], x_right, VSS_RAIL[1])
box("Metal1", x_left, VDD_RAIL[0], x_right, VDD_RAIL[1])
ptap = layout.create_cell("ptap1", "SG13_dev", {"w": "%gu" % (x_right - x_left - 1.0), "l": "0.8u"})
top.insert(pya.DCellInstArray(ptap.cell_index(), pya.DTrans(pya.DVector(x_left + 0.5, VSS_RAIL[0] + 0.1))))
ntap = layout.create_cell("ntap1", "SG13_dev", {"w": "%gu" % (x_right - x_left - 1.0), "l": "1u"})
top.insert(pya.DCellInstArray(ntap.cell_index(), pya.DTrans(pya.DVector(x_left + 0.5, VDD_RAIL[0]))))
well_bottom = PMOS_EDGE - 1.4
box("NWell", x_left - 0.5, well_bottom, x_right + 0.5, VDD_RAIL[1] + 0.8)
box("ThickGateOx", x_left - 0.5, well_bottom, x_right + 0.5, VDD_RAIL[1] + 0.8)
# one implant over the whole PMOS row, to fill the notches between units
box("pSD", x_left + 0.3, PMOS_EDGE - 0.4, x_right - 0.3, PMOS_EDGE + pmos_height + 0.4)
box("ThickGateOx", x_left, VSS_RAIL[1] + 0.4, x_right, NMOS_EDGE + 0.8)

# ILIM reservoir CD under the VSS rail: top plate from the MD drain on Metal2, bottom plate to VSS
cap = layout.create_cell("cmim", "SG13_dev", {"w": "10u", "l": "10u"})
cap_y = VSS_RAIL[0] - 2.2 - 10.0
top.insert(pya.DCellInstArray(cap.cell_index(), pya.DTrans(pya.DVector(XC - 5.0, cap_y))))
xd, yd = anchors[("MD", "ILIM")]
up = layout.create_cell("via_stack", "SG13_dev",
                        {"vn_columns": 2, "vn_rows": 2, "b_layer": "Metal2", "t_layer": "TopMetal1"})
stack_y = VSS_RAIL[0] - 1.0
box("Metal2", xd - 0.1, stack_y, xd + 0.1, yd + 0.145)
top.insert(pya.DCellInstArray(up.cell_index(), pya.DTrans(pya.DVector(xd, stack_y))))
box("TopMetal1", xd - 0.82, cap_y + 9.5, xd + 0.82, stack_y + 0.82)
down = layout.create_cell("via_stack", "SG13_dev",
                          {"vn_columns": 4, "vn_rows": 2, "b_layer": "Metal1", "t_layer": "Metal5"})
tie_x = XC - 3.0 if xd > XC else XC + 3.0
top.insert(pya.DCellInstArray(down.cell_index(), pya.DTrans(pya.DVector(tie_x, 0.5))))
box("Metal5", tie_x - 1.5, cap_y + 9.0, tie_x + 1.5, 0.8)

# ports
label("Metal1.text", "VSS", x_left + 1.0, 0.5)
label("Metal1.text", "VDD", x_left + 1.0, sum(VDD_RAIL) / 2)
for net in ("TAP", "TAPB", "ILIM", "CLK"):
    label("Metal3.text", net, sum(spans[net]) / 2, track[net])

finish(layout, sys.argv)

# kumosc_restorer layout: NMOS row, routing channel, PMOS row, MIM at the right end
import os
import sys

pdk = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [pdk, pdk + "/pycell4klayout-api/source/python"]
import pya
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("kumosc_restorer")

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1.text": (8, 25), "Metal3.text": (30, 25),
}
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def box(name, x1, y1, x2, y2, trans=pya.DTrans()):
    top.shapes(layer[name]).insert(trans * pya.DBox(x1, y1, x2, y2))


def square(name, x, y, half, trans=pya.DTrans()):
    box(name, x - half, y - half, x + half, y + half, trans)


def label(name, text, x, y):
    top.shapes(layer[name]).insert(pya.DText(text, x, y))


# devices: name, type, drain, gate, source, w, l, ng
NMOS_SIDE_A = [
    ("MCA", "A", "ILIM", "xa", 4, 0.45, 1),
    ("MFA", "A", "kda", "fa", 0.3, 1, 1),
    ("MAN", "ab", "A", "VSS", 0.3, 8, 1),
    ("MIA", "xa", "TAP", "VSS", 10, 0.45, 2),
    ("MFA2", "fa", "ka", "VSS", 0.3, 0.45, 1),
    ("MASN", "as", "ab", "VSS", 1, 0.45, 1),
    ("MKDAN", "kda", "as", "VSS", 0.3, 0.45, 1),
    ("MKAN1", "ka", "bb", "kam", 1, 0.45, 1),
    ("MKAN2", "kam", "q", "VSS", 1, 0.45, 1),
    ("MSN1", "setn", "ab", "s1", 1.5, 0.45, 1),
    ("MSN2", "s1", "bs", "s2", 1.5, 0.45, 1),
    ("MSN3", "s2", "qb", "VSS", 1.5, 0.45, 1),
]
NMOS_SIDE_B = [
    ("MCB", "B", "ILIM", "xb", 4, 0.45, 1),
    ("MFB", "B", "kdb", "fb", 0.3, 1, 1),
    ("MBN", "bb", "B", "VSS", 0.3, 8, 1),
    ("MIB", "xb", "TAPB", "VSS", 10, 0.45, 2),
    ("MFB2", "fb", "kb", "VSS", 0.3, 0.45, 1),
    ("MBSN", "bs", "bb", "VSS", 1, 0.45, 1),
    ("MKDBN", "kdb", "bs", "VSS", 0.3, 0.45, 1),
    ("MKBN1", "kb", "ab", "kbm", 1, 0.45, 1),
    ("MKBN2", "kbm", "qb", "VSS", 1, 0.45, 1),
    ("MRN1", "resetn", "bb", "r1", 1.5, 0.45, 1),
    ("MRN2", "r1", "as", "r2", 1.5, 0.45, 1),
    ("MRN3", "r2", "q", "VSS", 1.5, 0.45, 1),
]
NMOS_END = [
    ("MQBN1", "qb", "resetn", "qbm", 1, 0.45, 1),
    ("MQBN2", "qbm", "q", "VSS", 1, 0.45, 1),
    ("MQN2", "qm", "qb", "VSS", 1, 0.45, 1),
    ("MQN1", "q", "setn", "qm", 1, 0.45, 1),
    ("MPRN", "qd", "q", "VSS", 0.5, 1, 1),
    ("MON", "CLK", "qd", "VSS", 1, 0.45, 1),
    ("MC", "pb", "ILIM", "VSS", 1, 4, 1),
    ("MD", "ILIM", "ILIM", "VSS", 2, 4, 1),
]
PMOS_SIDE_A = [
    ("MXA", "A", "B", "ya", 1, 0.45, 1),
    ("MLIFTA", "A", "ka", "VDD", 1, 0.45, 1),
    ("MAP", "ab", "A", "VDD", 1, 0.45, 1),
    ("MLA", "ya", "pb", "VDD", 2, 4, 1),
    ("MASP", "as", "ab", "VDD", 0.3, 1, 1),
    ("MKDAP", "kda", "as", "VDD", 0.6, 0.45, 1),
    ("MKAP1", "ka", "bb", "VDD", 1, 0.45, 1),
    ("MKAP2", "ka", "q", "VDD", 1, 0.45, 1),
    ("MSP1", "setn", "ab", "VDD", 1, 0.45, 1),
    ("MSP2", "setn", "bs", "VDD", 1, 0.45, 1),
    ("MSP3", "setn", "qb", "VDD", 1, 0.45, 1),
]
PMOS_SIDE_B = [
    ("MXB", "B", "A", "yb", 1, 0.45, 1),
    ("MLIFTB", "B", "kb", "VDD", 1, 0.45, 1),
    ("MBP", "bb", "B", "VDD", 1, 0.45, 1),
    ("MLB", "yb", "pb", "VDD", 2, 4, 1),
    ("MBSP", "bs", "bb", "VDD", 0.3, 1, 1),
    ("MKDBP", "kdb", "bs", "VDD", 0.6, 0.45, 1),
    ("MKBP1", "kb", "ab", "VDD", 1, 0.45, 1),
    ("MKBP2", "kb", "qb", "VDD", 1, 0.45, 1),
    ("MRP1", "resetn", "bb", "VDD", 1, 0.45, 1),
    ("MRP2", "resetn", "as", "VDD", 1, 0.45, 1),
    ("MRP3", "resetn", "q", "VDD", 1, 0.45, 1),
]
PMOS_END = [
    ("MQBP1", "qb", "resetn", "VDD", 1, 0.45, 1),
    ("MQBP2", "qb", "q", "VDD", 1, 0.45, 1),
    ("MQP2", "q", "qb", "VDD", 1, 0.45, 1),
    ("MQP1", "q", "setn", "VDD", 1, 0.45, 1),
    ("MPRP", "qd", "q", "VDD", 1, 1, 1),
    ("MOP", "CLK", "qd", "VDD", 2, 0.45, 1),
    ("MPD", "pb", "pb", "VDD", 1, 4, 1),
]

GAP = 1.2
VSS_RAIL = (0.0, 1.0)
NMOS_BASE = 2.0
TRACK_PITCH = 1.0


def device_width(l, ng):
    return 0.3 + ng * (l + 0.38)


def row_positions(side_a, side_b, end, xc):
    # x of every device's diffusion origin: B mirrors A about xc, the shared stages follow B
    placed = []
    x = xc - GAP / 2
    for dev_a, dev_b in zip(side_a, side_b):
        x -= device_width(dev_a[5], dev_a[6])
        placed.append((dev_a, x, False))
        placed.append((dev_b, 2 * xc - x, True))
        x -= GAP
    x = 2 * xc - x + GAP
    for dev in end:
        placed.append((dev, x, False))
        x += device_width(dev[5], dev[6]) + GAP
    return placed


pins = {}   # net -> (x, y, "n" for a Metal2 vertical from below or "p" for Metal4 from above)


def place(dev, x0, mirrored, pmos, yref):
    name, drain, gate, source, w, l, ng = dev
    cell = layout.create_cell("pmosHV" if pmos else "nmosHV", "SG13_dev",
                              {"w": "%gu" % w, "l": "%gu" % l, "ng": ng})
    # local frame: diffusion from y=0 to y=finger width, gate contact above it
    if pmos:
        trans = pya.DTrans(pya.DTrans.R180 if mirrored else pya.DTrans.M0, pya.DVector(x0, yref))
    else:
        trans = pya.DTrans(pya.DTrans.M90 if mirrored else pya.DTrans.R0, pya.DVector(x0, yref))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    finger = w / ng
    strips = [0.15 + k * (l + 0.38) for k in range(ng + 1)]
    gates = [0.34 + l / 2 + k * (l + 0.38) for k in range(ng)]
    rail = -1.3 if pmos else VSS_RAIL[1] - NMOS_BASE

    # gate strap, contact and pad
    neck = min(max(l, 0.3), 0.45)
    for xg in gates:
        box("GatPoly", xg - neck / 2, finger + 0.1, xg + neck / 2, finger + 0.55, trans)
    if ng > 1:
        box("GatPoly", gates[0] - neck / 2, finger + 0.15, gates[-1] + neck / 2, finger + 0.55, trans)
    xg, yg = gates[0], finger + 0.40
    square("Cont", xg, yg, 0.08, trans)
    box("Metal1", xg - 0.155, finger + 0.22, xg + 0.155, finger + 0.58, trans)
    if l < 1.5:
        # gate pin moved out past the source strip, so its vertical does not run
        # 0.2 um from the drain's all the way to the channel
        box("Metal1", -0.605, finger + 0.22, xg, finger + 0.58, trans)
        xg = -0.45
    terminals = [(xg, yg, gate)]

    yv = max(finger - 0.145, 0.145)
    for k, xs in enumerate(strips):
        net = source if k % 2 == 0 else drain
        if net in ("VSS", "VDD"):
            # straight Metal1 down to the rail
            box("Metal1", xs - 0.08, rail, xs + 0.08, 0.1, trans)
        else:
            # pad grows away from the gate pad, for Metal1 area on narrow fingers
            box("Metal1", xs - 0.105, yv - 0.305, xs + 0.105, yv + 0.145, trans)
            terminals.append((xs, yv, net))

    for xs, ys, net in terminals:
        square("Via1", xs, ys, 0.095, trans)
        if pmos:
            box("Metal2", xs - 0.1, ys - 0.37, xs + 0.1, ys + 0.37, trans)
            square("Via2", xs, ys, 0.095, trans)
            box("Metal3", xs - 0.1, ys - 0.37, xs + 0.1, ys + 0.37, trans)
            square("Via3", xs, ys, 0.095, trans)
        point = trans * pya.DPoint(xs, ys)
        pins.setdefault(net, []).append((point.x, point.y, "p" if pmos else "n"))


# NMOS row
XC = 3.0 + max(sum(device_width(d[5], d[6]) + GAP for d in side) for side in (NMOS_SIDE_A, PMOS_SIDE_A))
for dev, x0, mirrored in row_positions(NMOS_SIDE_A, NMOS_SIDE_B, NMOS_END, XC):
    place(dev, x0, mirrored, False, NMOS_BASE)
nmos_top = max(NMOS_BASE + d[4] / d[6] + 0.6 for d in NMOS_SIDE_A + NMOS_END)

# channel: Metal3 tracks
ALL = NMOS_SIDE_A + NMOS_SIDE_B + NMOS_END + PMOS_SIDE_A + PMOS_SIDE_B + PMOS_END
nets = {net for dev in ALL for net in dev[1:4]} - {"VDD", "VSS"}
# tracks, bottom to top; nets on one track share it side by side. A net never runs
# beside its own complement, to keep Miller coupling off the slow nodes.
TRACKS = [
    ["s2", "TAP", "TAPB", "r2", "qm"],
    ["s1", "xa", "xb", "r1", "qbm"],
    ["A", "resetn"],
    ["kam", "ya", "yb", "kbm", "CLK"],
    ["B"],
    ["fa", "fb", "qd"],
    ["as"],
    ["ILIM"],
    ["ab"],
    ["pb"],
    ["ka", "kb"],
    ["bb"],
    ["kda", "kdb"],
    ["q"],
    ["bs"],
    ["setn"],
    ["qb"],
]
assert sorted(net for row in TRACKS for net in row) == sorted(nets)
channel_bottom = nmos_top + 0.6
track = {net: channel_bottom + TRACK_PITCH * k for k, row in enumerate(TRACKS) for net in row}
channel_top = channel_bottom + TRACK_PITCH * len(TRACKS)

# PMOS row, flipped so the gates face the channel
pmos_finger = max(d[4] / d[6] for d in PMOS_SIDE_A + PMOS_END)
PMOS_BASE = channel_top + 0.6 + pmos_finger + 0.6
for dev, x0, mirrored in row_positions(PMOS_SIDE_A, PMOS_SIDE_B, PMOS_END, XC):
    place(dev, x0, mirrored, True, PMOS_BASE)

# verticals and tracks
xs_all = [x for net in pins for x, _, _ in pins[net]]
x_left, x_right = min(xs_all) - 2.0, max(xs_all) + 2.0
x_mid = (min(xs_all) + max(xs_all)) / 2
spans = {}
for net, points in pins.items():
    yt = track[net]
    for x, y, kind in points:
        if kind == "n":
            box("Metal2", x - 0.1, y - 0.145, x + 0.1, yt + 0.145)
            square("Via2", x, yt, 0.095)
        else:
            box("Metal4", x - 0.1, yt - 0.145, x + 0.1, y + 0.145)
            square("Via3", x, yt, 0.095)
    xmin = min(p[0] for p in points) - 0.15
    xmax = max(p[0] for p in points) + 0.15
    if xmax - xmin < 2.0:
        # a lone gate pin gets a stub towards the middle, long enough for its label
        if xmin < x_mid:
            xmax = xmin + 2.0
        else:
            xmin = xmax - 2.0
    spans[net] = (xmin, xmax)
    box("Metal3", xmin, yt - 0.15, xmax, yt + 0.15)

for row in TRACKS:
    ends = sorted(spans[net] for net in row)
    assert all(right + 0.5 < left for (_, right), (left, _) in zip(ends, ends[1:])), row

# rails and taps
VDD_RAIL = (PMOS_BASE + 1.2, PMOS_BASE + 2.2)
cap_x = x_right + 2.0
x_end = cap_x + 12.0
box("Metal1", x_left, VSS_RAIL[0], x_end, VSS_RAIL[1])
box("Metal1", x_left, VDD_RAIL[0], x_right, VDD_RAIL[1])
ptap = layout.create_cell("ptap1", "SG13_dev", {"w": "%gu" % (x_end - x_left - 1.0), "l": "0.8u"})
top.insert(pya.DCellInstArray(ptap.cell_index(), pya.DTrans(pya.DVector(x_left + 0.5, VSS_RAIL[0] + 0.1))))
ntap = layout.create_cell("ntap1", "SG13_dev", {"w": "%gu" % (x_right - x_left - 1.0), "l": "1u"})
top.insert(pya.DCellInstArray(ntap.cell_index(), pya.DTrans(pya.DVector(x_left + 0.5, VDD_RAIL[0]))))
box("NWell", x_left - 0.5, PMOS_BASE - pmos_finger - 1.4, x_right + 0.5, VDD_RAIL[1] + 0.8)
box("ThickGateOx", x_left - 0.5, PMOS_BASE - pmos_finger - 1.4, x_right + 0.5, VDD_RAIL[1] + 0.8)
box("ThickGateOx", x_left, NMOS_BASE - 0.6, x_right, nmos_top + 0.2)

# ILIM reservoir CD: top plate to the ILIM track, bottom plate to VSS
cap = layout.create_cell("cmim", "SG13_dev", {"w": "10u", "l": "10u"})
cap_y = track["ILIM"] - 5.0
top.insert(pya.DCellInstArray(cap.cell_index(), pya.DTrans(pya.DVector(cap_x, cap_y))))
up = layout.create_cell("via_stack", "SG13_dev",
                        {"vn_columns": 2, "vn_rows": 2, "b_layer": "Metal3", "t_layer": "TopMetal1"})
ilim_y = track["ILIM"]
box("Metal3", spans["ILIM"][1] - 1.0, ilim_y - 0.15, cap_x - 2.5, ilim_y + 0.15)
top.insert(pya.DCellInstArray(up.cell_index(), pya.DTrans(pya.DVector(cap_x - 2.5, ilim_y))))
box("TopMetal1", cap_x - 3.32, ilim_y - 0.82, cap_x + 1.0, ilim_y + 0.82)
down = layout.create_cell("via_stack", "SG13_dev",
                          {"vn_columns": 4, "vn_rows": 2, "b_layer": "Metal1", "t_layer": "Metal5"})
top.insert(pya.DCellInstArray(down.cell_index(), pya.DTrans(pya.DVector(cap_x + 5.0, 0.5))))
box("Metal5", cap_x + 3.5, 0.2, cap_x + 6.5, cap_y)

# ports
label("Metal1.text", "VSS", x_left + 1.0, 0.5)
label("Metal1.text", "VDD", x_left + 1.0, sum(VDD_RAIL) / 2)
for net in ("TAP", "TAPB", "ILIM", "CLK"):
    label("Metal3.text", net, min(p[0] for p in pins[net]), track[net])

layout.write(sys.argv[1])

# optional picture: python3 layout/kumosc_restorer.py OUT.gds doc/layout_restorer.png
if len(sys.argv) > 2:
    view = pya.LayoutView()
    view.load_layout(sys.argv[1])
    view.max_hier()
    view.zoom_fit()
    view.save_image(sys.argv[2], 1200, 700)

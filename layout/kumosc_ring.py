# kumosc_ring: five ring stages in a row, TAP and TAPB on the tracks of n1 and n2
import sys

from kit import finish, new_layout, pya

layout, top = new_layout("kumosc_ring")

LAYERS = {"GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
          "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "pSD": (14, 0),
          "ThickGateOx": (44, 0), "Metal1.text": (8, 25), "Metal2.text": (10, 25),
          "Metal4.text": (50, 25)}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
cells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(name, "SG13_dev", params)
    return cells[key]


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hwire(name, x1, x2, y, width):
    box(name, x1, y - width / 2, x2, y + width / 2)


def vwire(name, x, y1, y2, width):
    box(name, x - width / 2, y1, x + width / 2, y2)


def label(name, text, x, y):
    top.shapes(layer[name + ".text"]).insert(pya.DText(text, x, y))


METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def via(x, y, bottom, top_layer, size=1):
    """A via_stack; lone middle pads are grown to the minimum metal area."""
    params = {"b_layer": bottom, "t_layer": top_layer, "vn_columns": size, "vn_rows": size}
    if top_layer == "TopMetal1":
        params.update(vt1_columns=1, vt1_rows=1)
    place(pcell("via_stack", **params), x, y)
    if size == 1 and bottom != "GatPoly":
        for name in METALS[METALS.index(bottom) + 1:METALS.index(top_layer)]:
            box(name, x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def mos(kind, x, y, width, fingers=1):
    place(pcell(kind, w=f"{width}u", l="0.45u", ng=fingers), x, y)
    pitch = 0.83
    stripes = [x + 0.15 + pitch * i for i in range(fingers + 1)]
    gates = [x + 0.565 + pitch * i for i in range(fingers)]
    return stripes, gates


# rows (um): NMOS active from 0 to its width, PMOS active from P_BOT up
N_TOP = 8.0
P_BOT = 16.2
P_TOP = P_BOT + 24.0
VSS_RAIL = (-2.2, -1.2)
VRING_RAIL = (P_TOP + 1.2, P_TOP + 2.2)
P_DRAIN = P_BOT + 2.85
P_SOURCE = P_BOT + 8.85
N_BAR = N_TOP + 0.33
P_BAR = P_BOT - 0.33
TRACKS = [9.1 + 1.5 * j for j in range(5)]
PITCH = 10.0
ROW_END = 5 * PITCH + 1.0
X_IN = 5.0


def gate_bar(gates, y):
    """Poly bar joining the fingers beyond the active, one contact per finger, Metal1 over the contacts."""
    box("GatPoly", gates[0] - 0.225, y - 0.15, gates[-1] + 0.225, y + 0.15)
    for x in gates:
        via(x, y, "GatPoly", "Metal1")
    hwire("Metal1", gates[0] - 0.13, gates[-1] + 0.13, y, 0.16)


def stage(k, x0):
    node_in = TRACKS[k]
    node_out = TRACKS[(k + 1) % 5]

    # NMOS row: range switch, range fingers, main fingers, PMOS-source switch
    sn_switch, sn_gate = mos("nmosHV", x0 + 0.0, 0.0, 4)
    nr_stripes, nr_gates = mos("nmosHV", x0 + 1.73, 0.0, 24, 3)
    nm_stripes, nm_gates = mos("nmosHV", x0 + 5.12, 0.0, 8)
    sp_switch, sp_gate = mos("nmosHV", x0 + 6.85, 0.0, 4)

    # PMOS row: main fingers, range fingers
    pm_stripes, pm_gates = mos("pmosHV", x0 + 2.9, P_BOT, 24)
    pr_stripes, pr_gates = mos("pmosHV", x0 + 4.63, P_BOT, 72, 3)

    # sources on the rails
    for x in (sn_switch[0], nm_stripes[0]):
        vwire("Metal1", x, VSS_RAIL[1] - 0.1, 0.2, 0.16)
    vwire("Metal1", pm_stripes[0], P_TOP - 0.2, VRING_RAIL[0] + 0.1, 0.16)

    # gates: ring input on both rows, RANGE_S on the switches
    gate_bar(nr_gates + nm_gates, N_BAR)
    gate_bar(pm_gates + pr_gates, P_BAR)
    vwire("Metal1", x0 + X_IN, N_BAR - 0.08, P_BAR + 0.08, 0.3)
    via(x0 + X_IN, node_in, "Metal1", "Metal4")
    for x in sn_gate + sp_gate:
        box("GatPoly", x - 0.225, 4.0, x + 0.225, N_TOP + 0.48)
        via(x, N_BAR, "GatPoly", "Metal1")
        box("Metal1", x - 0.25, N_BAR - 0.13, x + 0.25, N_BAR + 0.13)
        via(x, N_BAR, "Metal1", "Metal2")

    # NMOS drains and range sources on Metal2
    for x in nr_stripes[1::2] + [nm_stripes[1]]:
        via(x, 3.05, "Metal1", "Metal2")
    for x in nr_stripes[0::2] + [sn_switch[1]]:
        via(x, 0.95, "Metal1", "Metal2")
    hwire("Metal2", nr_stripes[1] - 0.15, nm_stripes[1] + 0.15, 3.05, 0.3)
    hwire("Metal2", sn_switch[1] - 0.15, nr_stripes[-2] + 0.15, 0.95, 0.3)

    # PMOS drains and range sources on Metal2
    for x in [pm_stripes[1]] + pr_stripes[1::2]:
        via(x, P_DRAIN, "Metal1", "Metal2")
    for x in pr_stripes[0::2]:
        via(x, P_SOURCE, "Metal1", "Metal2")
    hwire("Metal2", pm_stripes[1] - 0.15, pr_stripes[-1] + 0.15, P_DRAIN, 0.3)
    hwire("Metal2", pr_stripes[0] - 0.15, sp_switch[1] + 0.15, P_SOURCE, 0.3)

    # stage output: both drain straps, its ring track and the node capacitor
    x_out = nm_stripes[1]
    via(x_out, 3.05, "Metal2", "Metal3")
    via(x_out, P_DRAIN, "Metal2", "Metal3")
    vwire("Metal3", x_out, -3.4, P_DRAIN + 0.1, 0.2)
    via(x_out, node_out, "Metal3", "Metal4")

    # VRING and sp from the PMOS-source switch
    via(sp_switch[0], 2.0, "Metal1", "Metal3")
    vwire("Metal3", sp_switch[0], 1.9, VRING_RAIL[0] + 0.5, 0.2)
    via(sp_switch[0], VRING_RAIL[0] + 0.5, "Metal1", "Metal3")
    via(sp_switch[1], 2.0, "Metal1", "Metal3")
    via(sp_switch[1], P_SOURCE, "Metal2", "Metal3")
    vwire("Metal3", sp_switch[1], 1.9, P_SOURCE + 0.1, 0.2)

    # n-well tie beside the tall PMOS fingers, for LU.a
    place(pcell("ntap1", w="1u", l="24u"), x0 + 8.4, P_BOT)
    box("Metal1", x0 + 8.5, P_BOT + 0.1, x0 + 9.3, VRING_RAIL[0] + 0.1)
    box("pSD", x0 + 2.5, P_BOT - 0.4, x0 + 7.9, P_TOP + 0.4)

    # CN on a VSS plate below the VSS rail
    place(pcell("cmim", w="7u", l="7u"), x0 + 1.1, -12.8)
    box("Metal5", x0 + 0.5, -13.4, x0 + 8.7, -4.4)
    box("Metal5", x0 + 2.0, -4.4, x0 + 3.5, VSS_RAIL[1])
    via(x0 + 2.75, -1.7, "Metal1", "Metal5", 2)
    x_plate = x0 + 4.55
    hwire("Metal3", x_plate, x_out + 0.1, -3.4, 0.2)
    via(x_plate, -3.4, "Metal3", "TopMetal1", 2)
    box("TopMetal1", x_plate - 0.82, -7.0, x_plate + 0.82, -2.58)
    return sn_gate + sp_gate


switch_gates = [stage(k, k * PITCH) for k in range(5)]

# ring tracks: every node runs the same length, from stage 1's input to the row end
for y in TRACKS:
    hwire("Metal4", X_IN - 0.3, ROW_END, y, 0.3)

# RANGE_S bus over the switch gates
hwire("Metal2", switch_gates[0][0] - 0.25, switch_gates[-1][-1] + 0.25, N_BAR, 0.26)

# rails with their ties
row_end = ROW_END
hwire("Metal1", -0.6, row_end, sum(VSS_RAIL) / 2, 1.0)
hwire("Metal1", -0.6, row_end, sum(VRING_RAIL) / 2, 1.0)
place(pcell("ptap1", w=f"{row_end + 0.6:.2f}u", l="1u"), -0.6, VSS_RAIL[0])
place(pcell("ntap1", w=f"{row_end + 0.6:.2f}u", l="1u"), -0.6, VRING_RAIL[0])

# wells and implants over the device rows
box("ThickGateOx", -0.7, -0.6, row_end + 0.4, P_TOP + 0.7)
box("NWell", -0.9, P_BOT - 0.62, row_end + 0.7, VRING_RAIL[1] + 0.3)

# ports
label("Metal1", "VSS", 1.0, sum(VSS_RAIL) / 2)
label("Metal1", "VRING", 1.0, sum(VRING_RAIL) / 2)
label("Metal2", "RANGE_S", 0.565, N_BAR)
label("Metal4", "TAP", ROW_END - 0.5, TRACKS[0])
label("Metal4", "TAPB", ROW_END - 0.5, TRACKS[1])

finish(layout, sys.argv)

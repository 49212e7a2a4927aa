# kumosc top level: the drawn blocks in one column beside iconst, wired through a channel
import sys

from kit import finish, new_layout, pya

layout, top = new_layout("kumosc")

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
NUMBERS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
           "TopMetal1": 126, "TopMetal2": 134}
LAYER_NAMES = {number: name for name, number in NUMBERS.items()}
VIAS = {"Via1": 19, "Via2": 29, "Via3": 49, "Via4": 66, "TopVia1": 125, "TopVia2": 133}
layer = {name: layout.layer(number, 0) for name, number in {**NUMBERS, **VIAS}.items()}
text_layer = {name: layout.layer(number, 25) for name, number in NUMBERS.items()}

# least distance from a new wire to any other net's metal, below TopMetal1 and from it up
GAP = {"Metal1": 0.25, "Metal2": 0.25, "Metal3": 0.25, "Metal4": 0.25, "Metal5": 0.25,
       "TopMetal1": 1.7, "TopMetal2": 2.1}
WIDTH = {"Metal1": 0.3, "Metal2": 0.3, "Metal3": 0.3, "Metal4": 0.3, "Metal5": 0.3,
         "TopMetal1": 1.8, "TopMetal2": 3.0}


def um(box):
    return box.to_dtype(layout.dbu)


def nm(dbox):
    return dbox.to_itype(layout.dbu)


# blocks: GDS, port labels and metal of each

class Block:
    def __init__(self, name):
        source = pya.Layout()
        source.read(f"build/gds/{name}.gds")
        self.source = source
        self.name = name
        self.pins = {}
        self.metal = {}
        cell = source.top_cell()
        for metal, number in {**NUMBERS, **VIAS}.items():
            index = source.find_layer(number, 0)
            region = pya.Region(cell.begin_shapes_rec(index)) if index is not None else pya.Region()
            self.metal[metal] = region.merged()
        for index in source.layer_indexes():
            info = source.get_info(index)
            if info.datatype != 25 or info.layer not in LAYER_NAMES:
                continue
            for text in cell.shapes(index).each(pya.Shapes.STexts):
                self.pins[text.text_string] = (LAYER_NAMES[info.layer], text.dtext.x, text.dtext.y)
        self.box = cell.dbbox()


blocks = {name: Block(name) for name in ("kumosc_ota", "kumosc_iconst", "kumosc_ctat",
                                          "kumosc_mirror", "kumosc_ring", "kumosc_restorer")}

# the blocks' cells, copied in once; the OTA is placed twice
copies = {}
for name, block in blocks.items():
    target = layout.create_cell(name)
    target.copy_tree(block.source.top_cell())
    copies[name] = target


class Placed:
    def __init__(self, block, trans):
        self.block = block
        self.trans = trans
        top.insert(pya.DCellInstArray(copies[block.name].cell_index(), trans))
        self.box = trans * block.box
        whole = trans.to_itype(layout.dbu)
        self.metal = {name: region.transformed(whole) for name, region in block.metal.items()}

    def pin(self, name):
        metal, x, y = self.block.pins[name]
        point = self.trans * pya.DPoint(x, y)
        return metal, point.x, point.y

    def shape(self, name):
        metal, x, y = self.pin(name)
        seed = pya.Region(nm(pya.DBox(x - 0.01, y - 0.01, x + 0.01, y + 0.01)))
        return self.metal[metal].interacting(seed)


placed = []
drawn = {}  # metal -> [(DBox, net)]


def put(block, trans):
    item = Placed(blocks[block], trans)
    placed.append(item)
    return item


# free space checks against every block and every wire of another net

def blocked(metal, dbox, net, own=None):
    grown = dbox.enlarged(GAP[metal], GAP[metal])
    probe = pya.Region(nm(grown))
    for item in placed:
        hits = item.metal[metal] & probe
        if own is not None:
            hits -= own
        if not hits.is_empty():
            return True
    return any(other != net and grown.overlaps(shape) for shape, other in drawn.get(metal, []))


def box(metal, x1, y1, x2, y2, net):
    shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layer[metal]).insert(shape)
    drawn.setdefault(metal, []).append((shape, net))


def hwire(metal, x1, x2, y, net):
    half = WIDTH[metal] / 2
    box(metal, min(x1, x2) - half, y - half, max(x1, x2) + half, y + half, net)


def vwire(metal, x, y1, y2, net):
    half = WIDTH[metal] / 2
    box(metal, x - half, min(y1, y2) - half, x + half, max(y1, y2) + half, net)


stacks = {}


def stack_cell(bottom, upper, size):
    key = (bottom, upper, size)
    if key not in stacks:
        params = {"b_layer": bottom, "t_layer": upper, "vn_columns": size, "vn_rows": size}
        if METALS.index(upper) >= METALS.index("TopMetal1"):
            params.update(vt1_columns=1, vt1_rows=1)
        if upper == "TopMetal2":
            params.update(vt2_columns=1, vt2_rows=1)
        stacks[key] = layout.create_cell("via_stack", "SG13_dev", params)
    return stacks[key]


def stack_extent(metal, bottom, upper, size):
    cell = stack_cell(bottom, upper, size)
    return cell.dbbox_per_layer(layer[metal])


def via(x, y, bottom, upper, net, size=1):
    """A via_stack, with lone middle pads grown to the minimum metal area."""
    low, high = sorted((bottom, upper), key=METALS.index)
    if low == high:
        return
    top.insert(pya.DCellInstArray(stack_cell(low, high, size).cell_index(), pya.DTrans(x, y)))
    for metal in METALS[METALS.index(low):METALS.index(high) + 1]:
        extent = stack_extent(metal, low, high, size).moved(x, y)
        drawn.setdefault(metal, []).append((extent, net))
        if size == 1 and metal not in (low, high):
            box(metal, x - 0.15, y - 0.25, x + 0.15, y + 0.25, net)


def via_clear(x, y, bottom, upper, net, own, size=1):
    low, high = sorted((bottom, upper), key=METALS.index)
    for metal in METALS[METALS.index(low):METALS.index(high) + 1]:
        extent = stack_extent(metal, low, high, size).moved(x, y)
        if size == 1 and metal not in (low, high):
            extent = pya.DBox(x - 0.15, y - 0.25, x + 0.15, y + 0.25)
        if blocked(metal, extent, net, own if metal == bottom else None):
            return False
    return True


def escape(item, pin, net, metal, edge, along="x", size=1):
    """Stack up from a pin to metal and run straight to edge (an x for along="x", else a y).

    The landing point slides along the pin's own shape, nearest the edge first, until the
    stack and the wire see no other net's metal. Returns the wire's end."""
    pin_metal, px, py = item.pin(pin)
    own = item.shape(pin)
    extent = um(own.bbox())
    step = 0.05
    candidates = [(extent.left + step * k, py) for k in range(int(extent.width() / step) + 1)]
    candidates += [(px, extent.bottom + step * k) for k in range(int(extent.height() / step) + 1)]
    travel = 0 if along == "x" else 1
    candidates.sort(key=lambda point: (round(abs(edge - point[travel]), 3),
                                       abs(point[0] - px) + abs(point[1] - py)))
    for x, y in candidates:
        half = WIDTH[metal] / 2
        if metal == pin_metal:
            # a run on the pin's own track keeps the track's width, for no notch where it starts
            cut = um((own & pya.Region(nm(pya.DBox(x - 0.01, y - 1.0, x + 0.01, y + 1.0)) if along == "x"
                      else nm(pya.DBox(x - 1.0, y - 0.01, x + 1.0, y + 0.01)))).bbox())
            half = min(half, (cut.height() if along == "x" else cut.width()) / 2)
        probe = nm(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
        if (own & pya.Region(probe)).area() != probe.area():
            continue
        if not via_clear(x, y, pin_metal, metal, net, own, size):
            continue
        if along == "x":
            run = pya.DBox(min(x, edge) - half, y - half, max(x, edge) + half, y + half)
        else:
            run = pya.DBox(x - half, min(y, edge) - half, x + half, max(y, edge) + half)
        if blocked(metal, run, net, own if metal == pin_metal else None):
            continue
        via(x, y, pin_metal, metal, net, size)
        box(metal, run.left, run.bottom, run.right, run.top, net)
        return (edge, y) if along == "x" else (x, edge)
    raise SystemExit(f"kumosc: no free way from {item.block.name} {pin} on {metal}")


# placement: one column, every block's pins towards the channel on its east side
GAP_Y = 6.0
X_COLUMN = 0.0


def flush_right(block, transform, y_bottom):
    """Trans that puts the block's east edge at X_COLUMN and its bottom at y_bottom."""
    extent = pya.DTrans(transform) * blocks[block].box
    return pya.DTrans(transform, pya.DVector(X_COLUMN - extent.right, y_bottom - extent.bottom))


ring_box = blocks["kumosc_ring"].box
restorer_box = pya.DTrans(pya.DTrans.M90) * blocks["kumosc_restorer"].box
restorer = put("kumosc_restorer", pya.DTrans(pya.DTrans.M90, pya.DVector(
    X_COLUMN - restorer_box.right, -restorer_box.bottom)))
# the restorer is mirrored so that its TAP pin is the nearer one: the ring's lower track (TAP)
# turns down first and TAPB runs on above it, so the two never cross
ring_tap_y = blocks["kumosc_ring"].pins["TAP"][2]
ring_y = restorer.box.top + 3.0 - ring_tap_y
ring = put("kumosc_ring", pya.DTrans(pya.DVector(restorer.box.left - 4.0 - ring_box.right,
                                                 ring_y)))
mirror = put("kumosc_mirror", flush_right("kumosc_mirror", pya.DTrans.M90,
                                          max(ring.box.top, restorer.box.top) + GAP_Y))
ota2 = put("kumosc_ota", flush_right("kumosc_ota", pya.DTrans.M90, mirror.box.top + GAP_Y))
ctat = put("kumosc_ctat", flush_right("kumosc_ctat", pya.DTrans.R0, ota2.box.top + GAP_Y))
ota1 = put("kumosc_ota", flush_right("kumosc_ota", pya.DTrans.M90, ctat.box.top + GAP_Y))

CHANNEL = [
    "VGC", "VG", "IB_CAS", "RANGE_S", "VRING", "ILIM", "VOTA2", "VR", "VX", "IB_CTAT", "IB_OTA2",
    "IB_OTA1", "VOTA1", "VB", "VA",
]
PITCH = 1.2
column = {net: X_COLUMN + 3.0 + PITCH * k for k, net in enumerate(CHANNEL)}
X_ICONST = X_COLUMN + 6.0 + PITCH * len(CHANNEL)
iconst_box = blocks["kumosc_iconst"].box
# iconst's outputs level with OTA1's inputs
iconst_y = ota1.pin("INP")[2] - blocks["kumosc_iconst"].pins["VA"][2] + 2.0
iconst = put("kumosc_iconst", pya.DTrans(pya.DVector(X_ICONST - iconst_box.left, iconst_y)))

# pins into the channel: net -> [(end y, metal)]
ends = {}


def into_channel(item, pin, net, metal):
    _, y = escape(item, pin, net, metal, column[net])
    ends.setdefault(net, []).append((y, metal))


for pin, net in (("VA", "VA"), ("VB", "VB"), ("VOTA", "VOTA1"), ("IB_OTA1", "IB_OTA1"),
                 ("IB_OTA2", "IB_OTA2"), ("IB_CTAT", "IB_CTAT"), ("IB_CAS", "IB_CAS"), ("VG", "VG")):
    into_channel(iconst, pin, net, "Metal3")
for item, suffix in ((ota1, "1"), (ota2, "2")):
    feeds = {"INP": "VA", "INN": "VB", "OUT": "VOTA1", "IBIAS": "IB_OTA1"} if suffix == "1" else \
        {"INP": "VX", "INN": "VR", "OUT": "VOTA2", "IBIAS": "IB_OTA2"}
    for pin, net in feeds.items():
        into_channel(item, pin, net, "Metal3")
for pin, net in (("VGC", "VGC"), ("VX", "VX"), ("VR", "VR"), ("VOTA", "VOTA2"),
                 ("IB_CTAT", "IB_CTAT")):
    into_channel(ctat, pin, net, "Metal3")
for pin in ("VG", "VGC"):
    into_channel(mirror, pin, pin, "Metal3")
for pin in ("IB_CAS", "RANGE_S", "VRING", "ILIM"):
    into_channel(mirror, pin, pin, "Metal4")
into_channel(ring, "RANGE_S", "RANGE_S", "Metal5")
into_channel(ring, "VRING", "VRING", "Metal5")
into_channel(restorer, "ILIM", "ILIM", "Metal5")

# channel columns on Metal2
for net, points in ends.items():
    x = column[net]
    for y, metal in points:
        if not via_clear(x, y, "Metal2", metal, net, None):
            raise SystemExit(f"kumosc: {net} lands on another net at {x:.2f} {y:.2f}")
        via(x, y, metal, "Metal2", net)
    ys = [y for y, _ in points]
    vwire("Metal2", x, min(ys), max(ys), net)

# ring taps onto the restorer's
for net in ("TAPB", "TAP"):
    x, y = escape(restorer, net, net, "Metal4", ring.pin(net)[2], along="y")
    _, rx, ry = ring.pin(net)
    hwire("Metal4", rx, x, ry, net)

# ports on the channel side
rx, ry = escape(mirror, "RANGE", "RANGE", "Metal4", X_COLUMN + 2.0)
top.shapes(text_layer["Metal4"]).insert(pya.DText("RANGE", rx, ry))
cx, cy = escape(restorer, "CLK", "CLK", "Metal5", X_COLUMN + 2.0)
top.shapes(text_layer["Metal5"]).insert(pya.DText("CLK", cx, cy))

# supplies on TopMetal2: VDD along the top, VSS along the bottom, a drop to every block
everything = top.dbbox()
VDD_Y = everything.top + 4.0
VSS_Y = everything.bottom - 4.0
for item in placed:
    for net in ("VDD", "VSS"):
        if net in item.block.pins:
            escape(item, net, net, "TopMetal2", VDD_Y if net == "VDD" else VSS_Y,
                   along="y", size=2)
for net, y in (("VDD", VDD_Y), ("VSS", VSS_Y)):
    hwire("TopMetal2", everything.left, everything.right, y, net)
    top.shapes(text_layer["TopMetal2"]).insert(pya.DText(net, everything.left + 2.0, y))

finish(layout, sys.argv)

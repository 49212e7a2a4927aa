# the kit's PCells in a plain KLayout session, and the GDS and picture a layout script writes
import os
import sys
from pathlib import Path

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout"
sys.path += [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev


def schematic(cell):
    """The cell's xschem netlist, which make builds before the layout."""
    path = Path(__file__).resolve().parents[1] / "build" / "schematic" / f"{cell}.spice"
    if not path.is_file():
        sys.exit(f"{path} is missing: make builds it from xschem/{cell}.sch")
    return path.read_text()


def new_layout(cell):
    layout = pya.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(cell)


def finish(layout, argv, size=(1200, 700)):
    """Write the GDS to argv[1], and a picture to argv[2] when one is named."""
    layout.write(argv[1])
    if len(argv) > 2:
        view = pya.LayoutView()
        view.load_layout(argv[1])
        view.load_layer_props(KIT + "/tech/sg13g2.lyp")
        view.max_hier()
        view.zoom_fit()
        view.save_image(argv[2], *size)


class Sheet:
    """Shapes, PCells and via pads of one cell, in um, on layers named by the script."""

    def __init__(self, layout, top, layers):
        self.layout, self.top = layout, top
        self.layer = {name: layout.layer(*number) for name, number in layers.items()}
        self.pcells = {}

    def rect(self, name, x1, y1, x2, y2, trans=pya.DTrans()):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer[name]).insert(trans * box)

    def place(self, cell, x, y, rotation=0):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, x, y)))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.pcells[key]

    def via1(self, x, y):
        self.rect("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.rect("m1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.rect("m2", x - 0.145, y - 0.105, x + 0.145, y + 0.105)

    def via2(self, x, y):
        self.rect("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.rect("m2", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.rect("m3", x - 0.145, y - 0.105, x + 0.145, y + 0.105)

    def via3(self, x, y):
        self.rect("via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.rect("m3", x - 0.145, y - 0.105, x + 0.145, y + 0.105)
        self.rect("m4", x - 0.105, y - 0.145, x + 0.105, y + 0.145)

    def poly_contact(self, x, y, trans=pya.DTrans()):
        self.rect("poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15, trans)
        self.rect("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08, trans)
        self.rect("m1", x - 0.13, y - 0.18, x + 0.13, y + 0.18, trans)

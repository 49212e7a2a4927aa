# the kit's PCells in a plain KLayout session, and the GDS and picture a layout script writes
import os
import sys

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout"
sys.path += [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev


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

# ------------------------------------------------------------------------------
# plot.py  PNG view of the drawn samos_dac
# ------------------------------------------------------------------------------
import argparse
import os

import klayout.db as db
import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=900)
parser.add_argument("--box", help="x0,y0,x1,y1 in um, to zoom in")
arguments = parser.parse_args()

view = lay.LayoutView()
view.load_layout(arguments.gds, True)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
if arguments.box:
    view.zoom_box(db.DBox(*[float(value) for value in arguments.box.split(",")]))
else:
    view.zoom_fit()

# Drop the marker and text layers, which only clutter the picture
shown = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2", "MIM", "NWell")
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    node.visible = any(node.name.startswith(name + ".drawing") or node.name == name for name in shown) or \
        node.source_layer in (1, 5, 8, 10, 30, 50, 67, 126, 134, 36, 31) and node.source_datatype == 0
    layer.next()

box = view.box()
height = int(arguments.width * box.height() / box.width())
view.save_image(arguments.png, arguments.width, height)

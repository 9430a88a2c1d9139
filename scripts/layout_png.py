# ----------------------------------------------------------------------------
# layout_png.py  picture of a layout for the datasheet
# ----------------------------------------------------------------------------

import os
import pya

# gds and png come from klayout's -rd options, as may width and height
size = (int(globals().get("width", 1600)), int(globals().get("height", 240)))

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# Only the layers that show the wiring, so the picture stays legible
shown = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (66, 44), (67, 44), (68, 44)}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    layers.next()

view.save_image(png, *size)

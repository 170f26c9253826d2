"""Picture of a drawn cell: python3 layout/lna_core_png.py [GDS] [PNG] [WIDTH HEIGHT]"""

import os
import sys

import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "build/layout/lna_core.gds")
png = sys.argv[2] if len(sys.argv) > 2 else os.path.join(root, "build/layout/lna_core.png")
width, height = (int(arg) for arg in sys.argv[3:5]) if len(sys.argv) > 4 else (1200, 640)
colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(colours)
view.max_hier()
view.zoom_fit()

# Cut layers and markers only clutter a picture of the whole block
hidden = {(235, 4), (66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (71, 44), (81, 4), (81, 23)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False

view.save_image(png, width, height)

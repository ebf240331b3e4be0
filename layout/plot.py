import os
import sys

import pya

SOURCE = os.environ.get("KALREG_GDS", "build/gds/kalreg_core.gds")
TARGET = os.environ.get("KALREG_PNG", "doc/layout.png")
WIDTH = 1000
HIDDEN = {(40, 0), (51, 0), (52, 0), (63, 0), (111, 0), (128, 0), (129, 0)}  # markers and thermal layers

if not os.path.exists(SOURCE):
    sys.exit(f"{SOURCE} is missing; run make layout first")
properties = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
if not os.path.exists(properties):
    sys.exit(f"no layer properties at {properties}; set KLAYOUT_PATH to the kit's klayout folder")

view = pya.LayoutView()
view.load_layout(SOURCE, False)
view.load_layer_props(properties)
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in HIDDEN or layer.source_datatype != 0:
        layer.visible = False
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
height = int(WIDTH * box.height() / box.width())
view.save_image_with_options(TARGET, WIDTH, height, 0, 1, 0, box.enlarged(1.0, 1.0), False)
print(f"wrote {TARGET}, {WIDTH} x {height} px, {os.path.getsize(TARGET) // 1024} kB")

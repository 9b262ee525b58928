import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if len(sys.argv) != 2:
    sys.exit("usage: layout_png.py CELL")
CELL = sys.argv[1]
GDS = os.path.join(ROOT, "build", "gds", f"{CELL}.gds")
PNG = os.path.join(ROOT, "doc", f"{CELL}_layout.png")
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
SIZE = 1600          # pixels along the longer side

for needed in (GDS, LYP):
    if not os.path.exists(needed):
        sys.exit(f"{needed} is missing")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()

# Markers and implants hide the devices, so only wells, diffusion, poly and metals are shown.
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (31, 0), (128, 0),
         (49, 0), (50, 0), (66, 0), (67, 0), (36, 0), (125, 0), (126, 0)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_layer_properties(layer, props)
    layer.next()

cell = view.cellview(0).layout().top_cell()
frame = cell.dbbox().enlarged(1.0, 1.0)
scale = SIZE / max(frame.width(), frame.height())
width, height = round(frame.width() * scale), round(frame.height() * scale)
view.save_image_with_options(PNG, width, height, 0, 0, 0, frame, False)
print(f"{PNG} {width} x {height}")

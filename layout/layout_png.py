import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
SIZE = 1600          # pixels along the longer side
SPACE = 10.0         # um between stacked cells

if len(sys.argv) < 3:
    sys.exit("usage: layout_png.py NAME CELL [CELL ...]")
NAME, CELLS = sys.argv[1], sys.argv[2:]
PNG = os.path.join(ROOT, "doc", f"{NAME}_layout.png")
if not os.path.exists(LYP):
    sys.exit(f"{LYP} is missing")

# STACK
# Several cells go in one picture, the first at the bottom, centred on x = 0.
combined = db.Layout()
combined.dbu = 0.001
top = combined.create_cell(NAME)
y = 0.0
for name in CELLS:
    path = os.path.join(ROOT, "build", "gds", f"{name}.gds")
    if not os.path.exists(path):
        sys.exit(f"{path} is missing")
    source = db.Layout()
    source.read(path)
    cell = source.top_cell()
    frame = cell.dbbox()
    target = combined.create_cell(cell.name)
    target.copy_tree(cell)
    top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(db.DVector(-frame.center().x, y - frame.bottom))))
    y += frame.height() + SPACE
merged = os.path.join(ROOT, "build", "gds", f"{NAME}_picture.gds")
combined.write(merged)

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(merged, True)
view.load_layer_props(LYP)
view.max_hier()

# Markers and implants hide the devices, so only wells, diffusion, poly, metals and MIM are shown.
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (31, 0), (128, 0),
         (49, 0), (50, 0), (67, 0), (36, 0), (126, 0)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_layer_properties(layer, props)
    layer.next()

frame = combined.top_cell().dbbox().enlarged(1.0, 1.0)
scale = SIZE / max(frame.width(), frame.height())
width, height = round(frame.width() * scale), round(frame.height() * scale)
view.save_image_with_options(PNG, width, height, 0, 0, 0, frame, False)
print(f"{PNG} {width} x {height}")

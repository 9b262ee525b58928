import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIZES = ("c1", "cl", "c3")
PNG = os.path.join(ROOT, "doc", "capbank_layout.png")
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
SIZE = 1400          # pixels along the longer side
SPACE = 10.0         # um between the banks

# The three banks are stacked in one picture, C1 at the bottom, centred on x = 0.
combined = db.Layout()
combined.dbu = 0.001
top = combined.create_cell("capbank_sizes")
y = 0.0
for size in SIZES:
    path = os.path.join(ROOT, "build", "gds", f"capbank_{size}.gds")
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
merged = os.path.join(ROOT, "build", "gds", "capbank_sizes.gds")
combined.write(merged)

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(merged, True)
view.load_layer_props(LYP)
view.max_hier()

# Only the plates, the metals that join them and the switches are shown.
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_layer_properties(layer, props)
    layer.next()

frame = combined.top_cell().dbbox().enlarged(2.0, 2.0)
scale = SIZE / max(frame.width(), frame.height())
width, height = round(frame.width() * scale), round(frame.height() * scale)
view.save_image_with_options(PNG, width, height, 0, 0, 0, frame, False)
print(f"{PNG} {width} x {height}")

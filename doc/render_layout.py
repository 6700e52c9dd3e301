# Render one GDS cell with the PDK layer colours to a small PNG
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

LONG_SIDE = 1000

# drawing layers of a floorplan: nwell, diff, tap, poly, li1, met1 to met4, capm
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20),
         (69, 20), (70, 20), (71, 20), (89, 44)}
# and their label layers
SHOWN |= {(layer, 5) for layer in range(64, 72)}


def fail(message):
    sys.stderr.write(f"render_layout: {message}\n")
    sys.exit(1)


if len(sys.argv) != 4:
    fail("usage: render_layout.py GDS CELL PNG")
gds, cell_name, png = sys.argv[1:]
if not os.path.isfile(gds):
    fail(f"no GDS file {gds}")

layout = db.Layout()
try:
    layout.read(gds)
except RuntimeError as error:
    fail(f"cannot read {gds}: {error}")
cell = layout.cell(cell_name)
if cell is None:
    fail(f"no cell {cell_name} in {gds}")
box = cell.dbbox()
if box.empty():
    fail(f"cell {cell_name} in {gds} is empty")

pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
layer_props = os.path.join(pdk_root, "sky130A", "libs.tech", "klayout", "tech",
                           "sky130A.lyp")
if not os.path.isfile(layer_props):
    fail(f"no layer properties file {layer_props}")

# view of the cell, all levels
view = lay.LayoutView()
view.set_config("background-color", "#000000")
view.set_config("grid-visible", "false")
view.set_config("text-color", "#ffffff")
index = view.show_layout(layout, False)
view.cellview(index).cell_name = cell_name
view.load_layer_props(layer_props)
view.max_hier()
for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) in SHOWN

# size with a small margin
margin = 0.03 * max(box.width(), box.height())
box = box.enlarged(margin, margin)
scale = LONG_SIDE / max(box.width(), box.height())
width = max(1, round(box.width() * scale))
height = max(1, round(box.height() * scale))

# Render to a scratch file and rename it only when it holds a PNG, so a
# failed render never leaves a partial picture under the final name.
folder = os.path.dirname(os.path.abspath(png))
try:
    handle, scratch = tempfile.mkstemp(suffix=".png", dir=folder)
    os.close(handle)
except OSError as error:
    fail(f"cannot write in {folder}: {error}")
try:
    view.save_image_with_options(scratch, width, height, 0, 2, 0, box, False)
    with open(scratch, "rb") as image:
        if image.read(8) != b"\x89PNG\r\n\x1a\n":
            raise OSError("no PNG was written")
    # mkstemp makes the file private to its owner
    os.chmod(scratch, 0o644)
    os.replace(scratch, png)
except (OSError, RuntimeError) as error:
    if os.path.exists(scratch):
        os.remove(scratch)
    fail(f"cannot write {png}: {error}")

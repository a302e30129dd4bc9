# Drawn cell plot
import os
import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) != 4:
    sys.exit("usage: plot.py CELL.gds CELL OUT.png")
gds, cell, png = sys.argv[1:]
if not os.path.isfile(gds):
    sys.exit(f"plot: no GDS at {gds}")

# Load the cell with the kit's layer colours
view = lay.LayoutView()
view.load_layout(gds, True)
layout = view.cellview(0).layout()
if not layout.has_cell(cell):
    sys.exit(f"plot: {gds} holds no cell {cell}")
view.cellview(0).cell = layout.cell(cell)
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Scale the picture to 600 pixels across the longer side
box = layout.cell(cell).dbbox()
scale = 600 / max(box.width(), box.height())
width, height = int(box.width() * scale) + 1, int(box.height() * scale) + 1
view.zoom_box(box)
view.save_image_with_options(png, width, height, 0, 1, 0, box, False)
print(f"plot: {png} ({width} x {height} pixels, {box.width():.1f} x {box.height():.1f} um)")

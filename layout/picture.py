"""A picture of one drawn block: picture.py GDS CELL PNG WIDTH HEIGHT."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, name, png, width, height = sys.argv[1], sys.argv[2], sys.argv[3], int(sys.argv[4]), int(sys.argv[5])
layout = db.Layout()
layout.read(gds)
cell = layout.cell(name)
if cell is None:
    sys.exit(f"picture.py: {gds} holds no cell {name}")

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_box(cell.dbbox().enlarged(3, 3))
view.save_image(png, width, height)

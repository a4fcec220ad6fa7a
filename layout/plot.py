# -----------------------------------------------------------------------------
# plot.py  renders a window of the drawn column array to a PNG
# -----------------------------------------------------------------------------
"""klayout -zz -r layout/plot.py -rd gds=build/layout/columns3.gds -rd png=doc/column_layout.png -rd box=x0,y0,x1,y1"""

import os

import pya

LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# The column is some 50 times taller than wide, so the window is turned a
# quarter, with the bitlines running left to right.
view = pya.LayoutView()
cellview = view.cellview(view.load_layout(gds, 0))
layout = cellview.layout()
top = layout.top_cell()
turned = layout.create_cell("turned")
turned.insert(pya.CellInstArray(top.cell_index(), pya.Trans(pya.Trans.R90, 0, 0)))
cellview.cell = turned
view.load_layer_props(LAYERS)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

x0, y0, x1, y1 = (float(value) for value in box.split(","))
view.zoom_box(pya.DBox(-y1, x0, -y0, x1))
width = 1400
view.save_image(png, width, int(width * (x1 - x0) / (y1 - y0)))

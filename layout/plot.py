# -----------------------------------------------------------------------------
# plot.py  renders the drawn column array to a PNG
# -----------------------------------------------------------------------------
"""klayout -zz -r layout/plot.py -rd gds=build/layout/columns3.gds -rd png=doc/column_layout.png -rd box=x0,y0,x1,y1"""

import os

import pya

LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(LAYERS)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

# The column is some 40 times taller than wide, so the plot shows a window
# of it, the latch row and the first rows of both sectors.
x0, y0, x1, y1 = (float(value) for value in box.split(","))
view.zoom_box(pya.DBox(x0, y0, x1, y1))
width = 640
view.save_image(png, width, int(width * (y1 - y0) / (x1 - x0)))
